"""Liberty (NLDM) characterisation of the wt333 library from our own ngspice runs.

`python -m witrack.characterise.liberty --out build/gen/lib [--corner NAME ...] [--cell C ...]`

Writes <out>/wt333__<corner>.lib for tt_025C_1v80 (kit section tt, 25 C, 1.80 V) and
ss_100C_1v60 (section ss, 100 C, 1.60 V). Every number comes from ngspice on the
Magic-extracted netlist with parasitic C (build/wt333/pex/); the benches are in
`witrack.characterise.liberty`: `arcsweep` (combinational arcs), `trisweep` (three-state arcs),
`pinsweep` (input-pin energy), `bench` (capacitance, leakage), `seqbench` and `searches` (flops).
Each (cell, corner) is one job whose benches run as ngspice decks in the job's own folder
<work>/<corner>/<cell>/ (no two jobs share a run folder), most of them swept decks that read the
circuit once and run a transient per point (`witrack.characterise.engine.sweep`); the jobs run in a process pool of min(os.cpu_count(),
$WITRACK_JOBS) workers (make's -jN also caps it). Cell logic comes only from `witrack.cells.logic`, pin directions from the
CDL written apart from the layout (`witrack.views.cdl_pins`), cell width from lef/wt333.lef.

Output is deterministic: it has no date line, and every number is printed to 5 significant
digits, so a rerun on the same inputs gives a byte-identical file.
"""
from __future__ import annotations

import argparse
import dataclasses
import hashlib
import json
import re
import resource
import time
from concurrent.futures import Executor
from pathlib import Path

from witrack.committed import gen_path
from witrack import ROOT
from witrack import cells as cells_mod
from witrack.characterise.engine import floors
from witrack.characterise.engine.corners import Corner, corner as corner_of, used_for
from witrack.characterise.engine.pool import executor, jobs_cap, run_jobs
from witrack.characterise.engine.ports import pex_netlist
from witrack.characterise.engine.expr import evaluate, support
from witrack.characterise.engine.settings import LIBERTY as S
from witrack.characterise.liberty import (arcsweep, bench as B, pinsweep, searches, seqbench, trisweep,
                                         windows, writer)
from witrack.views import cdl_pins

LIB = "wt333"
LEF = gen_path(f"lef/{LIB}.lef")


# ---- cell facts -------------------------------------------------------------------------------
def sizes(lef: Path = LEF) -> dict[str, tuple[float, float]]:
    """Cell (width, height) in um from the library LEF's SIZE lines: the Liberty's area."""
    text = lef.read_text()
    out = {m.group(1): (float(m.group(2)), float(m.group(3))) for m in
           re.finditer(rf"MACRO {LIB}__(\S+?)\s.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.S)}
    if not out:
        raise ValueError(f"no MACRO ... SIZE in {lef}")
    return out


def drive(cell: str) -> int:
    """Drive strength from the cell name's _N suffix (the field's convention: buf_2, inv_4;
    1 without a suffix). It scales the load index so every cell's table spans its range."""
    m = re.search(r"_(\d+)$", cell)
    return int(m.group(1)) if m else 1


def pins(cell: str) -> tuple[list[str], list[str], list[str]]:
    """(inputs, outputs, power pins) in CDL order."""
    d = cdl_pins(ROOT / "cells" / f"{cell}.cdl", cell)
    ins = [p for p, v in d.items() if v == "INPUT"]
    outs = [p for p, v in d.items() if v == "OUTPUT"]
    pwr = [p for p in d if p in B.POWER]
    return ins, outs, pwr


def kind(logic: dict, ins: list[str]) -> str:
    """'antenna' (inputs, no function: DIODE), 'physical' (no signal pins), 'flop', 'tie' or
    'comb'."""
    f = logic["function"]
    if not f:
        return "antenna" if ins else "physical"
    if logic["flop"]:
        return "flop"
    if all(e.strip() in ("0", "1") for e in f.values()):
        return "tie"
    return "comb"


def loads_for(cell: str, outs: list[str]) -> dict[str, tuple[float, ...]]:
    return {o: tuple(round(l * drive(cell), 6) for l in S.loads_1x) for o in outs}


# ---- one job: a cell at a corner ----------------------------------------------------------------
def cpu_seconds() -> float:
    """CPU seconds of this process and of the children it has waited for (the ngspice runs)."""
    me, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + kids.ru_utime + kids.ru_stime


def characterise(cell: str, corner_name: str, workroot: Path) -> dict:
    """Every measurement of one cell at one corner, as a JSON-able dict. Its wall and CPU seconds
    (this worker and the ngspice runs it waited for) go with it, for `make bench` only: no figure
    of the Liberty depends on them."""
    t0, cpu0 = time.monotonic(), cpu_seconds()
    work = workroot / corner_name / cell
    corner = corner_of(corner_name)
    logic = cells_mod.logic(cell)
    ins, outs, pwr = pins(cell)
    res: dict = {"cell": cell, "kind": kind(logic, ins), "inputs": ins, "outputs": outs, "power": pwr,
                 "logic": logic}
    if res["kind"] == "physical":
        return res
    if res["kind"] == "antenna":  # a pin capacitance and nothing else, like the kit's diode_2
        d = B.cap_deck(cell, corner, ins, {p: {} for p in ins}, [], {})
        res["caps"] = B.pin_caps(B.run_deck(d, work), d, ins)
        return res
    loads = loads_for(cell, outs)
    res["loads"] = loads
    if logic["flop"]:
        res.update(seqbench.characterise(cell, corner, ins, outs, logic, loads, work))
    else:
        res.update(measure(cell, corner, ins, outs, logic, loads, work))
    res["seconds"] = round(time.monotonic() - t0, 1)
    res["cpu_seconds"] = round(cpu_seconds() - cpu0, 1)
    print(f"[liberty] {cell} {corner_name} done in {res['seconds']} s ({res['cpu_seconds']} s CPU)", flush=True)
    return res


def measure(cell: str, corner: Corner, ins: list[str], outs: list[str], logic: dict,
            loads: dict[str, tuple[float, ...]], work: Path) -> dict:
    """All benches of a combinational (or tie, or tri-state) cell at one corner. The arcs, the
    three-state arcs and the input-pin energies come from swept decks whose windows fit each
    edge (`arcsweep`, `trisweep`, `pinsweep`); the capacitance and leakage benches run with
    windows windows.STRETCH x the corner's, the next stretch when an edge has not settled."""
    res: dict = {}
    comb, arc_list = [], []
    if ins:
        arc_list = B.arcs(logic["function"], ins, logic["three_state"])
        # tri-state enable pins: their arcs are the enable/disable benches, not comb arcs
        en_pins = {p for e in logic["three_state"].values() for p in support(e)}
        comb = [a for a in arc_list if a.pin not in en_pins]
        if any(len(a.conds) > 1 for a in comb):
            comb = B.timed(f"{cell} {corner.name} screening "
                           f"{sum(len(a.conds) for a in comb)} conditions",
                           arcsweep.screen, cell, corner, comb, loads, work)
        sweep, keys = B.timed(f"{cell} {corner.name} arcs ({sum(len(a.conds) for a in comb)} "
                              f"conditions x {len(S.slews)} slews x {len(S.loads_1x)} loads)",
                              arcsweep.comb_sweep, cell, corner, comb, loads, work)
        res["arcs"] = [arc_result(sweep, a, i, keys, loads[a.out], corner.vdd)
                       for i, a in enumerate(comb)]
    for stretch in windows.STRETCH:
        wide = dataclasses.replace(corner, window=corner.window * stretch)
        try:
            fixed = fixed_benches(cell, wide, ins, outs, logic, loads, arc_list, work)
            break
        except B.MissingMeasurement as e:
            missed = e
            print(f"[liberty] {cell} {corner.name}: {e}; window x{stretch} too short", flush=True)
    else:
        raise B.MissingMeasurement(f"{cell} {corner.name}: edges do not settle within "
                                   f"{windows.STRETCH[-1]} x the corner window (last: {missed})")
    if ins:   # the enable and disable arcs follow the combinational ones
        for o, en in logic["three_state"].items():
            (te,) = support(en)
            (data,) = [p for p in ins if p != te]
            inverting = bool(evaluate(logic["function"][o], {data: 0, te: 1}))
            res["arcs"] = res.get("arcs", []) + B.timed(
                f"{cell} {corner.name} three-state {te}->{o}", trisweep.arcs, cell, corner, data, te,
                o, loads[o], inverting, work)
        quiet = B.quiet_states(logic["function"], ins, logic["three_state"])
        res["inpower"] = B.timed(f"{cell} {corner.name} input power", pinsweep.inpower, cell, corner,
                                 quiet, outs, loads, work) if quiet else {}
    res.update(fixed)
    return res


def fixed_benches(cell: str, corner: Corner, ins: list[str], outs: list[str], logic: dict,
                  loads: dict[str, tuple[float, ...]], arc_list: list[B.Arc], work: Path) -> dict:
    """Capacitance and leakage benches (windows corner.window)."""
    res: dict = {}
    decks = []
    if ins:
        state = {p: first_state(arc_list, p, ins) for p in ins}
        # a three-state output's capacitance: measured while it is released
        released = {o: B.released_state(hiz, ins) for o, hiz in logic["three_state"].items()}
        cap_deck = B.cap_deck(cell, corner, ins, state, outs, loads, released)
        decks.append(cap_deck)
    leak_deck, vecs = B.leak_deck(cell, corner, ins)
    decks.append(leak_deck)
    m = {}
    for i, d in enumerate(decks):
        m.update(B.timed(f"{cell} {corner.name} deck {i + 1}/{len(decks)} ({d.title}, "
                         f"{len(d.parts)} instances in {len(d.chunks())} runs)", B.run_deck, d, work))
    if ins:
        res["caps"] = B.pin_caps(m, cap_deck, ins + list(logic["three_state"]))
    res["leakage"] = B.leakages(m, leak_deck, vecs)
    return res


def arc_result(sweep: arcsweep.Sweep, a: B.Arc, i: int, keys: dict, loads: tuple[float, ...],
               vdd: float) -> dict:
    """One combinational arc of a sweep as the job's result holds it: its tables per output
    edge, its conditions, and the window of every entry (`arcsweep.windows_of`)."""
    return {"pin": a.pin, "out": a.out, "sense": a.sense, "type": "combinational",
            "conds": [dict(c.side) for c in a.conds],
            **{e: vars(t) for e, t in arcsweep.comb_tables(sweep, a, i, keys, loads, vdd).items()},
            "windows": arcsweep.windows_of(sweep, a, i, keys)}


def first_state(arc_list: list[B.Arc], pin: str, ins: list[str]) -> dict[str, int]:
    """Side inputs for the capacitance bench of `pin`: its first sensitising condition, or all
    low if the pin has no arc (trim pins)."""
    for a in arc_list:
        if a.pin == pin:
            return dict(a.conds[0].side)
    return {q: 0 for q in ins if q != pin}


# ---- driver -------------------------------------------------------------------------------------
ENGINE = (Path(__file__).parent.parent / "engine", Path(__file__).parent)
"""The code a result depends on: the engine and the Liberty benches (not the writer, which reads
results)."""


def job_key(cell: str, corner_name: str) -> str:
    """Hash of everything a (cell, corner) result depends on: the corner, the extracted netlist,
    the cell script and CDL, and the characterisation code."""
    h = hashlib.sha256(repr(corner_of(corner_name)).encode())
    for f in (pex_netlist(LIB, cell), ROOT / "cells" / f"{cell}.py", ROOT / "cells" / f"{cell}.cdl"):
        h.update(f.read_bytes())
    for folder in ENGINE:
        for f in sorted(folder.glob("*.py")):
            if f.name not in ("writer.py", "__main__.py"):
                h.update(f.name.encode() + f.read_bytes())
    return h.hexdigest()


def conventions(corner: Corner) -> dict:
    """What the benches measured with, for the Liberty header (writer.HEADER, SEQ_NOTE)."""
    return {"capslew": S.slews[S.cap_slew], "rpull": trisweep.R_PULL / 1e3, "hold": B.LEAK_HOLD * 1e6,
            "floor": floors.leak_floor(B.LEAK_OPTIONS, corner.vdd),
            "gmin": f"{floors.option(B.LEAK_OPTIONS, 'gmin'):g}", "ifrac": trisweep.I_FRAC * 100,
            "settle": S.settle * 100, "window": corner.window * 1e9, "res": searches.RESOLUTION * 1e12,
            "push": searches.PUSH}


def _job(args):
    """One (cell, corner); the result is kept beside its decks under a hash of its inputs, so a
    rerun after a failure elsewhere redoes only what changed."""
    cell, corner_name, workroot = args
    cache = workroot / corner_name / cell / "result.json"
    key = job_key(cell, corner_name)
    if cache.exists():
        saved = json.loads(cache.read_text())
        if saved.get("key") == key:
            print(f"[liberty] {cell} {corner_name}: unchanged inputs, result reused", flush=True)
            return saved["result"]
    res = characterise(cell, corner_name, workroot)
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"key": key, "result": res}))
    return res


# slowest first, so the pool finishes evenly
ORDER = ("edff_1", "dffr_1", "tdc_tap", "dff_1", "dly_coarse", "mux2_1", "xor2_1", "einv_1")


def run(cells: list[str], corners: list[str], out: Path, workroot: Path,
        executor: Executor | None = None) -> dict[str, Path]:
    """Characterise `cells` at `corners` (jobs on `executor`, default a local process pool) and
    write <out>/wt333__<corner>.lib and <workroot>/<corner>.json."""
    for c in corners:
        corner_of(c)
    size = sizes()
    missing = [c for c in cells if c not in size]
    if missing:
        raise ValueError(f"cells not in {LEF}: {missing}")
    todo = sorted(((c, k, workroot) for c in cells for k in corners),
                  key=lambda j: (ORDER.index(j[0]) if j[0] in ORDER else len(ORDER), j[0], j[1]))
    t0 = time.monotonic()
    where = f"{jobs_cap()} local workers" if executor is None else type(executor).__name__
    print(f"[liberty] {len(todo)} jobs ({len(cells)} cells x {len(corners)} corners) on {where}",
          flush=True)
    results = run_jobs(_job, todo, executor)
    out.mkdir(parents=True, exist_ok=True)
    paths = {}
    for k in corners:
        rs = [r for j, r in zip(todo, results) if j[1] == k]
        (workroot / f"{k}.json").write_text(json.dumps(rs, indent=0, sort_keys=True))
        p = out / f"{LIB}__{k}.lib"
        c = corner_of(k)
        p.write_text(writer.liberty(rs, c, size, conventions(c)))
        paths[k] = p
    print(f"[liberty] wrote {', '.join(map(str, paths.values()))} in {time.monotonic() - t0:.1f} s",
          flush=True)
    return paths


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="witrack.characterise.liberty", description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=str(gen_path("lib")))
    ap.add_argument("--work", default=str(ROOT / "build" / LIB / "char"))
    ap.add_argument("--corner", action="append", help=f"default: all of {used_for('liberty')}")
    ap.add_argument("--cell", action="append", help="default: every cell")
    ap.add_argument("--scheduler", metavar="ADDRESS",
                    help="run the (cell, corner) jobs on the Dask scheduler at ADDRESS (e.g. "
                         "tcp://host:8786), whose workers share this repository and build folder; "
                         "default: a local process pool")
    a = ap.parse_args(argv)
    with executor(a.scheduler) as ex:
        run(a.cell or cells_mod.names(), a.corner or list(used_for("liberty")), Path(a.out),
            Path(a.work), executor=ex)
    return 0

