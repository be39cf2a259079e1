"""The one ngspice runner of witrack: a deck in, its measurements out (`simulate`), and the
only place that builds an ngspice command line and starts ngspice.

`simulate(text, stem)` writes <stem>.sp in the caller's run folder (every job has its own: no
two runs share a folder), runs it single-threaded, prints one progress line, and returns every
`name = value` the deck printed (`meas`, `print`, `echo`). A deck that already ran to its end
with the same text is not run again: its log is the result (ngspice is deterministic), so a
rerun after a failure elsewhere costs nothing. `simulate_all` runs several decks side by side,
one process each (the proofs' sweeps).

Every run is `ngspice -n -b <deck>` with stdin closed:
- `-n` (--no-spiceinit): ngspice reads neither ~/.spiceinit nor a `.spiceinit` in the run
  folder, so a run depends on the deck alone, not on the user's HOME or on a file someone left
  beside the decks (without -n, ngspice 45 reads the run folder's `.spiceinit`, or HOME's if
  the folder has none);
- `-b`: batch mode, the `.control` block runs and ngspice exits;
- stdin is /dev/null: a deck that stops at a prompt ends instead of waiting on a terminal.

Every deck must hold `.options num_threads=1` (`THREADS`; `models.spice_setup` writes it at
the top of every bench): our ngspice processes already run side by side, one per core, and
ngspice's OpenMP hand-offs on a loaded core made a 0.4 s deck take 11-14 s (models.spice_setup
says more). `run` refuses a deck without it (`deck_problems`), so no deck kind can lose it
unnoticed; tests/test_ngspice_runs.py reads the decks the build wrote with the same
check and scans witrack/ for any other start of ngspice.

Every bench and proof runs its decks through `simulate` or `simulate_all`; `run` is the one
process start under them (tests/test_ngspice_runs.py also calls it, to show what a run reads).
`run` holds one of make's job slots (`witrack.jobslots.slot`) from the start of its ngspice to
its exit, so under `make -jN` at most N ngspice processes run at once across every recipe and
every pool worker or thread (issue 36); outside make it holds nothing.
A caller that needs more of a run than its `name = value` lines (waveforms a deck writes with
`wrdata`, say) reads the files the run left in its folder.
"""
from __future__ import annotations

import re
import resource
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import IO, Sequence

from witrack import jobslots
from witrack.signoff.tools import ToolError

NAME = "ngspice"
FLAGS = ("-n", "-b")
"""-n: read no .spiceinit (neither HOME's nor the run folder's); -b: batch mode."""
THREADS = ".options num_threads=1"
"""The option line every deck holds (see the module docstring for why)."""

_THREADS_RE = re.compile(r"\bnum_threads\s*=\s*(\S+)", re.I)
_OPTION_LINE_RE = re.compile(r"^\s*\.options?\b(.*)$", re.I | re.M)

Stream = IO[str] | int | None
"""What subprocess accepts for stdout / stderr: an open file, subprocess.PIPE / STDOUT, None."""


def executable() -> str:
    """The ngspice on PATH; a ToolError naming it if there is none (never a bare name that
    would fail later with a less clear message)."""
    exe = shutil.which(NAME)
    if exe is None:
        raise ToolError(f"{NAME} not on PATH: every characterisation bench runs it")
    return exe


def command(deck: Path) -> list[str]:
    """`ngspice -n -b <deck>`: the only command line witrack runs ngspice with."""
    return [executable(), *FLAGS, str(deck)]


def command_problems(argv: Sequence[str]) -> list[str]:
    """What is wrong with an ngspice command line (empty if nothing): it must start ngspice,
    read no .spiceinit (-n or --no-spiceinit) and run in batch mode (-b or --batch)."""
    if not argv or Path(argv[0]).name != NAME:
        return [f"{list(argv)!r} does not start {NAME}"]
    bad = []
    if not {"-n", "--no-spiceinit"} & set(argv[1:]):
        bad.append(f"{list(argv)!r} lacks -n: ngspice would read ~/.spiceinit or ./.spiceinit")
    if not {"-b", "--batch"} & set(argv[1:]):
        bad.append(f"{list(argv)!r} lacks -b: ngspice would not run in batch mode")
    return bad


def deck_problems(text: str) -> list[str]:
    """What is wrong with a deck's threading (empty if nothing): at least one `.option(s)` line
    sets num_threads=1, and no line anywhere in the deck (a later `.options`, an `option`
    command in `.control`) sets it to anything else."""
    set_to_one = any(v == "1" for opts in _OPTION_LINE_RE.findall(text)
                     for v in _THREADS_RE.findall(opts))
    bad = [] if set_to_one else [f"no `{THREADS}` line"]
    bad += [f"num_threads={v} (must be 1)" for v in _THREADS_RE.findall(text) if v != "1"]
    return bad


def _checked(deck: Path) -> list[str]:
    """The command for `deck`, after the deck passed `deck_problems`."""
    bad = deck_problems(deck.read_text())
    if bad:
        raise ValueError(f"{deck}: " + "; ".join(bad))
    return command(deck)


def run(deck: Path, cwd: Path, stdout: Stream = None, stderr: Stream = None,
        text: bool = False) -> subprocess.CompletedProcess:
    """Run ngspice on `deck` in `cwd` to its end, stdin closed; the caller reads returncode.
    The process runs inside one job slot of make's (jobslots.slot): it waits for a free slot,
    and the slot is given back when ngspice exits, or when starting it fails."""
    argv = _checked(deck)
    with jobslots.slot():
        return subprocess.run(argv, cwd=cwd, stdin=subprocess.DEVNULL, stdout=stdout,
                              stderr=stderr, text=text)


# a whole number only: a model warning on stderr once cut a value line in two
MEAS_RE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?=\s|$)", re.M)


def measurements(log: str) -> dict[str, float]:
    """Every `name = value` line of an ngspice log (names in lower case, as ngspice prints
    them; a later line of a name wins)."""
    return {k: float(v) for k, v in MEAS_RE.findall(log)}


def _child_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def files(stem: Path) -> tuple[Path, Path, Path]:
    """(deck, log, stderr) of a run: <stem>.sp, <stem>.log, <stem>.err, absolute (ngspice runs
    in the deck's folder and is given the deck's path). The name is extended, not re-suffixed,
    so a stem with a dot in it (cell.corner) keeps all of it. A caller names the log in its
    own messages, or reads it for more than the measurements, from here."""
    stem = stem.absolute()
    sp, log, err = (stem.with_name(f"{stem.name}{x}") for x in (".sp", ".log", ".err"))
    return sp, log, err


def simulate(text: str, stem: Path, label: str | None = None) -> dict[str, float]:
    """Run the deck `text` as <stem>.sp (log <stem>.log, stderr <stem>.err: `files`) and return
    its measurements. The progress line names `label` (default: the deck's file name), the wall
    (a wait for a job slot included) and CPU seconds, or that the same deck's finished log was
    reused. Raises ToolError naming the log if ngspice fails."""
    sp, log, err = files(stem)
    sp.parent.mkdir(parents=True, exist_ok=True)
    name = label or sp.name
    if (sp.exists() and sp.read_text() == text and log.exists()
            and log.read_text().rstrip().endswith(" done")):
        print(f"[ngspice] {name}: reused {log.name}", flush=True)
        return measurements(log.read_text())
    sp.write_text(text)
    t0, c0 = time.monotonic(), _child_cpu()
    with open(log, "w") as fh, open(err, "w") as fe:
        rc = run(sp, sp.parent, stdout=fh, stderr=fe).returncode
    if rc != 0:
        raise ToolError(f"ngspice failed (rc={rc}) on {sp}: see {log} and {err}")
    print(f"[ngspice] {name}: {time.monotonic() - t0:.1f} s ({_child_cpu() - c0:.1f} s CPU)",
          flush=True)
    return measurements(log.read_text())


def simulate_all(decks: Sequence[tuple[str, Path, str | None]], jobs: int) -> list[dict[str, float]]:
    """`simulate` for each (text, stem, label), at most `jobs` ngspice processes at once (threads
    only wait on them), and under make no more than the job slots they get (`run`); results in
    the order given."""
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return list(pool.map(lambda d: simulate(*d), decks))
