"""Source cells: find the cell scripts in cells/, draw them on a template, write their GDS.

A cell script cells/<name>.py defines SITES (its width in sites of the template it is drawn on)
and draw(c: CellDraw). Its hand CDL is cells/<name>.cdl with `.subckt <name>`, the same netlist
for every template the cell is placed on.
"""
from __future__ import annotations

import importlib.util
import sys
import time
from pathlib import Path

from witrack import ROOT, cli, rules as rules_mod, template as template_mod
from witrack.geometry import CellDraw

CELLS = ROOT / "cells"


def shared(name: str):
    """A drawing shared by several cell scripts: cells/_<name>/__init__.py (a folder, so that
    it is not taken for a cell)."""
    path = CELLS / f"_{name}" / "__init__.py"
    spec = importlib.util.spec_from_file_location(f"witrack_cells_shared_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = mod   # registered, as dataclasses in the drawing look their module up
    spec.loader.exec_module(mod)
    return mod


def names() -> list[str]:
    return sorted(p.stem for p in CELLS.glob("*.py") if not p.stem.startswith("_"))


def _script(name: str):
    path = CELLS / f"{name}.py"
    if not path.exists():
        raise FileNotFoundError(f"no cell {name!r}: there is no cell script cells/{name}.py")
    spec = importlib.util.spec_from_file_location(f"witrack_cell_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    for attr in ("SITES", "draw"):
        if not hasattr(mod, attr):
            raise AttributeError(f"{path}: cell script defines no {attr}")
    return mod


def kit_name(name: str) -> str | None:
    """The kit twin of a cell script (its KIT: the kit cell of the same function and drive), for
    width, timing and energy comparisons; None for a special cell without one (delay line, TDC)."""
    mod = _script(name)
    if not hasattr(mod, "KIT"):
        raise AttributeError(f"cells/{name}.py defines no KIT (its kit twin, or None)")
    return mod.KIT


def logic(name: str) -> dict:
    """A cell's logic, written once in its script for every view that needs it (Liberty,
    Verilog, the extracted-vs-Verilog check): FUNCTION maps each output to a Liberty
    expression; THREE_STATE (tri-state outputs) and FLOP (a Liberty ff group whose state is IQ)
    are present only where they apply."""
    mod = _script(name)
    if not hasattr(mod, "FUNCTION"):
        raise AttributeError(f"cells/{name}.py defines no FUNCTION")
    return {"function": dict(mod.FUNCTION), "three_state": dict(getattr(mod, "THREE_STATE", {})),
            "flop": dict(getattr(mod, "FLOP", {}))}


def draw(name: str, template: str = "wt272", rules_path: Path | str = rules_mod.DEFAULT) -> CellDraw:
    r = rules_mod.load(rules_path)
    t = template_mod.load(template, r)
    mod = _script(name)
    c = CellDraw(name, t, r, mod.SITES)
    mod.draw(c)
    return c


def build(name: str, template: str, out_dir: Path, rules_path: Path | str = rules_mod.DEFAULT) -> Path:
    c = draw(name, template, rules_path)
    return c.write(out_dir / f"{c.name}.gds")


def main(argv: list[str] | None = None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="witrack build", description="draw source cells into GDS")
    ap.add_argument("cells", nargs="*", help="cell names (default: all)")
    ap.add_argument("--template", default="wt272")
    ap.add_argument("--rules", default=str(rules_mod.DEFAULT))
    ap.add_argument("--out", default=None, help="output dir (default build/<template>/gds)")
    a = ap.parse_args(argv)
    out = Path(a.out) if a.out else ROOT / "build" / a.template / "gds"
    for n in a.cells or names():
        t0 = time.monotonic()
        p = build(n, a.template, out, a.rules)
        print(f"[build] {p.stem}: {p} ({time.monotonic() - t0:.2f} s)", flush=True)
    return 0


if __name__ == "__main__":
    cli.run(main)
