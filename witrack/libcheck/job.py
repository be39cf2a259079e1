"""A verification job: one part of one cell of one Liberty file (a combinational arc, a flop's
clocked and async arcs, the constraints of one of its pins, the leakage states, the pin
capacitances and input energies, the three-state arcs), simulated in rounds.

Each check (a class of comb.py, flop.py, static.py, tristate.py) adds its experiments to the
round's deck and reads its figures back; a check that needs another round (a constraint search
narrowing its bracket, an edge that had not settled) adds to the next deck. A deck per round and
deck kind (`tran`: the timing and energy transients; `flop`: the flops' lanes; `leak`: the long,
low-gmin transients of the leakage states) runs in the job's sessions (spice.Sessions): every
circuit is read once per job and each experiment is a rerun of it.

Jobs are parts rather than cells so that no cell is a serial tail: the largest cell, a flop, is
several jobs (its arcs, the constraints of each of its pins). The pool's workers are capped as
every simulating step of the build is (witrack.jobslots: the CPUs this process may use, make's
-jN, $WITRACK_JOBS), and each ngspice process simulates only while it holds a make job slot.
"""
from __future__ import annotations

import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from functools import lru_cache
from pathlib import Path
from typing import Callable, Protocol

from witrack import jobslots
from witrack.libcheck import model
from witrack.libcheck.bench import Found
from witrack.libcheck.model import Cell, Library, LibcheckError
from witrack.libcheck.spice import Deck, Netlist, Sessions, netlist

ROUNDS = 8
"""Rounds a job may take (a search's stages, an unsettled edge's retries); a check still asking
for more after them reports its entries as unmeasured, never passes them."""


class Check(Protocol):
    kind: str   # the deck kind it runs in: "tran", "flop" or "leak"
    cost: int   # rough relative cost, to start the largest jobs first

    def build(self, deck: Deck, rnd: int) -> bool:
        """Add this round's instances and measurements; False when the check needs no more."""

    def absorb(self, m: dict[str, float], rnd: int) -> None:
        """Read this round's measurements."""

    def results(self) -> list[Found]:
        """The figures found, one Found per entry point."""


Maker = Callable[[Library, Cell, Netlist, str], list[Check]]
"""Makes a module's checks of one cell: (library, cell, netlist, tag prefix)."""


def makers() -> list[Maker]:
    from witrack.libcheck import comb, flop, static, tristate
    return [comb.checks, flop.checks, static.checks, tristate.checks]


@lru_cache(maxsize=4)
def library(liberty: Path, cells: tuple[str, ...] | None) -> Library:
    """A Liberty file read once per process (the pool's workers inherit the parent's copy)."""
    return model.load(liberty, None if cells is None else list(cells))


@dataclass(frozen=True)
class Job:
    liberty: Path
    cell: str
    part: int                # index into the cell's checks (`cell_checks`)
    netlists: str            # a folder of <cell>.spice files, or one file holding every cell
    folder: Path
    only: tuple[str, ...] | None = None   # read only these cells of the file (a kit file)

    def netlist(self) -> Netlist:
        return cell_netlist(self.netlists, self.cell)


def cell_netlist(netlists: str, cell: str) -> Netlist:
    """A cell's subcircuit: <netlists>/<cell>.spice, or in the one file `netlists` names."""
    p = Path(netlists)
    return netlist(p / f"{cell}.spice" if p.is_dir() else p, cell)


def cell_checks(lib: Library, name: str, net: Netlist) -> list[Check]:
    """Every check of one cell, in a fixed order (a job names its part by index)."""
    if name not in lib.cells:
        raise LibcheckError(f"{name} not in {lib.path}")
    return [ch for j, make in enumerate(makers()) for ch in make(lib, lib.cells[name], net, f"m{j}")]


def execute(job: Job) -> list[dict]:
    """Run a job to its end; its Found records as dicts."""
    lib = library(job.liberty, job.only)
    check = cell_checks(lib, job.cell, job.netlist())[job.part]
    job.folder.mkdir(parents=True, exist_ok=True)
    stem = job.cell.split("__")[-1]
    with Sessions(job.folder, stem) as sessions:
        for rnd in range(ROUNDS):
            deck = Deck(f"{lib.corner.name} {stem} part {job.part} {check.kind} round {rnd}", lib.corner)
            if not check.build(deck, rnd):
                break
            check.absorb(sessions.run(deck), rnd)
    return [asdict(f) for f in check.results()]


def execute_all(jobs: list[Job]) -> list[dict]:
    """Every job on a pool of jobslots.cap() workers, results in the order of `jobs`."""
    workers = jobslots.cap()
    if workers <= 1 or len(jobs) <= 1:
        return [f for j in jobs for f in execute(j)]
    # forked, so that the workers share the recipe's own make job slot (witrack.jobslots)
    with ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("fork")) as pool:
        return [f for fs in pool.map(execute, jobs) for f in fs]


def plan(liberty: Path, names: list[str], netlists: str, work: Path,
         only: tuple[str, ...] | None = None) -> list[Job]:
    """A job per part of every cell, the costliest first (then in the file's order); each job
    its own run folder work/<cell>/p<part>."""
    lib = library(liberty, only)
    jobs = []
    for n in names:
        for k, ch in enumerate(cell_checks(lib, n, cell_netlist(netlists, n))):
            jobs.append((ch.cost, Job(liberty, n, k, netlists, work / n.split("__")[-1] / f"p{k}", only)))
    return [j for _, j in sorted(jobs, key=lambda cj: -cj[0])]
