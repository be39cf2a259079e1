"""The characterisation engine's pure parts: the corner table, the settings record, the window
prediction and run grouping of the arc benches, and the constraint searches' seeded brackets.
Each check has a case just past its limit on each side."""
from __future__ import annotations

import dataclasses

import pytest

from witrack.characterise.engine import corners
from witrack.characterise.engine.corners import Corner, CornerError, corner, used_for
from witrack.characterise.engine.settings import LIBERTY as S
from witrack.characterise.liberty import seqbench, windows


def test_every_corner_name_agrees_with_its_row():
    for c in corners.TABLE:
        assert corner(c.name) is c
    assert used_for("liberty") == ("tt_025C_1v80", "ss_100C_1v60")


@pytest.mark.parametrize("field,value", [("temp", 25.01), ("vdd", 1.81), ("section", "ff")])
def test_a_row_that_disagrees_with_its_name_is_refused(field, value):
    good = corner("tt_025C_1v80")
    with pytest.raises(CornerError, match="the name says"):
        dataclasses.replace(good, **{field: value})


def test_unknown_corner_rc_and_use_are_refused():
    with pytest.raises(CornerError, match="unknown corner 'nokit_025C_1v80'"):
        corner("nokit_025C_1v80")
    with pytest.raises(CornerError, match="RC corner"):
        dataclasses.replace(corner("tt_025C_1v80"), rc="nokit")
    with pytest.raises(CornerError, match="unknown uses"):
        dataclasses.replace(corner("tt_025C_1v80"), uses=("nokit",))
    with pytest.raises(CornerError, match="unknown use"):
        used_for("nokit")


def test_the_makefile_reads_the_table(capsys):
    assert corners.main(["liberty"]) == 0
    assert capsys.readouterr().out.split() == list(used_for("liberty"))
    with pytest.raises(CornerError, match="usage"):
        corners.main([])


def test_settings_ramp_and_loads():
    # a linear ramp whose 20-80 % time is the slew lasts slew / 0.6
    assert S.ramp(0.6) == pytest.approx(1e-9)
    assert S.loads(2) == tuple(round(2 * x, 6) for x in S.loads_1x)
    assert S.slews3 == (S.slews[0], S.slews[3], S.slews[6])


def test_a_window_holds_the_predicted_settling_time_and_the_ramp():
    w = windows.window(1e-9, 0.1e-9)
    # the last quarter starts after the predicted settling time, by the margin
    assert w * windows.QUARTER == pytest.approx(windows.MARGIN * 1e-9, rel=1e-3)
    # a ramp longer than the settling time sets the window
    assert windows.window(0.1e-9, 2e-9) == pytest.approx(windows.MARGIN * 2e-9 / windows.QUARTER, rel=1e-3)


def test_prediction_from_larger_loads():
    # one larger load: a smaller one settles no later
    assert windows.predict([58e-15], [3e-9], 26e-15) == 3e-9
    # two: the line through them, down to the smaller load
    got = windows.predict([58e-15, 26e-15], [3e-9, 2e-9], 12e-15)
    assert got == pytest.approx(2e-9 - (1e-9 / 32e-15) * 14e-15)
    # never below the proportional share of the last one (a curve flatter than the line)
    assert windows.predict([58e-15, 26e-15], [30e-9, 2e-9], 12e-15) == pytest.approx(2e-9 * 12 / 26)


def test_a_doubled_window_stands_for_a_later_settling_time():
    assert windows.settled_time(1e-9, 1e-9) == 1e-9
    w = 8e-9
    assert windows.settled_time(1e-9, w) == pytest.approx(w * windows.QUARTER / windows.MARGIN / 2)


def test_one_run_per_slew_covers_every_edge():
    win = {(s, e): (s + 1) * 1e-10 * e for s in range(7) for e in (1, 2)}
    runs = windows.runs(win)
    assert sorted(k for r in runs for k in r) == sorted(win)
    assert all(len({k[0] for k in r}) == 1 for r in runs) and len(runs) == 7
    # only the edges asked for (a rerun of those that did not settle)
    assert windows.runs({(3, 2): 1e-9}) == [[(3, 2)]]


def _spec(i: int, j: int, kind: str = "setup_rise") -> seqbench.Spec:
    return seqbench.Spec(kind, "D", i, j, 0, (), lambda tb: {}, ("D", -1, S.ramp(S.slews3[j]), True),
                         True, True, -1.75e-9, 1.75e-9, S.ramp(S.slews3[i]))


def test_seeded_brackets():
    found, ramps = {}, {}
    # the first point of a table: the full bracket
    assert seqbench.seed(found, ramps, _spec(0, 0)) is None
    found["setup_rise", "D", 0, 0] = 300e-12
    ramps["setup_rise", "D", 0, 0] = (S.ramp(S.slews3[0]), S.ramp(S.slews3[0]))
    lo, hi = seqbench.seed(found, ramps, _spec(0, 1))
    moved = S.ramp(S.slews3[1]) - S.ramp(S.slews3[0])
    assert (hi - lo) / 2 == pytest.approx(seqbench.SEED + seqbench.RAMP_SHIFT * moved)
    # inside the table: three neighbours predict it
    for (i, j), v in {(0, 1): 340e-12, (1, 0): 290e-12}.items():
        found["setup_rise", "D", i, j] = v
        ramps["setup_rise", "D", i, j] = (S.ramp(S.slews3[i]), S.ramp(S.slews3[j]))
    lo, hi = seqbench.seed(found, ramps, _spec(1, 1))
    assert (lo + hi) / 2 == pytest.approx(340e-12 + 290e-12 - 300e-12)
    assert (hi - lo) / 2 == pytest.approx(seqbench.SEED)


@pytest.mark.parametrize("m,full,ok", [
    ({"okhi_k": 1, "nfail_k": 1, "npass_k": 1}, False, True),
    ({"okhi_k": 0, "nfail_k": 1, "npass_k": 1}, False, False),   # the generous end fails
    ({"okhi_k": 1, "nfail_k": 0, "npass_k": 5}, False, False),   # boundary below the tight end
    ({"okhi_k": 1, "nfail_k": 0, "npass_k": 5}, True, False),
    ({"okhi_k": 1, "nfail_k": 5, "npass_k": 0}, False, False),   # boundary beyond the seeded end
    ({"okhi_k": 1, "nfail_k": 5, "npass_k": 0}, True, True),     # the full bracket's end passed
])
def test_a_bracket_holds_its_boundary_only_when_both_outcomes_were_seen(m, full, ok):
    assert seqbench.holds(m, "k", full) is ok


def _deck():
    from witrack.characterise.liberty import bench
    return bench, bench.Deck("inv_1", corner("tt_025C_1v80"), "t")


@pytest.mark.parametrize("off,ok", [(0.0179, True), (0.0181, False)])
def test_an_output_1_percent_off_its_rail_has_settled_and_just_past_it_not(off, ok):
    bench, d = _deck()
    m = {"so1_k": 1.8 - off, "sq1_k": 0.0, "e1_k": -1e-13, "e2_k": -1e-13}
    if ok:
        bench.settled(m, d, "k", 1, 1.8, ["e1_k", "e2_k"], 1e-9)
    else:
        with pytest.raises(bench.MissingMeasurement, match="not within 1% of VDD"):
            bench.settled(m, d, "k", 1, 1.8, ["e1_k", "e2_k"], 1e-9)


@pytest.mark.parametrize("share,ok", [(0.0099, True), (0.0101, False)])
def test_a_last_quarter_with_1_percent_of_the_energy_has_settled_and_just_past_it_not(share, ok):
    bench, d = _deck()
    m = {"so1_k": 1.8, "sq1_k": share * 2e-13, "e1_k": -1e-13, "e2_k": -1e-13}
    if ok:
        bench.settled(m, d, "k", 1, 1.8, ["e1_k", "e2_k"], 1e-9)
    else:
        with pytest.raises(bench.MissingMeasurement, match="not settled"):
            bench.settled(m, d, "k", 1, 1.8, ["e1_k", "e2_k"], 1e-9)
