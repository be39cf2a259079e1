"""Retarget a cell from one template to another: rebuild the frame, stretch, compact.

1. Read the source GDS. Frame shapes (rails, rail mcons, wells, implants, hvtp, areaid,
   boundary, npc) are dropped: the target template rebuilds them at its own height.
2. Vertical: one horizontal stretch line through the gap between the n and p rows, crossing no
   cut and no diffusion. Shapes below stay, shapes above move by the height difference, shapes
   across it (gates, pin strips) stretch. Device widths (vertical) and cut sizes never change,
   and every vertical spacing grows by the same amount or stays.
3. Horizontal: compaction on the constraint graph (witrack.compact), pins on track columns,
   width a whole number of target sites.
The same code serves any pair of templates (wt333 -> wt272, lvt variants); a pair that the
target bands cannot hold is refused with the rule that breaks.
"""
from __future__ import annotations

import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from witrack import ROOT, cli, rules as rules_mod, template as template_mod
from witrack.compact import CompactionError, Rect, compact
from witrack.geometry import DBU, LAYERS, CellDraw
from witrack.rules import Rules
from witrack.template import Template

FRAME_LAYERS = {"nwell", "nsdm", "psdm", "hvtp", "areaid.sc", "prBoundary", "npc"}
KEPT = {"diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "nsdm", "psdm", "areaid.diode"}


@dataclass
class Result:
    cell: str
    gds: Path
    source_width: float
    sites: int
    raw_width: float
    seconds: float


def _read(path: Path, top: str) -> tuple[dict[str, list[Rect]], dict[str, list[tuple[str, float, float]]]]:
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(top)
    if cell is None:
        raise CompactionError(f"{path}: no top cell {top}")
    cell.flatten(True)
    shapes: dict[str, list[Rect]] = {}
    texts: dict[str, list[tuple[str, float, float]]] = {}
    for name, (ln, dt) in LAYERS.items():
        li = layout.find_layer(ln, dt)
        if li is None:
            continue
        for sh in cell.shapes(li).each():
            if sh.is_text():
                t = sh.text
                texts.setdefault(name, []).append((t.string, t.x * DBU, t.y * DBU))
            elif sh.is_box() or (sh.is_polygon() and sh.polygon.is_box()):
                b = sh.bbox()
                shapes.setdefault(name, []).append(
                    Rect(name, round(b.left * DBU, 6), round(b.bottom * DBU, 6),
                         round(b.right * DBU, 6), round(b.top * DBU, 6)))
            elif name not in FRAME_LAYERS:
                raise CompactionError(f"{path}: non-rectangular {name} shape; witrack compacts rectangles")
    return shapes, texts


def stretch_line(rects: list[Rect], src: Template) -> float:
    """The y between the device rows that crosses no cut or diffusion, nearest the gap's middle."""
    rigid = [r for r in rects if r.layer in ("licon1", "mcon", "diff", "tap") and not r.span]
    lo = max((r.y2 for r in rigid if r.y2 <= src.nwell.bottom), default=0.0)
    hi = min((r.y1 for r in rigid if r.y1 >= src.nwell.bottom), default=src.height)
    step = 0.005
    mid = (lo + hi) / 2
    cands = sorted((round(lo + k * step, 6) for k in range(int((hi - lo) / step) + 1)), key=lambda y: abs(y - mid))
    for y in cands:
        if not any(r.y1 < y < r.y2 for r in rigid):
            return y
    raise CompactionError(f"no stretch line between the device rows ({lo:.3f}..{hi:.3f})")


def _stretch(r: Rect, y: float, dy: float) -> Rect:
    if r.y1 >= y:
        return Rect(r.layer, r.x1, round(r.y1 + dy, 6), r.x2, round(r.y2 + dy, 6), r.span, r.pin)
    if r.y2 > y:
        return Rect(r.layer, r.x1, r.y1, r.x2, round(r.y2 + dy, 6), r.span, r.pin)
    return r


def check_bands(rects: list[Rect], tgt: Template, rules: Rules, cell: str) -> None:
    """The target's fixed well and implant edges must still hold the stretched devices."""
    for r in rects:
        if r.layer == "diff" and r.y2 <= tgt.nwell.bottom:
            for rule, limit in (("difftap.9", tgt.nwell.bottom - rules["difftap.9"]),
                                ("nsd.5a", tgt.nsdm.top - rules["nsd.5a"])):
                if r.y2 > limit + 1e-6:
                    raise CompactionError(f"{cell}: n diffusion {r} breaks {rule} against the {tgt.name} bands")
        elif r.layer == "diff":
            for rule, limit in (("difftap.8", tgt.nwell.bottom + rules["difftap.8"]),
                                ("psd.5a", tgt.psdm.bottom + rules["psd.5a"])):
                if r.y1 < limit - 1e-6:
                    raise CompactionError(f"{cell}: p diffusion {r} breaks {rule} against the {tgt.name} bands")
        elif r.layer == "licon1" and r.y2 < tgt.psdm.bottom and any(
                p.layer == "poly" and p.x1 <= r.x1 and r.x2 <= p.x2 and p.y1 <= r.y1 and r.y2 <= p.y2 for p in rects):
            if r.y2 > tgt.psdm.bottom - rules["licon.9"] + 1e-6:
                raise CompactionError(f"{cell}: poly licon {r} breaks licon.9 against psdm at {tgt.psdm.bottom}")


def retarget(name: str, src_name: str, tgt_name: str, *, rules_path: Path | str = rules_mod.DEFAULT,
             src_dir: Path | None = None, out_dir: Path | None = None) -> Result:
    t0 = time.monotonic()
    rules = rules_mod.load(rules_path)
    src = template_mod.load(src_name, rules)
    tgt = template_mod.load(tgt_name, rules)
    src_dir = src_dir or ROOT / "build" / src_name / "gds"
    out_dir = out_dir or ROOT / "build" / tgt_name / "gds"
    src_cell, tgt_cell = f"{src_name}__{name}", f"{tgt_name}__{name}"
    shapes, texts = _read(src_dir / f"{src_cell}.gds", src_cell)
    is_tap = bool(shapes.get("tap"))
    H = src.height
    width = max((r.x2 for r in shapes.get("met1", [])), default=0.0)

    rects: list[Rect] = []
    li_rails = False
    for layer, rs in shapes.items():
        if layer not in KEPT or (layer in ("nsdm", "psdm") and not is_tap):
            continue
        for r in rs:
            full = r.x1 <= 1e-6 and r.x2 >= width - 1e-6
            if layer in ("li1", "met1") and full and (abs(r.yc) < 1e-6 or abs(r.yc - H) < 1e-6):
                li_rails |= layer == "li1"
                continue  # rail: rebuilt
            if layer == "mcon" and (abs(r.yc) < 1e-6 or abs(r.yc - H) < 1e-6):
                continue  # rail stitch: rebuilt
            r.span = full
            if not any(q.layer == r.layer and (q.x1, q.y1, q.x2, q.y2) == (r.x1, r.y1, r.x2, r.y2) for q in rects):
                rects.append(r)  # a shape drawn twice is one shape (and one pin)
    pins = {(p.x1, p.y1, p.x2, p.y2) for p in shapes.get("li1.pin", [])}
    for lab, x, y in texts.get("li1.pin", []):
        for r in rects:
            if r.layer == "li1" and (r.x1, r.y1, r.x2, r.y2) in pins and r.x1 <= x <= r.x2 and r.y1 <= y <= r.y2:
                r.pin = lab
    missing = {lab for lab, *_ in texts.get("li1.pin", [])} - {r.pin for r in rects}
    if missing:
        raise CompactionError(f"{src_cell}: pin label(s) {sorted(missing)} sit on no li1 pin strip")

    y = stretch_line(rects, src)
    dy = round(tgt.height - H, 6)
    rects = [_stretch(r, y, dy) for r in rects]
    check_bands(rects, tgt, rules, tgt_cell)
    # a cell without devices (a filler) is defined by its width: it keeps its number of sites
    min_sites = 1 if shapes.get("diff") or is_tap else round(width / src.site)
    placed, sites, raw = compact(rects, rules, tgt_cell, track_x0=tgt.x_offset, track_pitch=tgt.x_pitch,
                            site=tgt.site, min_sites=min_sites)

    c = CellDraw(name, tgt, rules, sites)
    c.frame(tap=is_tap, li_rails=li_rails)
    for r in placed:
        x2 = c.width if r.span else r.x2
        x1 = 0.0 if r.span else r.x1
        c.box(r.layer, x1, r.y1, x2, r.y2)
        if r.layer == "licon1" and any(p.layer == "poly" and p.x1 <= r.x1 and r.x2 <= p.x2 and p.y1 <= r.y1
                                       and r.y2 <= p.y2 for p in placed):
            e = rules["licon.15"]
            c.box("npc", round(r.x1 - e, 6), round(r.y1 - e, 6), round(r.x2 + e, 6), round(r.y2 + e, 6))
        if r.pin:
            c.box("li1.pin", r.x1, r.y1, r.x2, r.y2)
            rows = [tgt.track_y(j) for j in range(tgt.n_tracks_y) if r.y1 <= tgt.track_y(j) <= r.y2]
            if not rows:
                raise CompactionError(f"{tgt_cell}: pin {r.pin} ({r.y1:.3f}..{r.y2:.3f}) covers no track row")
            c.label("li1.pin", r.pin, c.snap((r.x1 + r.x2) / 2), min(rows, key=lambda v: abs(v - (r.y1 + r.y2) / 2)))
    gds = c.write(out_dir / f"{tgt_cell}.gds")
    return Result(tgt_cell, gds, width, sites, raw, time.monotonic() - t0)


def kit_width(kit_cell: str, lef: Path) -> float | None:
    """Width of a kit cell from a kit LEF read in place (None if the LEF has no such macro)."""
    lines = lef.read_text().splitlines()
    try:
        i = lines.index(f"MACRO {kit_cell}")
    except ValueError:
        return None
    for line in lines[i:i + 20]:
        if line.strip().startswith("SIZE"):
            return float(line.split()[1])
    return None


def write_report(results: list[Result], src: Template, tgt: Template, out: Path) -> Path:
    """reports/compaction.md: source, naive (snapped up), compacted and kit hs widths per cell.
    The per-cell run time is printed by main(), not written here: the report is committed and
    must not change with the machine's speed."""
    from witrack import kit
    from witrack.cells import kit_name

    lef = kit.lef("hs")
    rows = [f"# Compaction {src.name} -> {tgt.name}", "",
            f"Naive = the source width snapped up to whole {tgt.site} um sites, no compaction. "
            f"Kit hs = the cell's sky130_fd_sc_hs twin (KIT), from {lef.name}; '-': a special cell without one.", "",
            "| cell | source um | source sites | naive um | compacted um (before site rounding) | sites | kit hs cell | kit hs um |",
            "|---|---|---|---|---|---|---|---|"]
    for r in results:
        naive = tgt.width(tgt.sites_for(r.source_width))
        twin = kit_name(r.cell.split('__', 1)[1])
        hs_cell = "-" if twin is None else f"sky130_fd_sc_hs__{twin}"
        kw = kit_width(hs_cell, lef) if twin is not None and lef.exists() else None
        rows.append(f"| {r.cell} | {r.source_width:.2f} | {src.sites_for(r.source_width)} | {naive:.2f} | "
                    f"{tgt.width(r.sites):.2f} ({r.raw_width:.3f}) | {r.sites} | {hs_cell} | {'-' if kw is None else f'{kw:.2f}'} |")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(rows) + "\n")
    return out


def main(argv: list[str] | None = None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="witrack retarget", description="retarget source cells to a new template")
    ap.add_argument("cells", nargs="*", help="cell names without prefix (default: every cell script)")
    ap.add_argument("--from", dest="src", default="wt272")
    ap.add_argument("--to", dest="tgt", default="wt333")
    ap.add_argument("--rules", default=str(rules_mod.DEFAULT))
    ap.add_argument("--report", type=Path, help="write the compaction report here (all cells only)")
    a = ap.parse_args(argv)
    from witrack.cells import names

    failed, done = 0, []
    for n in a.cells or names():
        try:
            r = retarget(n, a.src, a.tgt, rules_path=a.rules)
            done.append(r)
            print(f"[retarget] {r.cell}: {r.sites} sites ({r.seconds:.2f} s)", flush=True)
        except CompactionError as exc:
            failed += 1
            print(f"[retarget] {a.tgt}__{n}: FAILED: {exc}", file=sys.stderr, flush=True)
    if a.report and not failed:
        r = rules_mod.load(a.rules)
        write_report(done, template_mod.load(a.src, r), template_mod.load(a.tgt, r), a.report)
    return 1 if failed else 0


if __name__ == "__main__":
    cli.run(main)
