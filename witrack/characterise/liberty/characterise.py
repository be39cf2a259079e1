"""Liberty (NLDM) characterisation of the wt333 library from our own ngspice runs.

`python -m witrack.characterise.liberty --out build/gen/lib [--corner NAME ...] [--cell C ...]`

Writes <out>/wt333__<corner>.lib for tt_025C_1v80 (kit section tt, 25 C, 1.80 V) and
ss_100C_1v60 (section ss, 100 C, 1.60 V). Every number comes from ngspice on the
Magic-extracted netlist with parasitic C (build/wt333/pex/); the benches are in
`witrack.characterise.liberty`: `arcsweep` (combinational arcs), `trisweep` (three-state arcs),
`pinsweep` (input-pin energy), `bench` (capacitance, leakage), `seqbench` and `searches` (flops).
A (cell, corner) is several jobs (`parts`): a combinational cell's arcs of each output, its
capacitance and leakage, each three-state output's enable and disable, its input-pin energies; a
flop's timing sweep, combinational arcs, capacitance, leakage with input-pin energies, and the
constraint searches of each constrained pin. Each job's benches run as ngspice decks in its own
folder <work>/<corner>/<cell>/<part>/ (no two jobs share a run folder), most of them swept decks
that read the circuit once and run a transient per point (`witrack.characterise.engine.sweep`);
the jobs run largest first in the job pool (`witrack.characterise.engine.pool`), and the
results of a cell's jobs merge into the cell's (`merge`), the same whichever jobs ran where.
Cell logic comes only from `witrack.cells.logic`, pin directions from the CDL written apart
from the layout (`witrack.views.cdl_pins`), cell width from lef/wt333.lef.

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
from typing import NamedTuple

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


# ---- the jobs of a cell at a corner --------------------------------------------------------------
def facts(cell: str) -> dict:
    """What a cell's result starts with, and every job of it reads: its kind, pins (CDL order),
    power pins, logic and, for a cell with outputs to time, the loads of every output's
    tables."""
    logic = cells_mod.logic(cell)
    ins, outs, pwr = pins(cell)
    res: dict = {"cell": cell, "kind": kind(logic, ins), "inputs": ins, "outputs": outs, "power": pwr,
                 "logic": logic}
    if res["kind"] not in ("physical", "antenna"):
        res["loads"] = loads_for(cell, outs)
    return res


def comb_arcs(logic: dict, ins: list[str]) -> list[B.Arc]:
    """The combinational arcs of a cell with inputs: every arc of its function but those of a
    three-state enable pin (its arcs are the enable / disable benches)."""
    en_pins = {p for e in logic["three_state"].values() for p in support(e)}
    return [a for a in B.arcs(logic["function"], ins, logic["three_state"]) if a.pin not in en_pins]


def parts(cell: str, corner: Corner) -> list[tuple[str, int]]:
    """The jobs of a cell at a corner (`characterise`) in the order their results merge
    (`merge`), each with about the transients it runs (what `run` orders the jobs by). A
    physical cell has none; the antenna cell its capacitance; a flop those of
    `seqbench.parts`; a combinational (tie, three-state) cell the arcs of each output that has
    combinational arcs (`arcsweep`'s decks are one per output; once screened, an arc keeps one
    sensitising condition per sense), the capacitance and leakage benches, the enable and
    disable arcs of each three-state output, and the input-pin energies where a pin has a quiet
    state."""
    f = facts(cell)
    ins, outs, logic = f["inputs"], f["outputs"], f["logic"]
    points = len(S.slews) * len(S.loads_1x)
    if f["kind"] == "physical":
        return []
    if f["kind"] == "antenna":
        return [("cap", len(ins))]
    if f["kind"] == "flop":
        return seqbench.parts(corner, ins, outs, logic)
    comb = comb_arcs(logic, ins)
    quiet = B.quiet_states(logic["function"], ins, logic["three_state"])
    return ([(f"arcs_{o}", 2 * points * sum(len({c.positive for c in a.conds}) for a in comb
                                             if a.out == o))
             for o in dict.fromkeys(a.out for a in comb)]
            + [("fixed", len(ins) + len(logic["three_state"]) + 2 ** len(ins))]
            + [(f"tristate_{o}", 2 * points + 2 * len(S.slews)) for o in logic["three_state"]]
            + ([("inpower", 2 * len(S.slews) * sum(len(v) for v in quiet.values()))] if quiet else []))


class Job(NamedTuple):
    """A job: one of a cell's `parts` at a corner."""
    cell: str
    corner: str
    part: str
    workroot: Path

    @property
    def folder(self) -> Path:
        """<workroot>/<corner>/<cell>/<part>/: the job's decks, logs and result.json (no two jobs
        share a folder)."""
        return self.workroot / self.corner / self.cell / self.part


def cpu_seconds() -> float:
    """CPU seconds of this process and of the children it has waited for (the ngspice runs)."""
    me, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + kids.ru_utime + kids.ru_stime


def characterise(job: Job) -> dict:
    """The measurements of a job, as a JSON-able dict, from decks run in its folder. Its wall
    and CPU seconds (this worker and the ngspice runs it waited for) go with it, for `make
    bench` only: no figure of the Liberty depends on them."""
    t0, cpu0 = time.monotonic(), cpu_seconds()
    cell, part, work = job.cell, job.part, job.folder
    corner = corner_of(job.corner)
    f = facts(cell)
    ins, outs, logic = f["inputs"], f["outputs"], f["logic"]
    if f["kind"] == "antenna":  # a pin capacitance and nothing else, like the kit's diode_2
        d = B.cap_deck(cell, corner, ins, {p: {} for p in ins}, [], {})
        res = {"caps": B.pin_caps(B.run_deck(d, work), d, ins)}
    elif f["kind"] == "flop":
        res = seqbench.part(part, cell, corner, ins, outs, logic, f["loads"], work)
    else:
        res = measure(part, cell, corner, ins, outs, logic, f["loads"], work)
    res["seconds"] = round(time.monotonic() - t0, 1)
    res["cpu_seconds"] = round(cpu_seconds() - cpu0, 1)
    print(f"[liberty] {cell} {job.corner} {part} done in {res['seconds']} s ({res['cpu_seconds']} s CPU)",
          flush=True)
    return res


def measure(part: str, cell: str, corner: Corner, ins: list[str], outs: list[str], logic: dict,
            loads: dict[str, tuple[float, ...]], work: Path) -> dict:
    """Job `part` of a combinational (or tie, or tri-state) cell at one corner (`parts`). The
    arcs, the three-state arcs and the input-pin energies come from swept decks whose windows
    fit each edge (`arcsweep`, `trisweep`, `pinsweep`); the capacitance and leakage benches run
    with windows windows.STRETCH x the corner's, the next stretch when an edge has not
    settled."""
    bench, _, out = part.partition("_")
    if bench == "arcs":
        mine = [a for a in comb_arcs(logic, ins) if a.out == out]
        if any(len(a.conds) > 1 for a in mine):
            mine = B.timed(f"{cell} {corner.name} {out} screening "
                           f"{sum(len(a.conds) for a in mine)} conditions",
                           arcsweep.screen, cell, corner, mine, loads, work)
        sweep, keys = B.timed(f"{cell} {corner.name} {out} arcs ({sum(len(a.conds) for a in mine)} "
                              f"conditions x {len(S.slews)} slews x {len(S.loads_1x)} loads)",
                              arcsweep.comb_sweep, cell, corner, mine, loads, work)
        return {"arcs": [arcsweep.arc_result(sweep, a, i, keys, loads[out], corner.vdd)
                         for i, a in enumerate(mine)]}
    if bench == "tristate":
        (te,) = support(logic["three_state"][out])
        (data,) = [p for p in ins if p != te]
        inverting = bool(evaluate(logic["function"][out], {data: 0, te: 1}))
        return {"arcs": B.timed(f"{cell} {corner.name} three-state {te}->{out}", trisweep.arcs, cell,
                                corner, data, te, out, loads[out], inverting, work)}
    if part == "inpower":
        quiet = B.quiet_states(logic["function"], ins, logic["three_state"])
        return {"inpower": B.timed(f"{cell} {corner.name} input power", pinsweep.inpower, cell,
                                   corner, quiet, outs, loads, work)}
    if part != "fixed":
        raise ValueError(f"{cell}: no job {part!r} of a combinational cell")
    arc_list = B.arcs(logic["function"], ins, logic["three_state"])
    for stretch in windows.STRETCH:
        wide = dataclasses.replace(corner, window=corner.window * stretch)
        try:
            return fixed_benches(cell, wide, ins, outs, logic, loads, arc_list, work)
        except B.MissingMeasurement as e:
            missed = e
            print(f"[liberty] {cell} {corner.name}: {e}; window x{stretch} too short", flush=True)
    raise B.MissingMeasurement(f"{cell} {corner.name}: edges do not settle within "
                               f"{windows.STRETCH[-1]} x the corner window (last: {missed})")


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


def job_key(job: Job) -> str:
    """Hash of everything a job's result depends on: the corner, the extracted netlist, the cell
    script and CDL, the characterisation code, and which job of the cell it is."""
    h = hashlib.sha256(repr(corner_of(job.corner)).encode() + job.part.encode())
    for f in (pex_netlist(LIB, job.cell), ROOT / "cells" / f"{job.cell}.py",
              ROOT / "cells" / f"{job.cell}.cdl"):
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


def _job(job: Job) -> dict:
    """One job; its result is kept in its folder under a hash of its inputs, so a rerun after a
    failure elsewhere, or after a change to one cell, redoes only what changed."""
    cache = job.folder / "result.json"
    key = job_key(job)
    if cache.exists():
        saved = json.loads(cache.read_text())
        if saved.get("key") == key:
            print(f"[liberty] {job.cell} {job.corner} {job.part}: unchanged inputs, result reused",
                  flush=True)
            return saved["result"]
    res = characterise(job)
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"key": key, "result": res}))
    return res


def devices(cell: str) -> int:
    """The devices (X lines) of a cell's extracted netlist: what one of its transients costs,
    about (INV_1 2, FA_1 28, EDFF_1 34)."""
    return sum(1 for line in pex_netlist(LIB, cell).read_text().splitlines()
               if line.startswith(("X", "x")))


TIMES = ("seconds", "cpu_seconds")
"""A job's wall and CPU seconds in its result (`characterise`)."""


def merge(f: dict, results: list[dict]) -> dict:
    """A cell's result at a corner: its `facts`, then the results of its jobs in `parts` order,
    the arcs and constraints of each appended to those before (so they keep the order of the
    cell's benches), every other entry as the one job that measured it gave it, and the jobs'
    wall and CPU seconds summed (none for a cell without jobs). A combinational cell's arcs and
    input-pin energies are there even when it has none."""
    res = dict(f)
    for r in results:
        for k, v in r.items():
            if k in ("arcs", "constraints"):
                res[k] = res.get(k, []) + v
            elif k in res:
                raise ValueError(f"{f['cell']}: two jobs gave {k!r}")
            elif k not in TIMES:
                res[k] = v
    if results:
        res |= {k: round(sum(r[k] for r in results), 1) for k in TIMES}
    if f["kind"] == "comb":
        res.setdefault("arcs", [])
        res.setdefault("inpower", {})
    return res


def run(cells: list[str], corners: list[str], out: Path, workroot: Path,
        executor: Executor | None = None) -> dict[str, Path]:
    """Characterise `cells` at `corners` (jobs on `executor`, default a local process pool),
    largest first (its transients x the cell's devices: `parts`, `devices`), so that no large
    job is left to run alone at the end; merge each cell's jobs at each corner into
    <workroot>/<corner>/<cell>/result.json (beside its jobs' folders: {"parts": names,
    "result": merged}, what `make reference` and `make bench` read) and write
    <out>/wt333__<corner>.lib and <workroot>/<corner>.json."""
    for c in corners:
        corner_of(c)
    size = sizes()
    missing = [c for c in cells if c not in size]
    if missing:
        raise ValueError(f"cells not in {LEF}: {missing}")
    plan = {(c, k): parts(c, corner_of(k)) for c in cells for k in corners}
    size_of = {c: devices(c) for c in cells}
    weight = {Job(c, k, p, workroot): n * size_of[c] for (c, k), ps in plan.items() for p, n in ps}
    todo = sorted(weight, key=lambda j: (-weight[j], j.cell, j.corner, j.part))
    t0 = time.monotonic()
    where = f"{jobs_cap()} local workers" if executor is None else type(executor).__name__
    print(f"[liberty] {len(todo)} jobs ({len(cells)} cells x {len(corners)} corners) on {where}",
          flush=True)
    got = dict(zip(todo, run_jobs(_job, todo, executor)))
    out.mkdir(parents=True, exist_ok=True)
    paths = {}
    for k in corners:
        rs = []
        for c in cells:
            r = merge(facts(c), [got[Job(c, k, p, workroot)] for p, _ in plan[c, k]])
            folder = workroot / k / c
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "result.json").write_text(json.dumps({"parts": [p for p, _ in plan[c, k]],
                                                            "result": r}))
            rs.append(r)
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
                    help="run the jobs on the Dask scheduler at ADDRESS (e.g. "
                         "tcp://host:8786), whose workers share this repository and build folder; "
                         "default: a local process pool")
    a = ap.parse_args(argv)
    with executor(a.scheduler) as ex:
        run(a.cell or cells_mod.names(), a.corner or list(used_for("liberty")), Path(a.out),
            Path(a.work), executor=ex)
    return 0

