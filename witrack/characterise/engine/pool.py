"""The job pool of the characterisation: independent jobs (a cell at a corner) on any
concurrent.futures executor.

By default a local process pool of `jobs_cap()` workers, forked from this process: each
worker's ngspice runs inside one of make's job slots (witrack.jobslots, taken by
`ngspice.run`), and forked workers share the recipe's own slot with their parent (a worker
started afresh could not), so under `make -jN` this pool's workers and every other recipe's
simulate at most N at once in all, however large each pool is. A library whose corners outgrow one
machine passes another executor: any object with concurrent.futures' `submit` and `map`, such
as Dask distributed's, which `executor(address)` opens on a running scheduler. Its workers must
see the same repository and build folder (a shared file system) and run the same witrack. A
job's result depends only on its arguments and the files they name, so the tables do not
depend on where it ran.
"""
from __future__ import annotations

import multiprocessing
from collections.abc import Callable, Iterable, Iterator
from contextlib import contextmanager
from concurrent.futures import Executor, ProcessPoolExecutor
from typing import TypeVar

from witrack import WitrackError, jobslots

T = TypeVar("T")
R = TypeVar("R")


def jobs_cap() -> int:
    """Local workers: jobslots.cap(), the CPUs this process may use capped by make's -jN and by
    $WITRACK_JOBS (1 under a plain `make`); the proofs size their thread pools with it too."""
    return jobslots.cap()


def run_jobs(fn: Callable[[T], R], jobs: Iterable[T], executor: Executor | None = None) -> list[R]:
    """fn over jobs, results in the order of `jobs`; on `executor` if given (the caller owns
    and shuts it down), else on a local process pool of jobs_cap() workers. The local workers
    are forked, the start method named rather than left to Python's default (not fork on every
    platform and version): they inherit this process's job slots (jobslots), which a worker
    started afresh would not share."""
    jobs = list(jobs)
    if executor is not None:
        return list(executor.map(fn, jobs))
    with ProcessPoolExecutor(jobs_cap(), mp_context=multiprocessing.get_context("fork")) as pool:
        return list(pool.map(fn, jobs))


@contextmanager
def executor(address: str | None) -> Iterator[Executor | None]:
    """The executor for run_jobs: None (the local pool) without an address, else one on the Dask
    scheduler at `address` (e.g. tcp://host:8786), its client closed on leaving.

    Jobs go in with pure=False: a job writes its decks and result.json, so each one submitted
    must run, never be answered from a result Dask kept of the same call. witrack puts no time
    limit on the connection and passes distributed's Client none: the Client gives up when its
    own configured wait runs out (Dask's config key distributed.comm.timeouts.connect, 30 s by
    default), and that failure, like a malformed address or a missing `distributed`, is a
    WitrackError naming the address, not a traceback."""
    if address is None:
        yield None
        return
    try:
        import distributed
    except ImportError as e:
        raise WitrackError(f"the Dask scheduler {address!r} needs Dask distributed, which is not "
                           f"installed ({e}); `make install` installs it") from e
    try:
        client = distributed.Client(address)
    except (OSError, ValueError) as e:
        raise WitrackError(f"no Dask scheduler reached at {address!r}: {e}") from e
    try:
        yield client.get_executor(pure=False)
    finally:
        client.close()
