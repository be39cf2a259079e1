"""python -m witrack.libcheck run --liberty F --netlists D|F [--cells a,b] --out J --work W

`run` re-simulates the cells of one Liberty file and writes what it found (JSON);
`report` compares found figures with their Liberty files and writes reports/libcheck.md.
"""
from __future__ import annotations

import argparse
import json
from pathlib import Path

from witrack import cli
from witrack.libcheck import checks, job, model


def run(args: argparse.Namespace) -> None:
    lib = Path(args.liberty)
    whole = args.cells is None or not args.partial
    names = args.cells.split(",") if args.cells else list(model.load(lib).cells)
    jobs = job.plan(lib, names, args.netlists, Path(args.work), None if whole else tuple(names))
    found = unique(job.execute_all(jobs))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(json.dumps({"liberty": str(lib), "partial": not whole, "found": found}, indent=1))
    tmp.replace(out)


def unique(found: list[dict]) -> list[dict]:
    """The found figures of all jobs, refused if two jobs found the same entry (the parts of a
    cell must split its entries, never repeat one: compare() would keep only the last)."""
    seen: set[tuple] = set()
    for f in found:
        key = checks.found_key(f)
        if key in seen:
            arc = f"{f['related']}->{f['pin']}" if f["related"] else f["pin"]
            raise model.LibcheckError(f"two jobs found {f['cell']} {arc} {f['ttype']} {f['kind']}"
                                      + (f" when {f['when']}" if f["when"] else "") + f" at {tuple(f['at'])}")
        seen.add(key)
    return found


def report(args: argparse.Namespace) -> None:
    from witrack.libcheck import report as rep
    rep.write([Path(p) for p in args.results], Path(args.kit), Path(args.out), Path(args.unmet))


def main() -> None:
    ap = argparse.ArgumentParser(prog="python -m witrack.libcheck")
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--liberty", required=True)
    r.add_argument("--netlists", required=True, help="a folder of <cell>.spice or one file")
    r.add_argument("--cells", help="comma-separated Liberty cell names (default: all)")
    r.add_argument("--partial", action="store_true", help="read only --cells of a large file")
    r.add_argument("--out", required=True)
    r.add_argument("--work", required=True, help="run folder of this Liberty file")
    p = sub.add_parser("report")
    p.add_argument("--results", nargs="+", required=True, help="found figures of our Liberty files")
    p.add_argument("--kit", required=True, help="found figures of the kit calibration")
    p.add_argument("--out", required=True)
    p.add_argument("--unmet", required=True, help="the unmet list whose libcheck section is rewritten")
    a = ap.parse_args()
    cli.run(lambda: run(a) if a.cmd == "run" else report(a))


if __name__ == "__main__":
    main()
