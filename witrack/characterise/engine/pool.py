"""The job pool of the characterisation: independent jobs (a cell at a corner) on any
concurrent.futures executor.

By default a local process pool of `jobs_cap()` workers. A library whose corners outgrow one
machine passes another executor: any object with concurrent.futures' `submit` and `map`, such
as Dask distributed's, which `executor(address)` opens on a running scheduler. Its workers must
see the same repository and build folder (a shared file system) and run the same witrack. A
job's result depends only on its arguments and the files they name, so the tables do not
depend on where it ran.
"""
from __future__ import annotations

import os
import re
from collections.abc import Callable, Iterable, Iterator
from contextlib import contextmanager
from concurrent.futures import Executor, ProcessPoolExecutor
from typing import TypeVar

from witrack import WitrackError

T = TypeVar("T")
R = TypeVar("R")


def jobs_cap() -> int:
    """Local workers: os.cpu_count(), capped by make's -jN (read from MAKEFLAGS) and by
    $WITRACK_JOBS when either is given."""
    caps = [os.cpu_count() or 1]
    env = os.environ.get("WITRACK_JOBS")
    if env is not None:
        if not env.isdigit() or int(env) < 1:
            raise WitrackError(f"WITRACK_JOBS must be a positive integer, got {env!r}")
        caps.append(int(env))
    m = re.search(r"(?:^|\s)-j\s*(\d+)", os.environ.get("MAKEFLAGS", ""))
    if m:
        caps.append(int(m.group(1)))
    return max(1, min(caps))


def run_jobs(fn: Callable[[T], R], jobs: Iterable[T], executor: Executor | None = None) -> list[R]:
    """fn over jobs, results in the order of `jobs`; on `executor` if given (the caller owns
    and shuts it down), else on a local process pool of jobs_cap() workers."""
    jobs = list(jobs)
    if executor is not None:
        return list(executor.map(fn, jobs))
    with ProcessPoolExecutor(jobs_cap()) as pool:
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
