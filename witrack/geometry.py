"""A thin klayout.db layer: the kit's layer names, and the pieces a cell script draws with.

Every shape is a rectangle on the manufacturing grid; every size comes from the rule table by
rule name, and every vertical position from the template. A cell script reads like a drawing:
frame, device rows, gates, contacts, straps, pins. Rectangles only, so that the compactor can
treat each shape as two x-edges.
"""
from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path
from typing import TYPE_CHECKING

import klayout.db as kdb

from witrack import WitrackError
from witrack.rules import Rules

if TYPE_CHECKING:  # template.py imports VT_IMPLANTS from here
    from witrack.template import Template

DBU = 0.001

LAYERS: dict[str, tuple[int, int]] = {
    "nwell": (64, 20), "nwell.pin": (64, 16), "pwell.pin": (122, 16),
    "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon1": (66, 44), "npc": (95, 20),
    "li1": (67, 20), "li1.pin": (67, 16), "mcon": (67, 44),
    "met1": (68, 20), "met1.pin": (68, 16), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "lvtn": (125, 44),
    "areaid.sc": (81, 4), "areaid.diode": (81, 23), "prBoundary": (235, 4),
}
"""Kit layer names and GDS numbers (sky130A). areaid.sc is the kit's areaid.standardc."""
VT_IMPLANTS = ("hvtp", "lvtn")
"""The threshold-adjust implants: over a gate, each one makes it a different device (hvt, lvt),
so a template names at most one of them per FET type (Template.vt_implant)."""

EDGE_RULES = {"diff": "difftap.3", "tap": "difftap.3", "poly": "poly.2", "licon1": "licon.2",
              "npc": "npc.2", "li1": "li.3", "mcon": "ct.2", "met1": "m1.2"}
"""Spacing rules that a shape must keep half of from the cell's left and right edges, so that
any neighbour (or the cell's own mirror image) can abut. Full-width rails are meant to abut."""
ROW_EDGE_LAYERS = {"diff", "tap", "poly"}
"""Layers that also keep half their spacing from the top and bottom edges (the mirrored row)."""


class DrawError(WitrackError, ValueError):
    """A shape a cell script asked for that cannot be drawn legally (off grid, empty)."""


@dataclass(frozen=True)
class Box:
    """A rectangle in um."""

    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def xc(self) -> float:
        return (self.x1 + self.x2) / 2

    @property
    def yc(self) -> float:
        return (self.y1 + self.y2) / 2


@dataclass
class Row:
    """A diffusion strip with its gates: what fet_row drew, for the script to strap and route."""

    kind: str
    diff: Box
    gates: list[Box]
    contacts: dict[int, Box] = field(default_factory=dict)
    """li1 over each contacted gap, keyed by gap index (0 = left of the first gate)."""


class CellDraw:
    """One cell being drawn on a template; write() puts it into a GDS file of its own."""

    def __init__(self, name: str, template: Template, rules: Rules, sites: int):
        self.t, self.r = template, rules
        self.name = f"{template.name}__{name}"
        self.sites = sites
        self.width = template.width(sites)
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(self.name)
        self._layer = {k: self.layout.layer(*v) for k, v in LAYERS.items()}

    # ---- primitives -------------------------------------------------------------------------
    def _dbu(self, v: float, what: str) -> int:
        n = round(v / DBU)
        g = round(self.r.grid / DBU)
        if n % g:
            raise DrawError(f"{self.name}: {what} coordinate {v:.4f} um is off the {self.r.grid} um grid (x.1)")
        return n

    def box(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> Box:
        if x2 <= x1 or y2 <= y1:
            raise DrawError(f"{self.name}: empty {layer} box ({x1}, {y1}, {x2}, {y2})")
        self.cell.shapes(self._layer[layer]).insert(kdb.Box(
            self._dbu(x1, layer), self._dbu(y1, layer), self._dbu(x2, layer), self._dbu(y2, layer)))
        return Box(x1, y1, x2, y2)

    def label(self, layer: str, text: str, x: float, y: float) -> None:
        self.cell.shapes(self._layer[layer]).insert(
            kdb.Text(text, kdb.Trans(self._dbu(x, layer), self._dbu(y, layer))))

    def snap(self, v: float) -> float:
        """Round to the grid (for centring: half a contact may fall between grid points)."""
        g = self.r.grid
        return round(round(v / g) * g, 6)

    # ---- frame ------------------------------------------------------------------------------
    def frame(self, *, tap: bool = False, li_rails: bool = True) -> None:
        """Rails (met1 + li1 + mcons), nwell, implants, hvtp, areaid.standardc, boundary, power pins.

        A TAP cell (tap=True) draws its own implants around its taps, has no hvtp, and its bulk
        nodes are its rails, so it carries no VPB/VNB labels. A cell with nothing to strap to its
        rails (a filler) needs no li1 rail and no mcons (li_rails=False).
        """
        t, r, w, h = self.t, self.r, self.width, self.t.height
        for net, y in (("VGND", 0.0), ("VPWR", h)):
            m = self.box("met1", 0, y - t.rail_width / 2, w, y + t.rail_width / 2)
            self.box("met1.pin", m.x1, m.y1, m.x2, m.y2)
            self.label("met1.pin", net, w / 2, y)
            if not li_rails:
                continue
            self.box("li1", 0, y - t.li_rail_width / 2, w, y + t.li_rail_width / 2)
            for k in range(self.sites):
                x = t.track_x(k)
                self.box("mcon", self.snap(x - r["ct.1"] / 2), self.snap(y - r["ct.1"] / 2),
                         self.snap(x - r["ct.1"] / 2) + r["ct.1"], self.snap(y - r["ct.1"] / 2) + r["ct.1"])
        o = t.nwell_overhang
        self.box("nwell", -o, t.nwell.bottom, w + o, t.nwell.top)
        self.box("areaid.sc", 0, 0, w, h)
        self.box("prBoundary", 0, 0, w, h)
        if not tap:
            self.box("nsdm", 0, t.nsdm.bottom, w, t.nsdm.top)
            self.box("psdm", 0, t.psdm.bottom, w, t.psdm.top)
            self.box("hvtp", 0, t.hvtp.bottom, w, t.hvtp.top)
            nb = (t.nwell.bottom + t.nwell.top) / 2
            self.label("nwell.pin", "VPB", self.snap(w / 2), self.snap(nb))
            self.label("pwell.pin", "VNB", self.snap(w / 2), self.snap(t.nwell.bottom / 2))

    # ---- devices ----------------------------------------------------------------------------
    @property
    def edge(self) -> float:
        """Clearance of diffusion from the cell edge: half of difftap.3, so neighbours abut."""
        return self.r.snap_up(self.r["difftap.3"] / 2)

    @property
    def end_enclosure(self) -> float:
        """Enclosure of a row's end licon by its diff, along the row: licon.5a, since every
        diff of ours is at least difftap.2 wide and so encloses its licons by licon.5c across
        the row (licon.5c asks for it on one of each corner's two sides)."""
        r = self.r
        assert (r["difftap.2"] - r["licon.1"]) / 2 >= r["licon.5c"] - 1e-9, "difftap.2 too narrow for licon.5c"
        return r["licon.5a"]

    def gate_x(self, n: int, contacted: list[bool] | None = None) -> list[float]:
        """Left x of n gates from the left diff end; contacted[i] says whether gap i+1 has a contact.

        Contacted gaps hold licon.1 with licon.11_sc to each gate (every device of ours sits
        under areaid.standardc); bare gaps only poly.2. The diff's end encloses the first
        licon by licon.5a (end_enclosure).
        """
        r = self.r
        x = self.edge + self.end_enclosure + r["licon.1"] + r["licon.11_sc"]
        xs = [x]
        for i in range(n - 1):
            gap = (2 * r["licon.11_sc"] + r["licon.1"]) if (contacted is None or contacted[i]) else r["poly.2"]
            x = round(x + r["poly.1a"] + gap, 6)
            xs.append(x)
        return xs

    def fet_row(self, kind: str, gates: list[float], w: float, contacts: list[int]) -> Row:
        """Diffusion of width w under gates at the given left x, contacted in the listed gaps.

        Gap i is left of gate i; gap len(gates) is right of the last gate. The diff runs from the
        first to the last gap with end_enclosure; contacts sit licon.11_sc from the gates.
        """
        r, t = self.r, self.t
        if w < r["difftap.2"] - 1e-9:
            # difftap.2_sc would allow less under areaid.standardc, but Magic extracts such devices
            # as special_nfet_01v8 / special_pfet_01v8_hvt, which are not the library's devices.
            raise DrawError(f"{self.name}: {kind}fet width {w} < difftap.2 ({r['difftap.2']})")
        lg, lc = r["poly.1a"], r["licon.1"]
        y1 = t.n_diff_bottom if kind == "n" else round(t.p_diff_top - w, 6)
        y2 = round(y1 + w, 6)

        def gap_x(i: int) -> float:  # left x of the licon in gap i
            if i < len(gates):
                return round(gates[i] - r["licon.11_sc"] - lc, 6)
            return round(gates[-1] + lg + r["licon.11_sc"], 6)

        xl = min(gap_x(0) - self.end_enclosure, gates[0] - r["poly.7"])
        xr = max(gap_x(len(gates)) + lc + self.end_enclosure, gates[-1] + lg + r["poly.7"])
        row = Row(kind, self.box("diff", round(xl, 6), y1, round(xr, 6), y2), [])
        for g in gates:
            row.gates.append(Box(g, y1, g + lg, y2))
        # contacts: as many licons as fit in w with licon.5c enclosure across the row (so that
        # the row's ends need only end_enclosure) and licon.2 spacing
        pitch = lc + r["licon.2"]
        n = max(1, int((w - 2 * r["licon.5c"] + r["licon.2"]) / pitch + 1e-9))
        ys = self.snap((y1 + y2) / 2 - (n * lc + (n - 1) * r["licon.2"]) / 2)
        for i in contacts:
            x = gap_x(i)
            for k in range(n):
                yk = round(ys + k * pitch, 6)
                self.box("licon1", x, yk, x + lc, yk + lc)
            top = round(ys + (n - 1) * pitch + lc, 6)
            row.contacts[i] = self.box("li1", x, round(ys - r["li.5"], 6), x + lc, round(top + r["li.5"], 6))
        return row

    def diode(self, x1: float, y1: float, x2: float, y2: float) -> tuple[Box, Box]:
        """An n+ diffusion diode to the substrate (Magic's ndiode, the kit's
        sky130_fd_pr__diode_pw2nd_05v5): diff under areaid.diode, as many licons as fit with
        licon.5c all round and licon.2 between, centred, under one li1 plate that encloses them
        by li.5 left and right only, so that the plate may start li.3 above the VGND li1 rail.
        The caller keeps the diff in the pwell under nsdm (difftap.9, nsd.5a).
        Returns (diff, li1 plate)."""
        r, t = self.r, self.t
        diff = self.box("diff", x1, y1, x2, y2)
        self.box("areaid.diode", x1, y1, x2, y2)
        lc, pitch, e = r["licon.1"], r["licon.1"] + r["licon.2"], r["licon.5c"]

        def column(lo: float, hi: float) -> list[float]:
            n = int((hi - lo + r["licon.2"]) / pitch + 1e-9)
            if n < 1:
                raise DrawError(f"{self.name}: diode {x1}..{x2} x {y1}..{y2} holds no licon")
            start = self.snap(lo + (hi - lo - (n * lc + (n - 1) * r["licon.2"])) / 2)
            return [round(start + k * pitch, 6) for k in range(n)]

        xs = column(x1 + e, x2 - e)
        ys = column(max(y1 + e, t.li_rail_width / 2 + r["li.3"]), y2 - e)
        for x in xs:
            for y in ys:
                self.box("licon1", x, y, round(x + lc, 6), round(y + lc, 6))
        plate = self.li(round(xs[0] - r["li.5"], 6), ys[0], round(xs[-1] + lc + r["li.5"], 6),
                        round(ys[-1] + lc, 6))
        return diff, plate

    def gate(self, x: float, y1: float, y2: float) -> Box:
        """A vertical poly gate of length poly.1a from y1 to y2 (endcaps are the caller's y)."""
        return self.box("poly", x, y1, round(x + self.r["poly.1a"], 6), y2)

    def endcap_below(self, row: Row) -> float:
        return round(row.diff.y1 - self.r["poly.8"], 6)

    def endcap_above(self, row: Row) -> float:
        return round(row.diff.y2 + self.r["poly.8"], 6)

    def poly_contact_yc_above(self, row: Row) -> float:
        """Lowest licon centre above an n row: licon.14 from its diff, li.3 from its contact li1."""
        r = self.r
        lo = max(row.diff.y2 + r["licon.14"],
                 max((b.y2 for b in row.contacts.values()), default=row.diff.y2) + r["li.3"] + r["li.5"])
        return round(self.r.snap_up(lo) + r["licon.1"] / 2, 6)

    def poly_contact_yc_top(self) -> float:
        """Highest licon centre below the psdm band (licon.9)."""
        return round(self.t.psdm.bottom - self.r["licon.9"] - self.r["licon.1"] / 2, 6)

    def poly_contact(self, xc: float, yc: float) -> tuple[Box, Box]:
        """licon on a poly pad (licon.8 sideways, licon.8a up/down), npc (licon.15), li1 (li.5).

        Returns (poly pad, li1 pad); the caller joins the pad to its gate with poly.
        """
        r = self.r
        h = r["licon.1"] / 2
        x1, y1 = self.snap(xc - h), self.snap(yc - h)
        x2, y2 = round(x1 + r["licon.1"], 6), round(y1 + r["licon.1"], 6)
        if y2 > self.t.psdm.bottom - r["licon.9"] + 1e-9:
            raise DrawError(f"{self.name}: poly licon at ({xc}, {yc}) is closer than licon.9 "
                            f"({r['licon.9']}) to psdm at y={self.t.psdm.bottom}")
        self.box("licon1", x1, y1, x2, y2)
        pad = self.box("poly", round(x1 - r["licon.8"], 6), round(y1 - r["licon.8a"], 6),
                       round(x2 + r["licon.8"], 6), round(y2 + r["licon.8a"], 6))
        e = r["licon.15"]
        self.box("npc", round(x1 - e, 6), round(y1 - e, 6), round(x2 + e, 6), round(y2 + e, 6))
        li = self.box("li1", x1, round(y1 - r["li.5"], 6), x2, round(y2 + r["li.5"], 6))
        return pad, li

    def li_across(self, b: Box, *, keep_top: bool = False) -> Box:
        """Redraw a contact's li1 with li.5 left and right of its licons instead of above and
        below: li.5 asks for the enclosure in one direction only (Magic: "directional"; the
        kit deck: never on two adjacent sides both short), and the lower li1 lets a strap of
        another net pass li.3 above or below the contact. keep_top keeps li.5 above as well
        (three sides), for a pin that must reach the track row above its licon.

        b is the li1 Box that fet_row (row.contacts) or poly_contact returned; the new Box is
        returned, and the caller replaces its reference (row.contacts[i] = ...)."""
        e = self.r["li.5"]
        shapes = self.cell.shapes(self._layer["li1"])
        old = kdb.Box(*(self._dbu(v, "li1") for v in (b.x1, b.y1, b.x2, b.y2)))
        hit = [s for s in shapes.each() if s.is_box() and s.box == old]
        if not hit:
            raise DrawError(f"{self.name}: no li1 box {b} to redraw")
        shapes.erase(hit[0])
        return self.li(round(b.x1 - e, 6), round(b.y1 + e, 6), round(b.x2 + e, 6),
                       b.y2 if keep_top else round(b.y2 - e, 6))

    # ---- wiring -----------------------------------------------------------------------------
    def li(self, x1: float, y1: float, x2: float, y2: float) -> Box:
        return self.box("li1", x1, y1, x2, y2)

    def poly(self, x1: float, y1: float, x2: float, y2: float) -> Box:
        return self.box("poly", x1, y1, x2, y2)

    def met1(self, x1: float, y1: float, x2: float, y2: float) -> Box:
        return self.box("met1", x1, y1, x2, y2)

    def mcon(self, xc: float, yc: float, vertical: bool = True) -> tuple[Box, Box]:
        """mcon (ct.1) centred at (xc, yc) with a met1 pad: m1.4 on two sides, m1.5 on the
        other two (up/down when vertical, else left/right). Returns (mcon, met1 pad); the li1
        under it is the caller's (ct.4), and so is m1.6: a pad alone is below the met1 area."""
        r = self.r
        x1, y1 = self.snap(xc - r["ct.1"] / 2), self.snap(yc - r["ct.1"] / 2)
        x2, y2 = round(x1 + r["ct.1"], 6), round(y1 + r["ct.1"], 6)
        cut = self.box("mcon", x1, y1, x2, y2)
        ex, ey = (r["m1.4"], r["m1.5"]) if vertical else (r["m1.5"], r["m1.4"])
        pad = self.met1(round(x1 - ex, 6), round(y1 - ey, 6), round(x2 + ex, 6), round(y2 + ey, 6))
        return cut, pad

    def to_rail(self, b: Box, net: str) -> Box:
        """li1 strap from a contact's li1 straight down to VGND or up to VPWR."""
        if net == "VGND":
            return self.li(b.x1, 0, b.x2, b.y2)
        return self.li(b.x1, b.y1, b.x2, self.t.height)

    def pin(self, net: str, k: int, y1: float, y2: float) -> Box:
        """A li1 pin strip li.1 wide centred on track column k, with pin shape and label."""
        x = self.t.track_x(k)
        half = self.r["li.1"] / 2
        b = self.li(self.snap(x - half), y1, self.snap(x - half) + self.r["li.1"], y2)
        self.box("li1.pin", b.x1, b.y1, b.x2, b.y2)
        rows = [self.t.track_y(j) for j in range(self.t.n_tracks_y) if y1 <= self.t.track_y(j) <= y2]
        if not rows:
            raise DrawError(f"{self.name}: pin {net} ({y1}..{y2}) covers no track row")
        self.label("li1.pin", net, self.snap(x), min(rows, key=lambda y: abs(y - b.yc)))
        return b

    def check_edges(self) -> None:
        """Refuse a cell whose shapes come closer to an abutment edge than half their spacing rule."""
        w, h = round(self.width / DBU), round(self.t.height / DBU)
        for layer, rule in EDGE_RULES.items():
            half = round(self.r.snap_up(self.r[rule] / 2) / DBU)
            for sh in self.cell.shapes(self._layer[layer]).each():
                b = sh.bbox()
                if b.left <= 0 and b.right >= w:
                    continue
                if b.left < half or b.right > w - half:
                    raise DrawError(
                        f"{self.name}: {layer} shape {b.left * DBU:.3f}..{b.right * DBU:.3f} is closer "
                        f"than half of {rule} ({half * DBU:.3f} um) to a cell edge (0, {self.width})")
                if layer in ROW_EDGE_LAYERS and (b.bottom < half or b.top > h - half):
                    raise DrawError(
                        f"{self.name}: {layer} shape y {b.bottom * DBU:.3f}..{b.top * DBU:.3f} is closer "
                        f"than half of {rule} ({half * DBU:.3f} um) to a rail edge (0, {self.t.height}), "
                        f"where the mirrored row abuts")

    def _close_npc(self) -> None:
        """Merge npc boxes closer than npc.2 into their common bounding box, until none are.

        A bounding box, not a morphological closing: closing two pads that overlap only in
        part of their height leaves npc slivers narrower than npc.1."""
        layer = self.cell.shapes(self._layer["npc"])
        boxes = [s.bbox() for s in layer.each()]
        gap = round(self.r["npc.2"] / DBU)
        merged = True
        while merged:
            merged = False
            for a in range(len(boxes)):
                for b in range(a + 1, len(boxes)):
                    if boxes[a].enlarged(gap - 1, gap - 1).overlaps(boxes[b]):
                        boxes[a] = boxes[a] + boxes[b]
                        del boxes[b]
                        merged = True
                        break
                if merged:
                    break
        layer.clear()
        for b in boxes:
            layer.insert(b)

    # ---- output -----------------------------------------------------------------------------
    def write(self, path: Path) -> Path:
        """Write the GDS atomically, so a failed build never leaves a valid-looking file."""
        self._close_npc()
        self.check_edges()
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_name(f".{path.stem}.tmp.gds")
        self.layout.write(str(tmp))
        os.replace(tmp, path)
        return path
