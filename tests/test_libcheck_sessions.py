"""The verifier reads each circuit once (issue 36): witrack/libcheck/spice.py's sessions.

- a round's instances become points of one session when their circuits differ only in values,
  and of separate sessions when they differ in shape; each session reads its circuit once;
- a point run late in a session (after other points altered every value) measures exactly what
  the same point measures run first in a session of its own: `alter` leaves nothing behind;
- a line or measurement of no instance, an instance with no end, a circuit ngspice cannot
  read, and a missing ngspice each stop with one line naming the cause;
- renaming an instance to the session's one name never touches another instance's names;
- the session reads no .spiceinit (a planted one in its folder would print a marker);
- the jobs of a Liberty file are parts of cells, each with a folder of its own, and two jobs
  that report the same entry are refused;
- two of the verifier's pools under `make -j2` run at most 2 transients at once in all.
"""
from __future__ import annotations

import dataclasses
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest
import test_jobslots as js

from witrack import ROOT
from witrack.libcheck import job, model, spice
from witrack.libcheck.__main__ import unique
from witrack.libcheck.bench import Edge, cross, find, integ, place, ramp_start
from witrack.libcheck.model import LibcheckError

LIB = ROOT / "lib" / "wt333__tt_025C_1v80.lib"
PEX = ROOT / "build" / "wt333" / "pex"


@pytest.fixture(scope="module")
def inv():
    lib = model.load(LIB)
    cell = lib.cells["wt333__inv_1"]
    return lib, cell, spice.netlist(PEX / "wt333__inv_1.spice", "wt333__inv_1")


def edge_deck(lib, cell, net, points: list[tuple[str, bool, float, float]]) -> spice.Deck:
    """A deck of inverter edges: (tag, input rising, slew in ns, load in pF) each."""
    c = lib.corner
    d = spice.Deck("test edges", c)
    for tag, rising, slew, load in points:
        e0 = Edge(0.0, rising, slew)
        e = Edge(0.3e-9 + (e0.t - ramp_start(c, e0)), rising, slew)
        inst = place(d, cell, net, tag, {"A": (0 if rising else 1, [e])}, {"Y": load * c.cap})
        y = inst.nodes["Y"]
        t1 = 0.3e-9 + 2e-9
        d.meas += [cross(f"{tag}d", y, 0.5 * c.vdd, not rising, ramp_start(c, e)),
                   integ(f"{tag}q", inst.supply, 0.0, t1), find(f"{tag}v", y, t1)]
        d.stop(inst.tag, t1)
    return d


POINTS = [("e1", True, 0.01, 0.0005), ("e2", False, 0.5, 0.05), ("e3", True, 1.2, 0.02),
          ("e4", False, 0.01, 0.0005)]


def test_points_of_one_shape_share_a_session_read_once(inv, tmp_path):
    d = edge_deck(*inv, POINTS)
    with spice.Sessions(tmp_path, "inv") as ss:
        m = ss.run(d)
        assert len(ss.open) == 1
    logs = list(tmp_path.glob("inv.*.log"))
    assert len(logs) == 1 and logs[0].read_text().count("\nCircuit: ") == 1
    assert logs[0].read_text().count("\ntran ") == len(POINTS)
    for tag, *_ in POINTS:
        assert {f"{tag}d", f"{tag}q", f"{tag}v"} <= set(m), (tag, sorted(m))


def test_a_late_point_measures_what_it_measures_alone(inv, tmp_path):
    """Every point's figures, run after the others altered the circuit, equal its figures in a
    session of its own (printed digits): nothing of an earlier point is left behind."""
    lib, cell, net = inv
    with spice.Sessions(tmp_path / "all", "inv") as ss:
        together = ss.run(edge_deck(lib, cell, net, POINTS))
    for p in POINTS:
        with spice.Sessions(tmp_path / p[0], "inv") as ss:
            alone = ss.run(edge_deck(lib, cell, net, [p]))
        assert alone == {k: v for k, v in together.items() if k.startswith(p[0])}, p


def test_another_shape_is_another_session(inv, tmp_path):
    lib, cell, net = inv
    d = edge_deck(lib, cell, net, POINTS[:2])
    place(d, cell, net, "u1", {"A": (1, [])})            # no load capacitor: another shape
    d.meas.append(find("u1v", "u1_y", 1e-9))
    d.stop("u1", 1e-9)
    with spice.Sessions(tmp_path, "inv") as ss:
        m = ss.run(d)
        assert len(ss.open) == 2
    assert m["u1v"] == pytest.approx(0.0, abs=1e-3)


def test_an_instance_name_inside_another_is_left_alone():
    assert spice._rename("Vc0i1_a c0i1_a 0 PWL(0 0)", "c0i1") == "Vk_a k_a 0 PWL(0 0)"
    assert spice._rename("meas tran c0i1d when v(c0i1_y)=0.9", "c0i1") == "meas tran kd when v(k_y)=0.9"
    assert spice._rename("Vc0i12_a c0i12_a 0 PWL(0 0)", "c0i1") == "Vc0i12_a c0i12_a 0 PWL(0 0)"


def test_lines_of_no_instance_and_instances_without_an_end_refused(inv):
    d = edge_deck(*inv, POINTS[:1])
    d.body.append("Rstray a 0 1k")
    with pytest.raises(LibcheckError, match="belongs to no instance"):
        d.points()
    d = edge_deck(*inv, POINTS[:1])
    d.meas.append(find("zzv", "e1_y", 1e-9))
    with pytest.raises(LibcheckError, match="belongs to no instance"):
        d.points()
    d = edge_deck(*inv, POINTS[:1])
    d.stops.clear()
    with pytest.raises(LibcheckError, match="no end time"):
        d.points()


def test_a_circuit_ngspice_cannot_read_refused(inv, tmp_path):
    lib, cell, net = inv
    d = edge_deck(lib, cell, net, POINTS[:1])
    d.includes = [tmp_path / "no_such_netlist.spice"]
    with spice.Sessions(tmp_path, "inv") as ss, pytest.raises(LibcheckError, match="see .*inv.0.log"):
        ss.run(d)


def test_no_ngspice_named(inv, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LibcheckError, match="ngspice not found on PATH"):
        spice.executable()


def test_no_spiceinit_read(inv, tmp_path):
    """A .spiceinit in the session's folder that would print a marker stays silent."""
    (tmp_path / ".spiceinit").write_text("echo SPICEINIT_WAS_READ\n")
    with spice.Sessions(tmp_path, "inv") as ss:
        ss.run(edge_deck(*inv, POINTS[:1]))
    assert "SPICEINIT_WAS_READ" not in (tmp_path / "inv.0.log").read_text().replace("echo SPICEINIT", "")


# ---- jobs ----------------------------------------------------------------------------------------
def test_jobs_are_parts_each_in_a_folder_of_its_own(tmp_path):
    lib = model.load(LIB)
    jobs = job.plan(LIB, list(lib.cells), str(PEX), tmp_path)
    assert len({j.folder for j in jobs}) == len(jobs)
    per_cell = {}
    for j in jobs:
        per_cell.setdefault(j.cell, []).append(j.part)
    idle = set(lib.cells) - set(per_cell)           # nothing to check: no pins (fill, tap)
    assert idle and all(not lib.cells[c].inputs and not lib.cells[c].outputs for c in idle), idle
    for c, parts in per_cell.items():
        assert sorted(parts) == list(range(len(parts))), c
    # a flop is several jobs: its arcs and the constraints of each pin that has any
    assert len(per_cell["wt333__dffr_1"]) >= 4 and len(per_cell["wt333__fa_1"]) >= 6


def test_two_jobs_reporting_one_entry_refused():
    f = dataclasses.asdict(job.Found("c", "cell_rise", "Y", "A", "combinational", at=(0, 0)))
    assert len(unique([f, dict(f, at=[1, 1])])) == 2
    with pytest.raises(LibcheckError, match="c A->Y combinational cell_rise at \\(0, 0\\)"):
        unique([f, json.loads(json.dumps(f))])


# ---- the verifier's pool under make -j2 -------------------------------------------------------
PIPE_FAKE = '''#!{python} -S
"""A fake ngspice in pipe mode: reads the circuit's name, answers `echo`, and at each `tran`
records a start and an end around a wait for its partners (tests/test_jobslots.py's events); it
prints no measurement, so every check reruns its edges to its last round."""
''' + js.EVENTS + '''

print("Circuit: fake", flush=True)
for line in sys.stdin:
    w = line.split()
    if not w:
        continue
    if w[0] == "quit":
        break
    if w[0] == "echo":
        print(" ".join(w[1:]), flush=True)
    elif w[0] == "tran":
        note(f"+ {{me}}\\n")
        for _ in range({meet}):         # wait for partners, a bounded count of polls
            if counts()[0] >= want:
                break
            time.sleep(0.001)           # pacing between polls; the bound is their count
        for _ in range({hold}):         # then stay, for a transient too many to show
            if counts()[0] > want:
                break
            time.sleep(0.001)
        note(f"- {{me}}\\n")
'''

VERIFY = '''"""The verifier's own pool (job.plan, job.execute_all) over a few cells of our tt Liberty."""
import sys
from pathlib import Path
from witrack.libcheck import job
cells = sys.argv[1].split(",")
found = job.execute_all(job.plan(Path(sys.argv[2]), cells, sys.argv[3], Path(sys.argv[4])))
assert found and all(f["cell"] in cells for f in found)
'''


MEET_POLLS = 300
"""Polls a fake waits for its partners at each transient: long against a transient's start, so
that two pools that may run 2 (or 4) at once do; a wait that ends unmet costs only time (the
last transients of a pool have no partner)."""


def peak(events: Path) -> int:
    """The most transients running at once over the event file's order; each one ended."""
    lines = events.read_text().splitlines()
    assert sum(l.startswith("+ ") for l in lines) == sum(l.startswith("- ") for l in lines) > 8, lines
    running = top = 0
    for l in lines:
        running += 1 if l.startswith("+ ") else -1
        top = max(top, running)
    return top


def test_the_verifiers_pools_under_make_j2_simulate_two_at_once_in_all(tmp_path):
    """Two recipes side by side under `make -j2`, each the verifier's process pool of
    jobslots.cap() workers over the jobs of two cells: 2 transients run at once in all, never
    more. Outside make, the same two pools run more than 2 at once (the count can fail)."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    fake = bin_ / "ngspice"
    fake.write_text(PIPE_FAKE.format(python=sys.executable, meet=MEET_POLLS, hold=js.HOLD_POLLS))
    fake.chmod(0o755)
    (tmp_path / "verify.py").write_text(VERIFY)
    groups = {"a": "wt333__inv_1,wt333__nand2_1", "b": "wt333__nor2_1,wt333__and2_1"}

    def env(want: int, **extra: str) -> dict[str, str]:
        (tmp_path / "events").write_text("")
        return js.clean_env(PATH=f"{bin_}{os.pathsep}{os.environ['PATH']}", FAKE_WANT=str(want),
                            FAKE_EVENTS=str(tmp_path / "events"), **extra)

    def verify(name: str) -> list[str]:
        return [sys.executable, str(tmp_path / "verify.py"), groups[name], str(LIB), str(PEX),
                str(tmp_path / "work" / name)]

    e = env(4, WITRACK_JOBS="4")     # outside make: nothing gated (2 CPUs give 2 workers a pool)
    procs = [subprocess.Popen(verify(g), cwd=tmp_path, env=e, stdout=subprocess.DEVNULL,
                              stderr=subprocess.DEVNULL) for g in groups]
    assert [p.wait() for p in procs] == [0, 0]
    assert peak(tmp_path / "events") > 2

    e = env(2)
    rules = ["all: a b"] + [f"{g}:\n\t{' '.join(verify(g))}" for g in groups]
    (tmp_path / "Makefile").write_text("\n".join(rules) + "\n")
    p = subprocess.run(["make", "-j2", "-f", str(tmp_path / "Makefile")], cwd=tmp_path, env=e,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-3000:]
    assert "jobserver" not in p.stderr, p.stderr
    assert peak(tmp_path / "events") == 2
