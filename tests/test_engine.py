"""The characterisation engine's parts: the corner table, the settings record, the swept deck's
window geometry, step prediction and window doubling (run in ngspice on a resistor and an RC:
the control lines themselves are what is tested), and the constraint searches' seeded brackets.
Each check has a case just past its limit on each side."""
from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from witrack.characterise.engine import corners
from witrack.characterise.engine.corners import CornerError, corner, used_for
from witrack.characterise.engine.settings import LIBERTY as S
from witrack.characterise.engine import ngspice, sweep
from witrack.characterise.liberty import searches, windows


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


def test_a_window_holds_the_settling_time_and_the_ramp():
    w = windows.window(1e-9, 0.1e-9)
    # the last quarter starts after the settling time, by the margin
    assert w * windows.QUARTER == pytest.approx(windows.MARGIN * 1e-9)
    # a ramp longer than the settling time sets the window
    assert windows.window(0.1e-9, 2e-9) == pytest.approx(windows.MARGIN * 2e-9 / windows.QUARTER)


def test_a_ramp_has_a_breakpoint_at_every_segment():
    pts = sweep.ramp(1e-9, 0.6e-9, 0.0, 1.8)
    assert len(pts) == sweep.SEGMENTS + 1
    assert pts[0] == (1e-9, 0.0) and pts[-1] == pytest.approx((1.6e-9, 1.8))
    # collinear: every point on the straight line
    assert all(v == pytest.approx(1.8 * (t - 1e-9) / 0.6e-9) for t, v in pts)


def _run(tmp_path: Path, lines: list[str], name: str = "d") -> dict[str, float]:
    """Control lines in a deck with nothing to simulate but a resistor (no models)."""
    head = ["* sweep test", ngspice.THREADS, "V1 a 0 PWL(0 0 1 0)", "R1 a 0 1k"]
    return ngspice.simulate("\n".join(head + [".control", *lines, "quit", ".endc", ".end", ""]),
                            tmp_path / name)


LOADS = (1e-15, 2e-15, 4e-15, 8e-15)


def _predict(tmp_path: Path, measured: list[float], li: int, row_before: float | None = None) -> float:
    """tmx the in-run prediction gives load li of a row after `measured` transitions of the
    loads before it (row_before: the first load's transition of the row before)."""
    L = ["let tmx = 0", "let trp = 0", *sweep.Rows.declare("g")]
    if row_before is not None:
        L += [f"let m0 = {row_before}", *sweep.Rows.after("g", 0, "m0")]
    for i, tr in enumerate(measured):
        L += [f"let m{i} = {tr}", *sweep.Rows.after("g", i, f"m{i}")]
    L += [*sweep.Rows.before("g", li, LOADS), "echo tmx = $&tmx"]
    return _run(tmp_path, L)["tmx"]


def test_the_step_follows_the_predicted_transition(tmp_path):
    K = sweep.K
    # a row's first load: TR_FIRST, or the row before's first load
    assert _predict(tmp_path, [], 0) == pytest.approx(sweep.TR_FIRST / K)
    assert _predict(tmp_path, [], 0, row_before=50e-12) == pytest.approx(50e-12 / K)
    # the second load: the first load's transition
    assert _predict(tmp_path, [40e-12], 1) == pytest.approx(40e-12 / K)
    # later: the line through the two before (40 -> 60 ps from 2 to 4 fF: 100 ps at 8 fF)
    assert _predict(tmp_path, [20e-12, 40e-12, 60e-12], 3) == pytest.approx(100e-12 / K)
    # capped at the last x C / C_last (2 fF -> 4 fF doubles at most)
    # (the line gives 100 + 90 x 2 = 280 ps at 4 fF)
    assert _predict(tmp_path, [10e-12, 100e-12], 2) == pytest.approx(200e-12 / K)
    # never below the last (a falling line)
    assert _predict(tmp_path, [40e-12, 30e-12, 20e-12], 3) == pytest.approx(20e-12 / K)


@pytest.mark.parametrize("tr,bound", [(0.99, None), (1.01, "cap")])
def test_the_step_is_capped_just_past_its_largest(tmp_path, tr, bound):
    tr_s = tr * sweep.TMAX_CAP * sweep.K
    got = _predict(tmp_path, [tr_s], 1)
    assert got == pytest.approx(sweep.TMAX_CAP if bound else tr_s / sweep.K)


@pytest.mark.parametrize("tr,bound", [(1.01, None), (0.99, "floor")])
def test_the_step_is_floored_just_past_its_least(tmp_path, tr, bound):
    tr_s = tr * sweep.TMAX_MIN * sweep.K
    got = _predict(tmp_path, [tr_s], 1)
    assert got == pytest.approx(sweep.TMAX_MIN if bound else tr_s / sweep.K)


def _rc_point(check: list[str], settle: bool) -> sweep.Point:
    """v(b) of an RC (1 ns) driven by a 0 -> 1 V step at 0.2 ns."""
    return sweep.Point("p", [], ["let tmx = 5p"], 0.2e-9,
                       ["meas tran vb find v(b) at=$&tw"], window=None if settle else 1e-9,
                       settle=("b", 0.99, True, 0.1e-9) if settle else None, tstop=40e-9,
                       check=check)


def _rc_run(tmp_path: Path, p: sweep.Point, name: str) -> dict[str, float]:
    head = ["* rc", ngspice.THREADS, "V1 a 0 PWL(0 0 0.2n 0 0.3n 1 1 1)", "R1 a b 1k", "C1 b 0 1p"]
    return ngspice.simulate(sweep.deck(head, [], [], [p], windows.MARGIN, windows.QUARTER),
                            tmp_path / name)


def test_a_window_ends_in_the_run_where_the_output_settled(tmp_path):
    m = _rc_run(tmp_path, _rc_point([], True), "settle")
    ts = 1e-9 * 4.605   # 99 % of an RC step: RC ln 100 after the ramp's middle, about
    w = m["tw_p"] - 0.2e-9
    assert w == pytest.approx(windows.window(ts + 0.05e-9, 0.1e-9), rel=0.02)
    assert m["vb"] > 0.99


@pytest.mark.parametrize("floor", [0.99, 1.01])
def test_a_window_is_no_shorter_than_its_floor(tmp_path, floor):
    # the RC's in-run window (about 7.1 ns) against a floor just below and just above it
    w_run = _rc_run(tmp_path, _rc_point([], True), "free")["tw_p"] - 0.2e-9
    p = dataclasses.replace(_rc_point([], True), floor=sweep.fmt(floor * w_run))
    w = _rc_run(tmp_path, p, f"floor{floor}")["tw_p"] - 0.2e-9
    assert w == pytest.approx(max(w_run, floor * w_run), rel=1e-4)


@pytest.mark.parametrize("level,doublings", [(0.5, 0), (0.7, 1), (0.99, 3), (0.999, 3)])
def test_a_window_that_fails_its_check_doubles_at_most_retries_times(tmp_path, level, doublings):
    # a fixed 1 ns window on the RC: v(b) at its end is 0.59; each doubling lets it rise
    m = _rc_run(tmp_path, _rc_point([f"let notok = vb lt {level}"], False), f"w{level}")
    assert m["tw_p"] - 0.2e-9 == pytest.approx(1e-9 * 2 ** doublings)


def _spec(i: int, j: int, kind: str = "setup_rise") -> searches.Spec:
    return searches.Spec(kind, "D", i, j, 0, (), lambda tb: {}, ("D", -1, S.ramp(S.slews3[j]), True),
                         True, True, -1.75e-9, 1.75e-9, S.ramp(S.slews3[i]))


def test_seeded_brackets():
    found, ramps = {}, {}
    # the first point of a table: the full bracket
    assert searches.seed(found, ramps, _spec(0, 0)) is None
    found["setup_rise", "D", 0, 0] = 300e-12
    ramps["setup_rise", "D", 0, 0] = (S.ramp(S.slews3[0]), S.ramp(S.slews3[0]))
    lo, hi = searches.seed(found, ramps, _spec(0, 1))
    moved = S.ramp(S.slews3[1]) - S.ramp(S.slews3[0])
    assert (hi - lo) / 2 == pytest.approx(searches.SEED + searches.RAMP_SHIFT * moved)
    # inside the table: three neighbours predict it
    for (i, j), v in {(0, 1): 340e-12, (1, 0): 290e-12}.items():
        found["setup_rise", "D", i, j] = v
        ramps["setup_rise", "D", i, j] = (S.ramp(S.slews3[i]), S.ramp(S.slews3[j]))
    lo, hi = searches.seed(found, ramps, _spec(1, 1))
    assert (lo + hi) / 2 == pytest.approx(340e-12 + 290e-12 - 300e-12)
    assert (hi - lo) / 2 == pytest.approx(searches.SEED)


@pytest.mark.parametrize("m,full,ok", [
    ({"okhi_k": 1, "nfail_k": 1, "npass_k": 1}, False, True),
    ({"okhi_k": 0, "nfail_k": 1, "npass_k": 1}, False, False),   # the generous end fails
    ({"okhi_k": 1, "nfail_k": 0, "npass_k": 5}, False, False),   # boundary below the tight end
    ({"okhi_k": 1, "nfail_k": 0, "npass_k": 5}, True, False),
    ({"okhi_k": 1, "nfail_k": 5, "npass_k": 0}, False, False),   # boundary beyond the seeded end
    ({"okhi_k": 1, "nfail_k": 5, "npass_k": 0}, True, True),     # the full bracket's end passed
])
def test_a_bracket_holds_its_boundary_only_when_both_outcomes_were_seen(m, full, ok):
    assert searches.holds(m, "k", full) is ok


def test_every_seeded_search_finds_its_neighbours_in_an_earlier_round():
    """The rounds of a flop with a clear (DFFR_1's roles): every (kind, pin) table entry's left,
    upper and diagonal neighbours, the ones `seed` reads, run in a round before its own, and every
    search runs once."""
    from witrack.characterise.engine.flop import parse
    fl = parse({"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}, ["D", "CLK", "RESET_B"])
    specs = searches.constraint_specs(corner("tt_025C_1v80"), fl)
    rounds = searches.rounds(specs)
    assert sorted(n for r in rounds for n in r) == list(range(len(specs)))
    when_ = {(specs[n].kind, specs[n].pin, specs[n].i, specs[n].j): r
             for r, group in enumerate(rounds) for n in group}
    assert len(rounds) == 5
    for (kind, pin, i, j), r in when_.items():
        for nb in ((kind, pin, i, j - 1), (kind, pin, i - 1, j), (kind, pin, i - 1, j - 1)):
            if nb in when_:
                assert when_[nb] < r, (kind, pin, i, j, nb)


@pytest.mark.parametrize("name", ["tt_025C_1v80", "ss_100C_1v60"])
def test_every_edge_a_search_can_put_fits_its_timeline(name):
    """The earliest edge of a full bracket (the slowest ramp) starts 0.3 ns after the inputs took
    the test's levels; the latest ends Q_SETTLE before the run's end."""
    c = corner(name)
    tb, span, half = searches.timeline(c)
    assert tb - span - half == pytest.approx(searches.T_PRE + 0.3e-9)
    assert searches._run_end(c) - (tb + span + half) == pytest.approx(searches.Q_SETTLE)
    assert searches.TA - S.ramp(S.slews[0]) / 2 > 0          # the preset pulse starts after t = 0


@pytest.mark.parametrize("width,n", [(2e-12, 1), (4e-12, 1), (4.1e-12, 2), (100e-12, 6), (3.5e-9, 11)])
def test_halvings_take_a_bracket_down_to_the_resolution(width, n):
    assert searches.halvings(0.0, width) == n
    assert width / 2 ** n <= searches.RESOLUTION < width / 2 ** (n - 1) or n == 1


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


def test_a_rerun_edge_takes_the_larger_loads_of_its_row_with_it():
    from witrack.characterise.liberty import arcsweep
    wins = {(0, 0, 3, li, 1): w for li, w in enumerate((1.0, 1.0, 1.0, 3.0, 1.0, 5.0, 1.0))}
    wins |= {(0, 0, 2, li, 1): 1.0 for li in range(7)}          # another row: untouched
    got = arcsweep.grown({(0, 0, 3, 2, 1)}, wins, 7)
    # the failed load doubles; a larger load shorter than that follows it, a longer one stays
    assert got == {(0, 0, 3, 2, 1): 2.0, (0, 0, 3, 4, 1): 2.0, (0, 0, 3, 6, 1): 2.0}
    # the last load: only itself
    assert arcsweep.grown({(0, 0, 3, 6, 1)}, wins, 7) == {(0, 0, 3, 6, 1): 2.0}


def test_two_failed_loads_of_a_row_take_the_longer_window_in_either_order():
    from witrack.characterise.liberty import arcsweep
    wins = {(0, 0, 3, li, 1): w for li, w in enumerate((1.0, 3.0, 1.0, 1.0))}
    for failed in ([(0, 0, 3, 0, 1), (0, 0, 3, 1, 1)], [(0, 0, 3, 1, 1), (0, 0, 3, 0, 1)]):
        got = arcsweep.grown(set(failed), wins, 4)
        assert got == {(0, 0, 3, 0, 1): 2.0, (0, 0, 3, 1, 1): 6.0, (0, 0, 3, 2, 1): 6.0,
                       (0, 0, 3, 3, 1): 6.0}


@pytest.mark.parametrize("order", [1, -1])
def test_a_table_entry_takes_the_worst_delay_and_transition_and_the_mean_energy(order):
    from witrack.characterise.liberty import arcsweep
    vals = [(1.0, 5.0, 2.0), (3.0, 4.0, 6.0)][::order]
    assert arcsweep.combine(vals) == (3.0, 5.0, 4.0)


def _pair(last_quarter: float, missing: str = "") -> dict[str, float]:
    """Measurements of a pin's two edges (keys a, b; both from t0 = 0, windows 1 ns, no static
    current), a's last quarter drawing `last_quarter` of the pair's scale (1e-14 C)."""
    m = {"tw_a": 1e-9, "tw_b": 1e-9, "idc_a": 0.0, "idc_b": 0.0, "e_a": -4e-15, "e_b": -1e-15,
         "qi_a": 3e-15, "qi_b": -2e-15, "sq_a": -last_quarter * 1e-14, "sq_b": 0.0}
    m.pop(missing, None)
    return m


@pytest.mark.parametrize("share,ok", [(0.0099, True), (0.0101, False)])
def test_an_input_pin_pair_settles_at_1_percent_of_its_charge_and_not_just_past(share, ok):
    from witrack.characterise.liberty import bench, pinsweep
    # the current tolerance over a quarter of 1 ns adds 2.5e-22 C: far below 1e-4 of the scale
    edges = [("a", 0.0), ("b", 0.0)]
    if ok:
        pinsweep.settled_pair(_pair(share), edges, "cell", 1.8)
    else:   # one edge of the two is out: the pair is
        with pytest.raises(bench.MissingMeasurement, match="a: .* not settled"):
            pinsweep.settled_pair(_pair(share), edges, "cell", 1.8)


@pytest.mark.parametrize("missing", ["idc_a", "tw_b", "sq_a", "qi_b"])
def test_an_input_pin_pair_with_a_measurement_missing_is_not_settled(missing):
    from witrack.characterise.liberty import bench, pinsweep
    with pytest.raises(bench.MissingMeasurement, match=missing):
        pinsweep.settled_pair(_pair(0.0, missing), [("a", 0.0), ("b", 0.0)], "cell", 1.8)
