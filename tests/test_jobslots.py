"""Every simulation takes a job slot of make's (witrack.jobslots, issue 36): under `make -jN` at
most N simulations run at once across all recipes and their pools, and no token of make's is
lost.

The runs under make start GNU make on a Makefile written here, whose recipes run the project's
own code path (pool.run_jobs or ngspice.simulate_all over ngspice.simulate, hence ngspice.run)
with a fake `ngspice` first on PATH. The fake appends `+ <pid>` when it starts and `- <pid>`
before it exits to an event file (O_APPEND: each line one write), so the order of the lines is
an order the starts and ends happened in, each inside its slot; the peak of the running count
over that order is at most the true peak of simulations holding slots, and is reached by it.

To make the lower bound certain rather than likely, a fake waits after its start until as many
as the test expects run at once (or every simulation of the run has started, or one fake gave
up), bounded by a count of polls; then it polls a fixed count more, so that a simulation the
slots should not have let in has the chance to show up. A broken gate fails the test (too
many at once, or too few because the fakes gave up), a correct one always passes.
"""
from __future__ import annotations

import os
import re
import stat
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from witrack import WitrackError, jobslots
from witrack.characterise.engine import ngspice, pool

RENDEZVOUS_POLLS = 20000
"""Polls a fake waits for its partners before it gives up (reached only by a broken gate)."""
HOLD_POLLS = 40
"""Polls a fake keeps running after it met its partners, for a slot too many to be seen."""

EVENTS = '''import os, sys, time
events, want = os.environ["FAKE_EVENTS"], int(os.environ["FAKE_WANT"])
me = str(os.getpid())


def note(line):
    fd = os.open(events, os.O_WRONLY | os.O_APPEND | os.O_CREAT)
    os.write(fd, line.encode())
    os.close(fd)


def counts():
    with open(events) as f:
        lines = f.read().split("\\n")
    starts = sum(l.startswith("+ ") for l in lines)
    return starts - sum(l.startswith("- ") for l in lines), starts, any(l.startswith("gave up") for l in lines)
'''
"""A fake's events: `note` appends a line to the event file, `counts` reads (running, started,
any gave up); tests/test_libcheck_sessions.py's pipe-mode fake uses them too."""

FAKE = '''#!{python} -S
"""A fake ngspice: records its start and end, meets its partners, prints one measurement."""
''' + EVENTS + '''total = int(os.environ["FAKE_TOTAL"])


note(f"+ {{me}}\\n")
for _ in range({rendezvous}):
    running, started, gave_up = counts()
    if running >= want or started >= total or gave_up:
        break
    time.sleep(0.001)           # pacing between polls; the bound is their count
else:
    note(f"gave up {{me}}\\n")
for _ in range({hold}):
    if counts()[0] > want:
        break
    time.sleep(0.001)
note(f"- {{me}}\\n")
print("v = 1")
'''

RUNNER = '''"""Simulations through the project's code path: `pool` runs run_jobs (a forked process pool of
jobs_cap() workers), `threads` runs ngspice.simulate_all with 4 threads."""
import sys
from pathlib import Path

from witrack.characterise.engine import ngspice, pool

DECK = "\\n".join(["* fake", ngspice.THREADS, "V1 a 0 1", "R1 a 0 1k", ".end", ""])
tag, how, jobs = sys.argv[1], sys.argv[2], int(sys.argv[3])
out = Path(sys.argv[4])


def job(i: int) -> dict:
    return ngspice.simulate(DECK, out / f"{{tag}}{{i}}" / "deck", f"{{tag}}{{i}}")


if __name__ == "__main__":
    if how == "pool":
        got = pool.run_jobs(job, range(jobs))
    else:
        got = ngspice.simulate_all([(DECK, out / f"{{tag}}{{i}}" / "deck", f"{{tag}}{{i}}")
                                    for i in range(jobs)], 4)
    assert got == [{{"v": 1.0}}] * jobs, got
'''

COUNTER = '''"""Run after every other recipe: the tokens in make's fifo, read without blocking and put
back, written to the file named by argv[1]."""
import os, re, sys
path = re.search(r"--jobserver-auth=fifo:(\\S+)", os.environ["MAKEFLAGS"]).group(1)
fd = os.open(path, os.O_RDWR | os.O_NONBLOCK)
got = b""
while True:
    try:
        b = os.read(fd, 1)
    except BlockingIOError:
        break
    got += b
os.write(fd, got)
open(sys.argv[1], "w").write(str(len(got)))
'''


def clean_env(**extra: str) -> dict[str, str]:
    """This environment without any make's job options (a run here may be under `make -jN test`),
    without WITRACK_JOBS, plus `extra`."""
    drop = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "WITRACK_JOBS")
    return {**{k: v for k, v in os.environ.items() if k not in drop}, **extra}


def rig(tmp: Path, want: int, total: int) -> dict[str, str]:
    """The fake ngspice and the runner in `tmp`; the environment that puts the fake first on PATH."""
    bin_ = tmp / "bin"
    bin_.mkdir()
    fake = bin_ / ngspice.NAME
    fake.write_text(FAKE.format(python=sys.executable, rendezvous=RENDEZVOUS_POLLS, hold=HOLD_POLLS))
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    (tmp / "runner.py").write_text(RUNNER.format())
    (tmp / "counter.py").write_text(COUNTER)
    (tmp / "events").write_text("")
    return clean_env(PATH=f"{bin_}{os.pathsep}{os.environ['PATH']}", FAKE_EVENTS=str(tmp / "events"),
                     FAKE_WANT=str(want), FAKE_TOTAL=str(total))


def peak(tmp: Path, total: int) -> int:
    """The most simulations running at once over the event file's order; every one started and
    ended, and none gave up waiting for its partners."""
    lines = (tmp / "events").read_text().splitlines()
    assert not [l for l in lines if l.startswith("gave up")], lines
    assert sum(l.startswith("+ ") for l in lines) == sum(l.startswith("- ") for l in lines) == total, lines
    running = top = 0
    for l in lines:
        running += 1 if l.startswith("+ ") else -1
        top = max(top, running)
    return top


def under_make(tmp: Path, jobs: int, recipes: dict[str, str], env: dict[str, str]) -> tuple[int, str]:
    """`make -j<jobs>` on a Makefile whose targets `recipes` (name: runner arguments) run side by
    side, then one that counts make's free tokens; (that count, make's stderr)."""
    py = sys.executable
    rules = [f"all: count", f"count: {' '.join(recipes)}", f"\t{py} {tmp / 'counter.py'} {tmp / 'tokens'}"]
    for name, args in recipes.items():
        rules += [f"{name}:", f"\t{py} {tmp / 'runner.py'} {name} {args} {tmp / 'out'}"]
    (tmp / "Makefile").write_text("\n".join(rules) + "\n")
    p = subprocess.run(["make", f"-j{jobs}", "-f", str(tmp / "Makefile")], cwd=tmp, env=env,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    return int((tmp / "tokens").read_text()), p.stderr


def test_two_pools_under_make_j2_simulate_two_at_once_in_all(tmp_path):
    """(a, d) Two recipes side by side, each a run_jobs process pool of jobs_cap() = 2 workers
    (4 would run unchecked): exactly 2 simulations at once in all; afterwards the fifo holds
    make's N-1 = 1 token again, and make reports no token lost."""
    env = rig(tmp_path, want=2, total=6)
    tokens, err = under_make(tmp_path, 2, {"a": "pool 3", "b": "pool 3"}, env)
    assert peak(tmp_path, 6) == 2
    assert tokens == 1
    assert "jobserver" not in err, err


def test_one_recipe_under_make_j3_takes_make_tokens(tmp_path):
    """(a, d) One recipe, ngspice.simulate_all with 4 threads (the proofs' path) under make -j3:
    its own slot and make's two tokens, so 3 at once and not 4; all tokens back afterwards."""
    env = rig(tmp_path, want=3, total=6)
    tokens, err = under_make(tmp_path, 3, {"a": "threads 6"}, env)
    assert peak(tmp_path, 6) == 3
    assert tokens == 2
    assert "jobserver" not in err, err


def test_without_make_the_count_exceeds_two(tmp_path):
    """(b) The same simulations outside make (WITRACK_JOBS=4; simulate_all's 4 threads, so the
    machine's CPU count does not matter) are not gated: more than 2 at once, so the counting
    above can see more than its bound."""
    env = {**rig(tmp_path, want=3, total=8), "WITRACK_JOBS": "4"}
    p = subprocess.run([sys.executable, str(tmp_path / "runner.py"), "x", "threads", "8", str(tmp_path / "out")],
                       cwd=tmp_path, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-3000:]
    assert peak(tmp_path, 8) > 2


# ---- MAKEFLAGS ----------------------------------------------------------------------------------
@pytest.mark.parametrize("auth", ["--jobserver-auth=", "--jobserver-auth=fifo:", "--jobserver-auth=3",
                                  "--jobserver-auth=a,b", "--jobserver-fds=3;4", "--jobserver-auth=sem:x"])
def test_a_malformed_jobserver_value_is_named(auth):
    """(c) Each malformed value is a WitrackError naming it."""
    with pytest.raises(WitrackError, match=re.escape(repr(auth))):
        jobslots.Slots.from_env({"MAKEFLAGS": f" -j2 {auth}", "MAKELEVEL": "1"})


def test_a_malformed_jobserver_value_stops_a_command_in_one_line(tmp_path):
    """(c) Through a command (witrack.cli): importing the module says nothing; the run that asks
    for a slot stops with one line naming the value, and no ngspice starts."""
    deck = tmp_path / "d.sp"
    deck.write_text("\n".join(["* d", ngspice.THREADS, ".end", ""]))
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    (bin_ / ngspice.NAME).write_text(f"#!/bin/sh\ntouch {tmp_path / 'started'}\n")
    (bin_ / ngspice.NAME).chmod(0o755)
    code = ("from pathlib import Path\nfrom witrack import cli\nfrom witrack.characterise.engine import ngspice\n"
            f"cli.run(lambda: ngspice.run(Path({str(deck)!r}), Path({str(tmp_path)!r})), prog='probe')\n")
    env = clean_env(MAKEFLAGS=" -j2 --jobserver-auth=bogus", MAKELEVEL="1",
                    PATH=f"{bin_}{os.pathsep}{os.environ['PATH']}")
    p = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, env=env, stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    assert p.returncode == 1 and p.stdout == "", p
    assert p.stderr.splitlines() == [
        "probe: MAKEFLAGS holds a malformed jobserver value '--jobserver-auth=bogus': GNU make writes "
        "--jobserver-auth=fifo:PATH or --jobserver-auth=R,W (two file descriptors)"], p.stderr
    assert not (tmp_path / "started").exists()


AFFINITY = len(os.sched_getaffinity(0))


@pytest.mark.parametrize("env, cap, sources", [
    ({}, AFFINITY, None),                                               # outside make
    ({"MAKELEVEL": "1"}, 1, ["own"]),                                   # plain make: one job
    ({"MAKELEVEL": "1", "MAKEFLAGS": " -j1"}, 1, ["own"]),
    ({"MAKELEVEL": "1", "MAKEFLAGS": " -j"}, AFFINITY, None),           # make -j: no limit
    ({"MAKELEVEL": "1", "MAKEFLAGS": " -j2 -- FOO=-j9"}, min(AFFINITY, 2), None),   # a $(shell) call
    ({"MAKELEVEL": "1", "MAKEFLAGS": " -j2", "WITRACK_JOBS": "1"}, 1, None),
    # make's pipe, not handed to a recipe it does not run as recursive: the last value counts
    ({"MAKELEVEL": "1", "MAKEFLAGS": " -j2 --jobserver-auth=3,4 --jobserver-auth=-2,-2"}, min(AFFINITY, 2), ["own"]),
    # fds that are not open here (make < 4.4 closes them)
    ({"MAKELEVEL": "1", "MAKEFLAGS": " -j2 --jobserver-fds=1000,1001"}, min(AFFINITY, 2), ["own"]),
])
def test_flags_cap_and_sources(env, cap, sources, capsys):
    """What each MAKEFLAGS gives: the pool's cap, and where slots come from (None: no gating;
    own: the recipe's own slot alone, one simulation at a time). A jobserver named but not
    usable is said once, at the first slot."""
    assert jobslots.cap(env) == cap
    s = jobslots.Slots.from_env(env)
    assert (None if s is None else ["own" if "own" in p.name else p.name for p in s.sources]) == sources
    if s is not None:
        for _ in range(2):      # the own slot, given back
            with s.slot():
                pass
        s.close()
    said = capsys.readouterr().err
    assert said.count("is not usable here") == ("jobserver" in env.get("MAKEFLAGS", "")), said


def test_jobs_cap_is_the_shared_cap(monkeypatch):
    """pool.jobs_cap (the characteriser) is jobslots.cap, which the verifier calls too."""
    monkeypatch.setenv("MAKEFLAGS", " -j1")
    monkeypatch.setenv("MAKELEVEL", "1")
    assert pool.jobs_cap() == jobslots.cap() == 1
    monkeypatch.setenv("WITRACK_JOBS", "zero")
    with pytest.raises(WitrackError, match="WITRACK_JOBS must be a positive integer, got 'zero'"):
        pool.jobs_cap()


# ---- tokens go back -----------------------------------------------------------------------------
@pytest.fixture
def jobserver(tmp_path):
    """A make-style fifo holding one token (make -j2), opened as make holds it; its MAKEFLAGS."""
    path = tmp_path / "fifo"
    os.mkfifo(path)
    fd = os.open(path, os.O_RDWR | os.O_NONBLOCK)
    os.write(fd, b"+")
    yield fd, {"MAKEFLAGS": f" -j2 --jobserver-auth=fifo:{path}", "MAKELEVEL": "1"}
    os.close(fd)


def tokens(fd: int) -> bytes:
    """The bytes in the fifo now (read, then put back)."""
    got = b""
    while True:
        try:
            got += os.read(fd, 1)
        except BlockingIOError:
            os.write(fd, got)
            return got


def test_an_exception_inside_a_slot_returns_the_token(jobserver):
    """(e) A thread holds the recipe's own slot; the next slot is make's token, and an exception
    raised while holding it puts the token back; then the own slot is free again."""
    fd, env = jobserver
    s = jobslots.Slots.from_env(env)
    held, release = threading.Event(), threading.Event()

    def hold():
        with s.slot():
            held.set()
            release.wait()

    t = threading.Thread(target=hold)
    t.start()
    held.wait()
    with pytest.raises(ZeroDivisionError):
        with s.slot():
            assert tokens(fd) == b""            # the token is the one held here
            1 / 0
    assert tokens(fd) == b"+"
    release.set()
    t.join()
    with s.slot():                              # the own slot, back from the thread
        assert tokens(fd) == b"+"
    with pytest.raises(RuntimeError, match="inside another"):
        with s.slot():
            with s.slot():
                pass
    assert tokens(fd) == b"+"
    s.close()


def test_a_process_that_dies_holding_a_token_returns_it(jobserver, tmp_path):
    """(e) A Python process takes make's token (a thread holds its own slot) and dies of an
    uncaught exception in the middle: the token is back in make's fifo."""
    fd, env = jobserver
    code = ("import os, threading\nfrom witrack import jobslots\n"
            "held, release = threading.Event(), threading.Event()\n"
            "def hold():\n    with jobslots.slot():\n        held.set(); release.wait()\n"
            "threading.Thread(target=hold, daemon=True).start()\nheld.wait()\n"
            "with jobslots.slot():\n"
            f"    f = os.open({env['MAKEFLAGS'].split('fifo:')[1]!r}, os.O_RDWR | os.O_NONBLOCK)\n"
            "    try:\n        os.read(f, 1)\n    except BlockingIOError:\n        print('holding the token', flush=True)\n"
            "    raise RuntimeError('died mid-simulation')\n")
    p = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, env=clean_env(**env),
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert p.returncode == 1 and p.stdout == "holding the token\n", p
    assert "died mid-simulation" in p.stderr
    assert tokens(fd) == b"+"


def test_a_descendant_not_forked_from_the_holder_takes_tokens_only(jobserver):
    """The tree's holder marks the environment with its jobserver; a process started afresh
    below it (same jobserver) takes make's tokens only, so it can add no slot of its own; a
    mark naming another jobserver is ignored."""
    _, env = jobserver
    mark: dict[str, str] = {}
    holder = jobslots.Slots.from_env(env, mark=mark)
    assert len(holder.sources) == 2 and set(mark) == {jobslots.TREE}
    below = jobslots.Slots.from_env({**env, **mark}, mark={})
    assert [p.name for p in below.sources] == [holder.sources[1].name]
    other = jobslots.Slots.from_env({**env, jobslots.TREE: "--jobserver-auth=fifo:/elsewhere@0:0"}, mark={})
    assert len(other.sources) == 2
    for s in (holder, below, other):
        s.close()
