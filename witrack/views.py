"""Views of a library read from its template and its layouts: the SITE LEF and the library LEF."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from witrack.characterise.engine.ports import subckt_ports
from witrack.geometry import LAYERS
from witrack.template import Template


def site_lef(t: Template) -> str:
    """Our own SITE: placers and OpenROAD rows use it instead of the kit's `unit`/`unithd`."""
    return (f"VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            f"SITE {t.site_name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {t.site:.3f} BY {t.height:.3f} ;\nEND {t.site_name}\n\nEND LIBRARY\n")



# ---- library LEF, from the layouts --------------------------------------------------------
CLASS = {"tap": "CORE WELLTAP", "tiehi": "CORE TIEHIGH", "tielo": "CORE TIELOW", "diode": "CORE ANTENNACELL"}
"""LEF CLASS by bare cell name; fillers (fill_*) are CORE SPACER, everything else CORE."""
POWER = {"VPWR": ("POWER", "VPWR"), "VGND": ("GROUND", "VGND"), "VPB": ("POWER", "VPWR"), "VNB": ("GROUND", "VGND")}
"""Power pins: USE, and the rail whose shape carries the port (bulk pins sit on their rail)."""


def cdl_pins(cdl: Path, subckt: str) -> dict[str, str]:
    """Pin directions from the hand CDL: a pin on a device's drain or source is an output,
    on gates only an input. Tri-state outputs are outputs here; power pins are INOUT.
    A pin named in a CDL `*.PININFO name:I|O|B` line takes that direction instead: the rule
    misreads an input that enters through a transmission gate (DFFR_1's D) as an output, and
    a LEF OUTPUT there makes OpenROAD see its driver as dead logic."""
    text = cdl.read_text()
    lines = [l.split() for l in text.splitlines() if l.strip() and not l.startswith("*")]
    sd = {t for l in lines if l[0][0].upper() == "X" for t in (l[1], l[3])}
    info = {name: {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}[d.upper()]
            for name, d in re.findall(r"(\S+):([IOBiob])\b", " ".join(
                l[len("*.PININFO"):] for l in text.splitlines() if l.upper().startswith("*.PININFO")))}
    return {p: "INOUT" if p in POWER else info.get(p, "OUTPUT" if p in sd else "INPUT")
            for p in subckt_ports(cdl, subckt, text)}


def _rects(cell: kdb.Cell, layout: kdb.Layout, layer: str) -> list[kdb.Box]:
    li = layout.find_layer(*LAYERS[layer])
    return [] if li is None else [s.bbox() for s in cell.shapes(li).each(kdb.Shapes.SBoxes | kdb.Shapes.SPolygons)]


def net_rects(cell: kdb.Cell, layout: kdb.Layout, seed: kdb.Box) -> dict[str, list[kdb.Box]]:
    """The drawn li1 and met1 rectangles electrically connected to the li1 pin shape `seed`
    (li1 <-> mcon <-> met1, to a fixed point): the whole signal net inside the cell. A cell
    that wires an input on met1 (xor2, mux2, dffr, ...) has met1 over its li1 pin; written as
    OBS it hides the pin from the router (DRT-0073), so it belongs to the PIN."""
    li1, m1 = _rects(cell, layout, "li1"), _rects(cell, layout, "met1")
    mcon = kdb.Region(_rects(cell, layout, "mcon"))
    li_all, m1_all = kdb.Region(li1).merged(), kdb.Region(m1).merged()
    li_net, m1_net = li_all.interacting(kdb.Region(seed)), kdb.Region()
    while True:
        cuts = mcon.interacting(li_net)
        m1_new = m1_all.interacting(cuts)
        li_new = li_all.interacting(mcon.interacting(m1_new)) + li_net
        if m1_new.count() == m1_net.count() and li_new.merged().count() == li_net.count():
            break
        li_net, m1_net = li_new.merged(), m1_new
    return {"li1": [b for b in li1 if not kdb.Region(b).interacting(li_net).is_empty()],
            "met1": [b for b in m1 if not kdb.Region(b).interacting(m1_net).is_empty()]}


def antenna_areas(cell: kdb.Cell, layout: kdb.Layout, li_net: list[kdb.Box]) -> tuple[float, float]:
    """(gate area, diffusion area) in um^2 that the net of the li1 rectangles `li_net` reaches
    inside the cell, through licons: gate area is poly over diff of the poly the net contacts;
    diffusion area is the source/drain diff (diff not under poly) the net contacts, a diode's
    whole diff included. The router's antenna check weighs the metal it adds to a pin's net
    against these (LEF ANTENNAGATEAREA / ANTENNADIFFAREA)."""
    licon = kdb.Region(_rects(cell, layout, "licon1"))
    poly = kdb.Region(_rects(cell, layout, "poly")).merged()
    diff = kdb.Region(_rects(cell, layout, "diff")).merged()
    cuts = licon.interacting(kdb.Region(li_net))
    gates = poly.interacting(cuts) & diff
    sd = (diff - poly).merged().interacting(cuts)
    a = layout.dbu * layout.dbu
    return gates.area() * a, sd.area() * a


def _fmt(b: kdb.Box, dbu: float) -> str:
    return f"RECT {b.left * dbu:.3f} {b.bottom * dbu:.3f} {b.right * dbu:.3f} {b.top * dbu:.3f} ;"


def macro(gds: Path, cdl: Path, t: Template) -> str:
    """One MACRO from a cell's GDS: size from prBoundary, pins from li1/met1 pin shapes and
    their labels, OBS from the other li1 and met1 shapes."""
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(gds.stem)
    dbu = layout.dbu
    bare = gds.stem.split("__", 1)[1]
    pins = cdl_pins(cdl, bare)
    size = cell.bbox_per_layer(layout.find_layer(235, 4))
    ports: dict[str, list] = {}
    for layer in ("li1.pin", "met1.pin"):
        li = layout.find_layer(*LAYERS[layer])
        if li is None:
            continue
        boxes = _rects(cell, layout, layer)
        for s in cell.shapes(li).each(kdb.Shapes.STexts):
            p = kdb.Point(s.text.x, s.text.y)
            ports.setdefault(s.text.string, []).extend(
                (layer.split(".")[0], b) for b in boxes if b.contains(p))
    unknown = set(ports) - set(pins)
    if unknown:
        raise ValueError(f"{gds.stem}: pin labels {sorted(unknown)} are not ports of {cdl}")
    cls = "CORE SPACER" if bare.startswith("fill_") else CLASS.get(bare, "CORE")
    out = [f"MACRO {gds.stem}", f"  CLASS {cls} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {gds.stem} 0 0 ;",
           f"  SIZE {size.width() * dbu:.3f} BY {size.height() * dbu:.3f} ;", "  SYMMETRY X Y ;",
           f"  SITE {t.site_name} ;"]
    pin_boxes = set()
    for name, direction in pins.items():
        if name in POWER:
            use, rail = POWER[name]
            shapes = ports.get(rail, [])
        else:
            use, shapes = "SIGNAL", list(ports.get(name, []))
            for lay, b in list(shapes):
                if lay == "li1":
                    net = net_rects(cell, layout, b)
                    shapes += [(layer, r) for layer in ("li1", "met1") for r in net[layer]
                               if (layer, r) not in shapes and r != b]
        if not shapes:
            if name in ("VPB", "VNB"):
                continue  # a tap cell's bulk is its rails
            raise ValueError(f"{gds.stem}: CDL port {name} has no pin shape in the layout")
        out += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use == "SIGNAL":
            gate, sd = antenna_areas(cell, layout, [b for lay, b in shapes if lay == "li1"])
            out += [f"    ANTENNAGATEAREA {gate:.6f} ;"] if gate else []
            out += [f"    ANTENNADIFFAREA {sd:.6f} ;"] if sd else []
        out.append("    PORT")
        for layer in ("li1", "met1"):
            rs = [b for lay, b in shapes if lay == layer]
            if rs:
                out.append(f"      LAYER {layer} ;")
                out += [f"        {_fmt(b, dbu)}" for b in dict.fromkeys(rs)]
                pin_boxes |= {(layer, b.left, b.bottom, b.right, b.top) for b in rs}
        out += ["    END", f"  END {name}"]
    obs = []
    # mcon too: the router's li1-met1 vias must keep ct.2 from the cell's own (a routed block
    # had a via 0.05 um from a DLY_COARSE mcon when the LEF showed none)
    for layer in ("li1", "mcon", "met1"):
        rs = sorted({b for b in _rects(cell, layout, layer) if (layer, b.left, b.bottom, b.right, b.top) not in pin_boxes},
                    key=lambda b: (b.left, b.bottom, b.right, b.top))
        if rs:
            obs.append(f"    LAYER {layer} ;")
            obs += [f"      {_fmt(b, dbu)}" for b in rs]
    if obs:
        out += ["  OBS", *obs, "  END"]
    out.append(f"END {gds.stem}")
    return "\n".join(out)


def library_lef(t: Template, gds_dir: Path, cdl_dir: Path) -> str:
    macros = [macro(g, cdl_dir / f"{g.stem.split('__', 1)[1]}.cdl", t) for g in sorted(gds_dir.glob("*.gds"))]
    return ("VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            + "\n\n".join(macros) + "\n\nEND LIBRARY\n")


def lef_pin_mismatches(lef: str, gds_dir: Path) -> list[str]:
    """Pin rectangles of a LEF that are neither a pin shape of that net in the cell's layout nor
    drawn li1/met1 connected to it (net_rects)."""
    bad = []
    for mname, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1", lef, re.S | re.M):
        layout = kdb.Layout()
        layout.read(str(gds_dir / f"{mname}.gds"))
        cell, dbu = layout.cell(mname), layout.dbu
        shapes: dict[str, set] = {}
        for layer in ("li1.pin", "met1.pin"):
            boxes = _rects(cell, layout, layer)
            li = layout.find_layer(*LAYERS[layer])
            for s in ([] if li is None else cell.shapes(li).each(kdb.Shapes.STexts)):
                p = kdb.Point(s.text.x, s.text.y)
                pins = [b for b in boxes if b.contains(p)]
                shapes.setdefault(s.text.string, set()).update((layer.split(".")[0], _fmt(b, dbu)) for b in pins)
                if layer == "li1.pin" and s.text.string not in POWER:   # the net the pin shape wires to
                    for b in pins:
                        shapes[s.text.string].update((lay, _fmt(r, dbu)) for lay, rs in
                                                     net_rects(cell, layout, b).items() for r in rs)
        for pin, pbody in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1", body, re.S | re.M):
            net = POWER[pin][1] if pin in POWER else pin
            layer = None
            for line in pbody.splitlines():
                line = line.strip()
                if line.startswith("LAYER"):
                    layer = line.split()[1]
                elif line.startswith("RECT") and (layer, line) not in shapes.get(net, set()):
                    bad.append(f"{mname} {pin}: {layer} {line} is not a {net} pin shape of the layout")
    return bad


def lef_antenna(lef: str, macro: str) -> dict[str, tuple[float, float]]:
    """{signal pin: (ANTENNAGATEAREA, ANTENNADIFFAREA)} of one MACRO of a LEF text (ours or a
    kit's); a figure the pin does not state is 0. KeyError if the LEF has no such MACRO."""
    m = re.search(rf"^MACRO {re.escape(macro)}\n(.*?)^END {re.escape(macro)}\b", lef, re.S | re.M)
    if not m:
        raise KeyError(f"no MACRO {macro}")
    out = {}
    for pin, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1\b", m.group(1), re.S | re.M):
        if pin in POWER:
            continue
        fig = {k: float(v) for k, v in re.findall(r"ANTENNA(GATE|DIFF)AREA\s+([0-9.]+)\s*;", body)}
        out[pin] = (fig.get("GATE", 0.0), fig.get("DIFF", 0.0))
    return out
