"""Geometric comparison against every kit cell of the same width.

The library must be our own drawing, so a cell whose diff, poly, li1 and met1 are all
identical to a kit cell (as drawn or mirrored left-right) fails. Empty layers count as
identical: a rails-only cell (fill) IS equal to a kit fill of the same width and is
reported as such, with `no_diff_poly` set so the reader sees why.
"""
import json
import os
import tempfile
from pathlib import Path

import klayout.db as db

from witrack import kit

from .layout import boundary

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]  # diff, poly, li1, met1
TOL_UM = 0.005


def kit_gds() -> list[Path]:
    return [kit.gds(family) for family in kit.FAMILIES]


def kit_widths(cache: Path) -> dict[str, dict[str, float]]:
    """{gds path: {cell: width um}}, cached (keyed by path, size and mtime) because
    reading the kit GDS files just to find widths is most of the cost."""
    key = {str(g): [g.stat().st_size, g.stat().st_mtime] for g in kit_gds()}
    if cache.exists():
        data = json.loads(cache.read_text())
        if data.get("key") == key:
            return data["widths"]
    widths = {}
    for g in kit_gds():
        ly = db.Layout()
        ly.read(str(g))
        widths[str(g)] = {}
        for c in ly.each_cell():
            try:
                widths[str(g)][c.name] = round(boundary(ly, c).width() * ly.dbu, 4)
            except ValueError:
                pass  # cells without a boundary (non-standard-cell structures)
    cache.parent.mkdir(parents=True, exist_ok=True)
    # make runs the XOR of many cells side by side and each may rebuild the cache: every process
    # writes a temporary file of its own beside the cache, then renames it over the cache in one
    # step, so no two write one file and a reader sees a whole cache or none
    fd, tmp = tempfile.mkstemp(dir=cache.parent, prefix=f"{cache.name}.", suffix=".tmp")
    try:
        with os.fdopen(fd, "w") as fh:
            fh.write(json.dumps({"key": key, "widths": widths}))
        os.replace(tmp, cache)
    except BaseException:
        os.unlink(tmp)
        raise
    return widths


def _regions(ly: db.Layout, cell: db.Cell, flip: bool) -> list[db.Region]:
    """Merged, flattened layer regions with the boundary moved to the origin (dbu 1 nm)."""
    b = boundary(ly, cell)
    t = db.ICplxTrans(ly.dbu / 0.001) * db.ICplxTrans(db.Trans(-b.left, -b.bottom))
    if flip:
        t = db.ICplxTrans(db.Trans(db.Trans.M90, round(b.width() * ly.dbu / 0.001), 0)) * t
    out = []
    for layer, dt in LAYERS:
        li = ly.find_layer(layer, dt)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out.append(r.transformed(t).merged())
    return out


def xor(gds: Path, cell: str, cache: Path) -> dict:
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    width = boundary(ly, c).width() * ly.dbu
    ours = [_regions(ly, c, False), _regions(ly, c, True)]
    compared, equal = 0, []
    for g, cells in kit_widths(cache).items():
        names = [n for n, w in cells.items() if abs(w - width) <= TOL_UM]
        if not names:
            continue
        kly = db.Layout()
        kly.read(g)
        for n in names:
            compared += 1
            kit = _regions(kly, kly.cell(n), False)
            for flipped, mine in zip((False, True), ours):
                if all((a ^ k).is_empty() for a, k in zip(mine, kit)):
                    equal.append({"kit_cell": n, "mirrored": flipped})
                    break
    return {"width_um": round(width, 4), "compared": compared, "equal": equal,
            "no_diff_poly": ours[0][0].is_empty() and ours[0][1].is_empty(),
            "result": "unique" if not equal else "equal to kit", "pass": not equal}
