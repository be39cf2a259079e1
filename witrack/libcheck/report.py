"""reports/libcheck.md and the libcheck section of reports/unmet.md, from the found figures.

Per Liberty file of lib/ (each a library at a corner) and for the kit calibration: per cell
and entry type, how many entries were checked, the worst ratio Liberty / found and the
verdict; then every entry out of tolerance with its figures. Every entry of ours out of
tolerance is a row of reports/unmet.md (issue 21 fixes them); the kit calibration measures
the verifier and is reported, not gated.
"""
from __future__ import annotations

import json
import math
from collections import defaultdict
from pathlib import Path

from witrack import unmet
from witrack.libcheck import checks, model
from witrack.libcheck.checks import TOLERANCE, Verdict

ORDER = ("delay", "transition", "power", "pin_power", "capacitance", "leakage", "constraint",
         "mpw", "timing_sense", "arc")
SECTION = "libcheck"


def verdicts(result: Path) -> tuple[model.Library, list[Verdict]]:
    """A found-figures file (python -m witrack.libcheck run) compared with its Liberty file."""
    d = json.loads(result.read_text())
    cells = sorted({f["cell"] for f in d["found"]}) if d.get("partial") else None
    lib = model.load(Path(d["liberty"]), cells)
    return lib, [v for v in checks.compare(lib, d["found"]) if cells is None or v.cell in cells]


def worst(vs: list[Verdict]) -> float | None:
    rs = [v.ratio for v in vs if v.ratio and v.ratio > 0]
    return max(rs, key=lambda r: abs(math.log(r))) if rs else None


def table(lib: model.Library, vs: list[Verdict]) -> list[str]:
    by = defaultdict(list)
    for v in vs:
        by[v.cell, v.etype].append(v)
    out = ["| cell | entry type | entries | points | worst ratio | verdict |", "|---|---|---|---|---|---|"]
    for (cell, et) in sorted(by, key=lambda k: (k[0], ORDER.index(k[1]) if k[1] in ORDER else 99)):
        l = by[cell, et]
        bad = [v for v in l if not v.ok]
        w = worst(l)
        pts = sorted({v.x for v in l if v.x})
        shown = "; ".join(", ".join(f"{x:g}" for x in p) for p in pts) or "-"
        out.append(f"| {cell} | {et} | {len(l)} | {shown} | {'-' if w is None else f'{w:.3f}'} | "
                   f"{'pass' if not bad else f'{len(bad)} out'} |")
    return out


def by_type(vs: list[Verdict]) -> list[str]:
    """Per entry type: entries, within tolerance, the ratios' range and the worst."""
    by = defaultdict(list)
    for v in vs:
        by[v.etype].append(v)
    out = ["| entry type | entries | within tolerance | ratio range | worst ratio |", "|---|---|---|---|---|"]
    for et in sorted(by, key=lambda k: ORDER.index(k) if k in ORDER else 99):
        l = by[et]
        rs = [v.ratio for v in l if v.ratio and v.ratio > 0]
        w = worst(l)
        rng = f"{min(rs):.3f} .. {max(rs):.3f}" if rs else "-"
        out.append(f"| {et} | {len(l)} | {sum(v.ok for v in l)} | {rng} | "
                   f"{'-' if w is None else f'{w:.3f}'} |")
    return out


def corner_name(lib: model.Library) -> str:
    return lib.corner.name.split("__")[-1]


def unmet_rows(lib: model.Library, vs: list[Verdict]) -> list[unmet.Row]:
    """One row per cell and entry type with an entry out of tolerance (its worst named)."""
    by = defaultdict(list)
    for v in vs:
        by[v.cell, v.etype].append(v)
    rows = []
    for (cell, et), l in sorted(by.items()):
        bad = [v for v in l if not v.ok]
        if not bad:
            continue
        tol = TOLERANCE.get(et)
        target = (f"all {len(l)} within {tol[0]:.0%} + {tol[1]:g} of an independent simulation"
                  if tol else f"all {len(l)} as the function implies")
        first = max(bad, key=lambda v: abs(math.log(v.ratio)) if v.ratio and v.ratio > 0 else 99)
        rows.append(unmet.Row("21", f"{cell} {corner_name(lib)} {et}", target,
                              f"{len(bad)} out; worst {first.name()}: {first.why}",
                              "reports/libcheck.md"))
    return rows


def write(results: list[Path], kit: Path, out: Path, unmet_file: Path) -> None:
    lines = ["# Liberty check: every entry against a simulation that shares no code with the characteriser", "",
             "Written by `python -m witrack.libcheck report` (witrack/libcheck/, issue 20) from its own circuits on",
             "the extracted netlists (build/<library>/pex), each read once by an ngspice session that reruns it",
             "for every experiment (issue 36): the arcs and their sensitising states come from each",
             "cell's function, ff and three_state groups, every table is re-simulated at an edge point (first",
             "row, last column; a 1-D table its last point) and an inner one (row n/2, column m/2 - 1; 1-D n/2).",
             "Ratio = Liberty / found; found = the worst state (delays, transitions, constraints), the state",
             "the `when` names (leakage, input-pin power), or the nearer end of the states' span (output",
             "energy, pin capacitance). Tolerance per entry type, |Liberty - found| <= rel x |found| + abs:", "",
             "| entry type | rel | abs (Liberty units) |", "|---|---|---|"]
    lines += [f"| {k} | {r:.0%} | {a:g} |" for k, (r, a) in TOLERANCE.items()]
    lines += ["| timing_sense | equal to the function's (and the simulated output's direction) | |", ""]
    rows: list[unmet.Row] = []
    summary = ["| Liberty | cells | entries | within tolerance | out |", "|---|---|---|---|---|"]
    body = []
    for r in results:
        lib, vs = verdicts(r)
        bad = [v for v in vs if not v.ok]
        summary.append(f"| {lib.path.name} | {len({v.cell for v in vs})} | {len(vs)} | "
                       f"{len(vs) - len(bad)} | {len(bad)} |")
        body += [f"## {lib.path.name}", "", *by_type(vs), "", *table(lib, vs), ""]
        if bad:
            body += ["Out of tolerance (rows of reports/unmet.md):", ""]
            body += [f"- {v.name()}: {v.why}" for v in bad]
            body.append("")
        rows += unmet_rows(lib, vs)
    klib, kvs = verdicts(kit)
    kbad = [v for v in kvs if not v.ok]
    body += [f"## Calibration: the verifier on kit cells ({klib.path.name}, their SPICE netlists)", "",
             "The same code on sky130_fd_sc_hd cells read in place, against the kit's own Liberty. The kit's",
             "netlists carry no parasitics and its Liberty was characterised by another tool with its own",
             "conventions, so this measures the verifier (and how far a second, unrelated bench lands);",
             "it is reported, not gated.", "", *by_type(kvs), "", *table(klib, kvs), "",
             f"{len(kvs) - len(kbad)} of {len(kvs)} kit entries within the tolerances above.", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines + ["## Summary", "", *summary, ""] + body))
    unmet.write_section(unmet_file, SECTION, rows, unmet_file)
