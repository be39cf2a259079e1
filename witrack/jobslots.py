"""Job slots from GNU make's jobserver: under `make -jN` at most N simulations run at once in
all, across all recipes, whatever pools the recipes start (issue 36: under `make -j6`, about
20 ngspice runs had shared 6 CPUs, each recipe's pool sized to the CPUs alone).

Two things, one place each, for the characteriser (witrack/characterise/) and the independent
verifier (witrack/libcheck/) alike; this module imports nothing of either:

- `slot()`: a context manager that holds one job slot for its duration. Wrap it around the
  start and the end of one simulator process (`with slot(): subprocess.run(...)`), and around
  nothing else: the slot is what make counts as one job.
- `cap()`: the size of a local pool: the CPUs this process may use (os.sched_getaffinity),
  capped by make's -jN and by $WITRACK_JOBS (1 under a plain `make`). The pool may be that
  large; the slots decide how many of its workers simulate at once.

Where slots come from (GNU make's manual, "Job Slots" / "POSIX Jobserver"):

- make starts every recipe holding one slot of its own, the implicit slot, and puts N-1 tokens
  (one byte each) in its jobserver: a named fifo (`--jobserver-auth=fifo:PATH` in MAKEFLAGS,
  GNU make 4.4's default; every recipe sees it) or an inherited pipe (`--jobserver-auth=R,W`,
  or `--jobserver-fds=R,W` before 4.2; make hands those fds only to recipes it treats as
  recursive, and then writes `--jobserver-auth=-2,-2` last; the last value counts).
- The implicit slot belongs to the whole process tree of the recipe, not to each process, so
  it is a local pipe holding one byte, made once in the first process of the tree that imports
  this module (at import, before that process can fork a pool), with O_CLOEXEC: every worker
  forked from it (concurrent.futures' process pool, threads) shares that one pipe, and no
  program it execs sees it. A process of the tree that was not forked from the holder (a
  Python started afresh: `subprocess`, a spawned pool) finds the holder's mark in its
  environment (TREE names the jobserver) and takes make's tokens only, so it can never add a
  slot; a make of its own (another jobserver) is a new tree.
- A slot is taken by waiting (poll) on both pipes and reading one byte without blocking, the
  implicit slot first; a read that finds nothing (a sibling took the byte first) waits again.
  The byte goes back to the pipe it came from when the block is left, on an exception too,
  so no token is lost: make prints "INTERNAL: Exiting with ... jobserver tokens available"
  when one is.

Without a jobserver there is nothing to share, so `slot()` holds nothing (outside make; make
-j without a number; a $(shell) call), except under make (MAKELEVEL set) when make runs one job
at a time (no -j, or -j1): then simulations run one at a time (the implicit slot alone), as
they do when make's pipe fds were not handed down or its fifo cannot be opened (said once on
stderr). A malformed jobserver value is a WitrackError naming it, raised by the first `slot()`.
"""
from __future__ import annotations

import fcntl
import os
import re
import select
import stat
import sys
import threading
from collections.abc import Iterator, Mapping, MutableMapping
from contextlib import AbstractContextManager, contextmanager, nullcontext
from dataclasses import dataclass

from witrack import WitrackError

TREE = "WITRACK_JOBSLOT_TREE"
"""Set in the environment by the process holding a tree's implicit slot: which jobserver it
shares (`identity`), so that a descendant not forked from it takes tokens only."""

_AUTH = ("--jobserver-auth=", "--jobserver-fds=")


@dataclass(frozen=True)
class Flags:
    """What MAKEFLAGS says about jobs (only its options: the variables after ` -- ` are not read)."""
    under_make: bool
    """MAKELEVEL is set: this process was started by a make recipe (or a $(shell) call)."""
    jobs: int | None
    """N of the last -jN; 0 for -j without a number (no limit); None without -j."""
    auth: str | None
    """The last --jobserver-auth= (or --jobserver-fds=) option, whole, as make wrote it."""

    @property
    def one_job(self) -> bool:
        """make runs one job at a time: under make, without a jobserver, with no -j or -j1."""
        return self.under_make and self.auth is None and self.jobs in (None, 1)


def flags(env: Mapping[str, str]) -> Flags:
    """Read make's job options from `env`'s MAKEFLAGS and MAKELEVEL."""
    words = env.get("MAKEFLAGS", "").split()
    if "--" in words:
        words = words[:words.index("--")]
    jobs = auth = None
    for i, w in enumerate(words):
        if m := re.fullmatch(r"-j(\d*)", w):
            if m[1]:
                jobs = int(m[1])
            else:       # `-j 4` as typed on a command line; make itself writes -j4
                nxt = words[i + 1] if i + 1 < len(words) else ""
                jobs = int(nxt) if nxt.isdigit() else 0
        elif w.startswith(_AUTH):
            auth = w
    return Flags("MAKELEVEL" in env, jobs, auth)


def cap(env: Mapping[str, str] | None = None) -> int:
    """The size of a local pool of simulating workers: the CPUs this process may use
    (os.sched_getaffinity, so a taskset or cgroup limit counts), capped by make's -jN and by
    $WITRACK_JOBS when either is given, and 1 when make runs one job at a time (plain `make`).
    A WITRACK_JOBS that is not a positive integer is a WitrackError naming it."""
    env = os.environ if env is None else env
    caps = [len(os.sched_getaffinity(0))]
    given = env.get("WITRACK_JOBS")
    if given is not None:
        if not given.isdigit() or int(given) < 1:
            raise WitrackError(f"WITRACK_JOBS must be a positive integer, got {given!r}")
        caps.append(int(given))
    f = flags(env)
    if f.jobs:
        caps.append(f.jobs)
    elif f.one_job:
        caps.append(1)
    return max(1, min(caps))


@dataclass
class _Pipe:
    """One place slots come from: a pipe or fifo holding one byte per free slot, read without
    blocking through `r`, written back through `w`."""
    r: int
    w: int
    name: str

    def close(self) -> None:
        for fd in {self.r, self.w}:
            os.close(fd)


def _local_pipe() -> _Pipe:
    """The implicit slot of a process tree: a new pipe holding one byte (both ends O_CLOEXEC,
    as os.pipe makes them: forked workers share it, exec'd programs do not get it)."""
    r, w = os.pipe()
    os.set_blocking(r, False)
    os.write(w, b"+")
    return _Pipe(r, w, "this recipe's own slot")


def _malformed(auth: str) -> WitrackError:
    return WitrackError(f"MAKEFLAGS holds a malformed jobserver value {auth!r}: GNU make writes "
                        f"--jobserver-auth=fifo:PATH or --jobserver-auth=R,W (two file descriptors)")


class _NotHanded(Exception):
    """make's jobserver is named but not usable in this process; the message says why."""


def _server(auth: str) -> tuple[_Pipe, str]:
    """make's jobserver named by `auth`, opened O_RDWR|O_NONBLOCK on a file description of our
    own (so make's own flags on the shared one are untouched), and its identity. _NotHanded
    when make did not hand it to this process."""
    value = auth.split("=", 1)[1]
    if value.startswith("fifo:"):
        path = value[len("fifo:"):]
        if not path:
            raise _malformed(auth)
        try:
            fd = os.open(path, os.O_RDWR | os.O_NONBLOCK)
        except OSError as e:
            raise _NotHanded(f"its fifo cannot be opened ({e.strerror})") from e
        if not stat.S_ISFIFO(os.fstat(fd).st_mode):
            os.close(fd)
            raise WitrackError(f"MAKEFLAGS {auth!r}: {path} is not a fifo")
        return _Pipe(fd, fd, f"make's jobserver {path}"), _identity(auth, fd)
    m = re.fullmatch(r"(-?\d+),(-?\d+)", value)
    if not m:
        raise _malformed(auth)
    rfd, wfd = int(m[1]), int(m[2])
    if rfd < 0 or wfd < 0:
        raise _NotHanded("make marked its pipe as not handed down (a recipe not run as recursive)")
    try:
        rs, ws = os.fstat(rfd), os.fstat(wfd)
        rmode = fcntl.fcntl(rfd, fcntl.F_GETFL) & os.O_ACCMODE
        wmode = fcntl.fcntl(wfd, fcntl.F_GETFL) & os.O_ACCMODE
    except OSError as e:
        raise _NotHanded("its pipe's file descriptors are not open in this process") from e
    if not (stat.S_ISFIFO(rs.st_mode) and (rs.st_dev, rs.st_ino) == (ws.st_dev, ws.st_ino)
            and rmode != os.O_WRONLY and wmode != os.O_RDONLY):
        raise _NotHanded("its file descriptors here are not the two ends of one pipe")
    try:        # a description of our own: O_NONBLOCK on make's would change make's reads too
        fd = os.open(f"/proc/self/fd/{rfd}", os.O_RDWR | os.O_NONBLOCK)
    except OSError as e:
        raise _NotHanded(f"its pipe cannot be reopened through /proc ({e.strerror})") from e
    return _Pipe(fd, fd, f"make's jobserver pipe {rfd},{wfd}"), _identity(auth, fd)


def _identity(auth: str, fd: int) -> str:
    """Which jobserver this is: make's option and the pipe's inode (make's fifo path or fd
    numbers alone may recur in another make)."""
    st = os.fstat(fd)
    return f"{auth}@{st.st_dev}:{st.st_ino}"


class Slots:
    """The job slots one process may take: its tree's implicit slot (None in a process of the
    tree that was not forked from the holder) and make's jobserver (None without one)."""

    notice: str | None = None
    """Why this recipe simulates one at a time although make runs several jobs (make's jobserver
    was not handed down); printed once, by the first slot taken, so that recipes which never
    simulate say nothing."""

    def __init__(self, implicit: _Pipe | None, server: _Pipe | None) -> None:
        if implicit is None and server is None:
            raise ValueError("slots need a source")
        self.sources = [p for p in (implicit, server) if p is not None]
        self._held = threading.local()

    @classmethod
    def from_env(cls, env: Mapping[str, str], mark: MutableMapping[str, str] | None = None) -> Slots | None:
        """The slots `env` gives (None: no gating). `mark`, when given (os.environ, for the one
        tree-wide instance), receives TREE for descendants, and is read for an ancestor's."""
        f = flags(env)
        if f.auth is None:
            return cls(_local_pipe(), None) if f.one_job else None
        try:
            server, identity = _server(f.auth)
        except _NotHanded as why:       # as GNU make's manual asks of a client: act as -j1
            own = cls(_local_pipe(), None)
            own.notice = (f"witrack.jobslots: make's jobserver ({f.auth}) is not usable here: "
                          f"{why}; this recipe's simulations run one at a time")
            return own
        if mark is not None and env.get(TREE) == identity:
            return cls(None, server)        # the implicit slot is an ancestor's
        if mark is not None:
            mark[TREE] = identity
        return cls(_local_pipe(), server)

    @contextmanager
    def slot(self) -> Iterator[None]:
        """Hold one slot for the block: the implicit one if free, else a token of make's; the
        byte goes back where it came from on leaving, on an exception too. One thread holds
        one slot at a time (a second inside the first would count one job for two processes
        and, when one slot is all there is, wait for itself forever)."""
        if getattr(self._held, "on", False):
            raise RuntimeError("jobslots.slot() inside another in the same thread: one slot is "
                               "one simulator process")
        if self.notice is not None:
            print(self.notice, file=sys.stderr, flush=True)
            self.notice = None
        source, byte = self._take()
        self._held.on = True
        try:
            yield
        finally:
            self._held.on = False
            os.write(source.w, byte)

    def _take(self) -> tuple[_Pipe, bytes]:
        """Wait until a source holds a byte and read it; a sibling may read it first (EAGAIN):
        then wait again."""
        poller = select.poll()
        for p in self.sources:
            poller.register(p.r, select.POLLIN)
        while True:
            ready = {fd for fd, _ in poller.poll()}
            for p in self.sources:              # the implicit slot first
                if p.r not in ready:
                    continue
                try:
                    byte = os.read(p.r, 1)
                except BlockingIOError:
                    continue
                if not byte:                    # we hold a writer: only a broken pipe gets here
                    raise WitrackError(f"{p.name} was closed")
                return p, byte

    def close(self) -> None:
        for p in self.sources:
            p.close()


def _tree_slots() -> tuple[Slots | None, WitrackError | None]:
    try:
        return Slots.from_env(os.environ, mark=os.environ), None
    except WitrackError as e:   # raised where a slot is asked for: importing (a test run's
        return None, e          # collection, a command that never simulates) does not fail


_TREE_SLOTS, _TREE_ERROR = _tree_slots()
"""This process tree's slots, made at import: a pool's parent imports this module (through the
pool or the runner) before it forks, so its workers inherit these, never make their own."""


def slot() -> AbstractContextManager[None]:
    """Hold one of make's job slots around one simulator process (see the module docstring);
    no gating without a jobserver, except one at a time when make runs one job."""
    if _TREE_ERROR is not None:
        raise _TREE_ERROR
    return nullcontext() if _TREE_SLOTS is None else _TREE_SLOTS.slot()
