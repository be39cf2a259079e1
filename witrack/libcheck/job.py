"""A verification job: some cells of one Liberty file, simulated in rounds of batched decks.

Each check (a class of comb.py, flop.py, static.py, tristate.py) adds its instances and
measurements to the round's deck and reads its figures back; a check that needs another round
(a constraint search narrowing its bracket, an edge that had not settled) adds to the next
deck. One deck per round and deck kind (`tran`: the timing and energy transient; `flop`: the
flops' long lanes of set-up and test slots, in a transient of their own so that they do not
lengthen the others'; `leak`: the long, low-gmin transient of the leakage states) holds every
check of the job; spice.run splits a deck into runs of at most spice.BUDGET devices.
"""
from __future__ import annotations

import os
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Protocol

from witrack.libcheck import model
from witrack.libcheck.bench import Found
from witrack.libcheck.model import Cell, Library, LibcheckError
from witrack.libcheck.spice import Deck, Netlist, run

ROUNDS = 8
"""Rounds a job may take (a search's stages, an unsettled edge's retries); a check still asking
for more after them reports its entries as unmeasured, never passes them."""


class Check(Protocol):
    kind: str   # the deck kind it runs in: "tran", "flop" or "leak"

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


@dataclass(frozen=True)
class Job:
    liberty: Path
    cells: tuple[str, ...]
    netlists: str            # a folder of <cell>.spice files, or one file holding every cell
    folder: Path
    whole: bool = True       # read the whole Liberty (ours) or only these cells (a kit file)

    def netlist(self, cell: str) -> Netlist:
        from witrack.libcheck.spice import netlist
        p = Path(self.netlists)
        return netlist(p / f"{cell}.spice" if p.is_dir() else p, cell)


def execute(job: Job) -> list[dict]:
    """Run a job to its end; its Found records as dicts."""
    lib = model.load(job.liberty, None if job.whole else list(job.cells))
    checks: list[Check] = []
    for i, name in enumerate(job.cells):
        if name not in lib.cells:
            raise LibcheckError(f"{name} not in {job.liberty}")
        cell = lib.cells[name]
        for j, make in enumerate(makers()):
            checks += make(lib, cell, job.netlist(name), f"c{i}m{j}")
    job.folder.mkdir(parents=True, exist_ok=True)
    stem = "_".join(c.split("__")[-1] for c in job.cells)[:60]
    for rnd in range(ROUNDS):
        decks = {}
        active = {}
        for ch in checks:
            d = decks.setdefault(ch.kind, Deck(f"{lib.corner.name} {stem} {ch.kind} round {rnd}",
                                               lib.corner))
            if ch.build(d, rnd):
                active.setdefault(ch.kind, []).append(ch)
        if not active:
            break
        for kind, chs in active.items():
            m = run(decks[kind], job.folder / f"{stem}.{kind}{rnd}")
            for ch in chs:
                ch.absorb(m, rnd)
    from dataclasses import asdict
    return [asdict(f) for ch in checks for f in ch.results()]


def execute_all(jobs: list[Job], workers: int) -> list[dict]:
    """Every job, `workers` at a time (each job one ngspice process at a time)."""
    if workers <= 1 or len(jobs) <= 1:
        return [f for j in jobs for f in execute(j)]
    with ProcessPoolExecutor(workers) as pool:
        return [f for fs in pool.map(execute, jobs) for f in fs]


def workers() -> int:
    """Worker count: the CPUs this process may use, capped by make's -jN (MAKEFLAGS) and by
    $WITRACK_JOBS, as every simulating step of the build is."""
    caps = [len(os.sched_getaffinity(0))]
    env = os.environ.get("WITRACK_JOBS")
    if env is not None:
        if not env.isdigit() or int(env) < 1:
            raise LibcheckError(f"WITRACK_JOBS must be a positive integer, got {env!r}")
        caps.append(int(env))
    if m := re.search(r"(?:^|\s)-j\s*(\d+)", os.environ.get("MAKEFLAGS", "")):
        caps.append(int(m.group(1)))
    return max(1, min(caps))


GROUP = 4
"""Cells without a flop share a job (and so the decks' model loading) in groups of this many."""


def partition(liberty: Path, names: list[str], whole: bool = True) -> list[tuple[str, ...]]:
    """Jobs of cells: each flop (many instances, several search rounds) alone, the others in
    groups of GROUP, in the file's order."""
    lib = model.load(liberty, None if whole else names)
    flops = [(n,) for n in names if lib.cells[n].flop]
    rest = [n for n in names if not lib.cells[n].flop]
    return flops + [tuple(rest[i:i + GROUP]) for i in range(0, len(rest), GROUP)]
