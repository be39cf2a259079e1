"""CLI: python3 -m witrack.signoff <check> --lib LIB [--cell CELL ...] [--root DIR]

Without --cell a per-cell check runs on every cell of the library; `--cell array` runs a
DRC check on the library array. Exits 1 if any result fails; a tool error is one line naming it
(witrack.cli), and no result is written for it.
"""
import argparse
from pathlib import Path

from witrack import cli

from . import checks, report
from .paths import REPO, Lib


def _line(r: dict) -> str:
    """One line per result, then each of its errors (the markers check names cell, layer and fault)."""
    detail = next((f"{k}={r[k]}" for k in ("count", "result") if k in r), "")
    line = f"{r['cell']} {r['check']} {'PASS' if r['pass'] else 'FAIL'} {detail} {r['seconds']}s"
    return "\n  ".join([line, *r.get("errors", [])])


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m witrack.signoff")
    ap.add_argument("check", choices=[*checks.PER_CELL, "array", "report"])
    ap.add_argument("--lib", action="append", help="library (repeatable for report)")
    ap.add_argument("--cell", action="append", help="cell (repeatable); default: every cell")
    ap.add_argument("--root", type=Path, default=REPO, help="tree with templates/, cells/, build/")
    a = ap.parse_args(argv)
    if a.check == "report":
        print(report.write(a.root, a.lib))
        return 0
    if not a.lib or len(a.lib) != 1:
        ap.error("exactly one --lib is needed")
    lib = Lib.load(a.lib[0], a.root)
    if a.check == "array":
        results = [checks.array(lib)]
    else:
        results = [checks.PER_CELL[a.check](lib, c) for c in a.cell or lib.cells()]
    for r in results:
        print(_line(r))
    return 0 if all(r["pass"] for r in results) else 1


if __name__ == "__main__":
    cli.run(main)
