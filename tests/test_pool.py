"""The characterisation's job pool (witrack.characterise.engine.pool): the same ordered results
on any executor, the Liberty's tables the same on a Dask cluster as on the local pool (a job's
result depends only on its arguments and files), and a scheduler that cannot be used named in
one line rather than a traceback."""
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import distributed
import pytest

from witrack import ROOT, WitrackError
from witrack.characterise.engine import pool

JOBS = [7, 2, 11, 0, 5, 3, 9, 1]
"""Out of order on purpose: results must come back in the order of the jobs, not of their size."""
WANT = [math.factorial(n) for n in JOBS]
CORNER = "tt_025C_1v80"
BUILT = ROOT / "build" / "wt333" / "char" / f"{CORNER}.json"
"""The local pool's results, as `make liberty` (which `make test` runs first) wrote them."""


def local_cluster(workers: int) -> distributed.LocalCluster:
    """A Dask cluster of worker processes on this machine, one thread each, no dashboard."""
    return distributed.LocalCluster(n_workers=workers, threads_per_worker=1, processes=True,
                                    dashboard_address=None)


def test_the_default_pool_and_a_thread_pool_give_the_same_ordered_results():
    assert pool.run_jobs(math.factorial, JOBS) == WANT
    with ThreadPoolExecutor(3) as ex:
        assert pool.run_jobs(math.factorial, JOBS, ex) == WANT


SET_AFTER_IMPORT = {"value": "as imported"}
"""Changed by a test before it starts the pool: a forked worker sees the change, one started
afresh would import this module anew and see the value it was written with."""


def seen(_: int) -> str:
    return SET_AFTER_IMPORT["value"]


def test_the_local_pool_is_forked_so_its_workers_share_the_parents_job_slots(monkeypatch):
    """The local workers are forked from the caller: they inherit what it holds after import,
    the recipe's own job slot (witrack.jobslots) among it, which a spawned worker would not."""
    monkeypatch.setitem(SET_AFTER_IMPORT, "value", "set by the parent")
    assert pool.run_jobs(seen, range(3)) == ["set by the parent"] * 3


def test_no_address_is_the_local_pool_and_an_address_runs_on_that_scheduler():
    with pool.executor(None) as ex:
        assert ex is None
    with local_cluster(1) as cluster, pool.executor(cluster.scheduler_address) as ex:
        assert pool.run_jobs(math.factorial, JOBS, ex) == WANT


def untimed(result: dict) -> dict:
    """A job's result without its wall and CPU seconds: the figures that depend on where it ran."""
    return {k: v for k, v in result.items() if k not in ("seconds", "cpu_seconds")}


def test_a_dask_cluster_gives_the_tables_of_the_local_pool(tmp_path):
    if not BUILT.exists():
        pytest.fail(f"{BUILT.relative_to(ROOT)} is missing: `make liberty` writes it (`make test` runs "
                    "it before pytest), and this test compares its own run with it")
    built = {r["cell"]: r for r in json.loads(BUILT.read_text())}
    from witrack.characterise.liberty import characterise
    cells = ["inv_1", "nand2_1"]
    with local_cluster(2) as cluster, distributed.Client(cluster) as client:
        characterise.run(cells, [CORNER], tmp_path / "lib", tmp_path / "char", executor=client.get_executor())
    got = {r["cell"]: r for r in json.loads((tmp_path / "char" / f"{CORNER}.json").read_text())}
    assert sorted(got) == cells
    for c in cells:      # each job ran here (not reused from the build), on the cluster's workers
        assert "cpu_seconds" in json.loads((tmp_path / "char" / CORNER / c / "result.json").read_text())["result"]
        assert untimed(got[c]) == untimed(built[c]), c


@pytest.mark.parametrize("address", ["nokit://127.0.0.1:8786", "no address"])
def test_a_malformed_scheduler_address_is_named(address):
    with pytest.raises(WitrackError, match=f"no Dask scheduler reached at {re.escape(repr(address))}"):
        with pool.executor(address):
            pass


def test_a_scheduler_that_refuses_the_connection_is_named():
    """A port bound on this machine but not listening refuses every connection; distributed's
    Client retries until its own configured wait runs out (Dask's default: witrack sets none).
    In a process of its own: a Client started in this one after a LocalCluster closed found
    distributed's event-loop bookkeeping of the earlier one (an AssertionError of its own)."""
    code = (
        "import socket, sys\n"
        "from witrack import WitrackError\n"
        "from witrack.characterise.engine import pool\n"
        "s = socket.socket(); s.bind(('127.0.0.1', 0))\n"
        "address = f'tcp://127.0.0.1:{s.getsockname()[1]}'\n"
        "try:\n"
        "    with pool.executor(address):\n"
        "        sys.exit('no error')\n"
        "except WitrackError as e:\n"
        "    print(address, '|', e)\n")
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT)
    assert out.returncode == 0, out.stderr[-2000:]
    address, message = out.stdout.strip().split(" | ", 1)
    assert message.startswith(f"no Dask scheduler reached at {address!r}"), message


def test_a_scheduler_without_distributed_installed_is_named(monkeypatch):
    monkeypatch.setitem(sys.modules, "distributed", None)       # `import distributed` now fails
    with pytest.raises(WitrackError, match="needs Dask distributed, which is not installed"):
        with pool.executor("tcp://127.0.0.1:8786"):
            pass
