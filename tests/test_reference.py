"""The Liberty held to a converged reference (witrack/characterise/liberty/reference.py): a fixed
set of entries at every Liberty corner re-simulated at a 0.5 ps step over the windows the
characterisation ended with (`make reference` writes build/reference/<corner>.json), each
within its tolerance (delay and transition 1 %, energy 2 %, constraints 1 % + the searches'
resolution). The tolerance check has a case just past each limit and just inside it, on each
side; a set with one entry out and the rest in fails; a missing result, Liberty file or
reference file stops the check."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from witrack import ROOT
from witrack.characterise.engine.corners import used_for
from witrack.characterise.liberty import reference as R


REF = ROOT / "build" / "reference"


@pytest.mark.parametrize("corner", used_for("liberty"))
def test_liberty_within_tolerance_of_the_converged_reference(corner):
    f = REF / f"{corner}.json"
    assert f.exists(), f"{f} missing: `make reference` did not run"
    entries = [R.Entry(**e) for e in json.loads(f.read_text())]
    # every entry type of the fixed set is there: a set that lost one would pass on less
    where = " ".join(e.where for e in entries)
    for part in ("delay", "transition", "energy", "three_state_enable",
                 "when !TE", "A->SUM", "A->Y", "CLK->Q", "setup", "hold"):
        assert part in where, f"no reference entry for {part!r} at {corner}"
    assert {e.kind for e in entries} == set(R.TOL)
    bad = R.failures(entries)
    assert not bad, f"{len(bad)} of {len(entries)} entries out of tolerance:\n" + "\n".join(bad)


@pytest.mark.parametrize("kind", sorted(R.TOL))
@pytest.mark.parametrize("side", (1, -1))
def test_each_tolerance_just_inside_passes_and_just_past_fails(kind, side):
    ref, scale = 2e-10, 3e-10
    floor = 2e-12 if kind == "constraint" else 0.0
    limit = R.TOL[kind] * scale + floor
    assert R.within(kind, ref + side * 0.99 * limit, ref, scale, floor)
    assert not R.within(kind, ref + side * 1.01 * limit, ref, scale, floor)


def _entry(lib: float, kind: str = "delay") -> R.Entry:
    return R.Entry(f"cell {kind}", kind, lib, 1.0, 1.0)


@pytest.mark.parametrize("bad", (1.0101, 0.9899))
def test_one_entry_out_among_many_fails_the_set(bad):
    good = [_entry(1.0 + d, k) for d in (0.0, 0.0099, -0.0099) for k in ("delay", "transition")]
    assert R.failures(good) == []
    got = R.failures(good[:3] + [_entry(bad)] + good[3:])
    assert len(got) == 1 and "cell delay" in got[0]


def test_a_missing_result_or_liberty_stops_the_check(tmp_path: Path):
    corner = used_for("liberty")[0]
    with pytest.raises(R.ReferenceError, match="missing"):
        R.entries(corner, work=tmp_path / "w", char=tmp_path / "char")
    with pytest.raises(R.ReferenceError, match="missing"):
        R.entries(corner, work=tmp_path / "w", lib_path=tmp_path / "none.lib")


def test_a_liberty_without_the_entry_stops_the_check(tmp_path: Path):
    from witrack import liberty as L
    lib = L.parse('library (x) { cell ("wt333__nand2_1") { pin (Y) { } } }')
    with pytest.raises(R.ReferenceError, match="not one"):
        R.lib_table(lib, "nand2_1", "Y", "timing", "cell_rise", "A", "combinational")
