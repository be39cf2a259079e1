"""TDC proof (witrack.characterise.proofs.tdc): the ngspice sweep of the extracted 8-tap line at
tt_025C_1v80 and ss_100C_1v60 that `make tdc` ran (build/tdc/results.json; rerun here if an input
is newer), checked for a thermometer code; planted faults must fail the check function."""
import copy
import re
from pathlib import Path

import pytest

from witrack.characterise.engine.corners import used_for
from witrack.characterise.engine.floors import printed
from witrack.characterise.proofs import tdc as T

LIB = "wt333"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"


def test_sweeps_cover_the_proof_corners():
    assert T.CORNERS == used_for("proof") and set(T.SWEEP) == set(T.CORNERS)


@pytest.mark.parametrize("corner", T.CORNERS)
def test_decks_split_the_offsets(corner):
    """Every offset of a corner is in exactly one of its N_DECKS decks, each deck runs one
    transient per offset it holds and reads Q at that offset's index, and only the deck with
    the last offset measures the DO crossings (the merged sweep needs each measurement once)."""
    dt = T.dts(corner)
    parts = [T.deck_points(len(dt), k) for k in range(T.N_DECKS)]
    assert sorted(i for w in parts for i in w) == list(range(len(dt)))
    with_do = []
    for k, which in enumerate(parts):
        sp = T.deck(corner, LIB, dt, which)
        assert sp.count("\ntran ") == len(which)
        assert {int(i) for i in re.findall(r"^meas tran q_(\d+)_0 ", sp, re.M)} == set(which)
        if "meas tran tdo_0 " in sp:
            with_do.append(k)
    assert with_do == [k for k, w in enumerate(parts) if len(dt) - 1 in w] and len(with_do) == 1


def test_deck_folders_are_apart():
    """Each deck (corner, deck number) runs in a folder of its own."""
    folders = [T.stem(c, k, Path("out")).parent for c in T.CORNERS for k in range(T.N_DECKS)]
    assert len(set(folders)) == len(folders)


def test_missing_measurement_names_the_deck_log():
    """A deck whose log lacks one of its points is refused, naming the corner and that log."""
    dt = T.dts(TT)
    which = T.deck_points(len(dt), 0)
    vals = {f"q_{c}_{k}": 0.0 for c in which for k in range(T.N_TAPS)}
    assert T.measured(TT, len(dt), which, vals, Path("d0.log")) == vals
    del vals[f"q_{which[-1]}_3"]
    with pytest.raises(RuntimeError, match=rf"{TT}: missing \['q_{which[-1]}_3'\] \(see d0.log\)"):
        T.measured(TT, len(dt), which, vals, Path("d0.log"))


@pytest.fixture(scope="module")
def sweep():
    assert T.pex_path(LIB).exists(), f"{T.pex_path(LIB)} missing: `make tdc` extracts it"
    return T.cached_or_run(lib=LIB, verbose=False)


@pytest.fixture(scope="module")
def analyses(sweep):
    return {c: T.analyse(r) for c, r in sweep.items()}


@pytest.mark.parametrize("corner", T.CORNERS)
def test_monotonic_thermometer(analyses, corner):
    a = analyses[corner]
    assert a.ok, f"{corner}: {a.problems()}"
    assert not a.bubbles and a.monotonic and a.full_range and not a.unresolved
    assert len(a.trans) == T.N_TAPS


@pytest.mark.parametrize("corner", T.CORNERS)
def test_step_finer_than_a_third_of_a_tap(sweep, analyses, corner):
    a = analyses[corner]
    assert a.step < a.lsb * T.STEP_FRACTION, \
        f"{corner}: step {a.step * 1e12:.1f} ps, LSB {a.lsb * 1e12:.1f} ps"
    # also against every analog tap delay (taps 1..7), not just the mean
    d = sweep[corner].analog_tap_delays[1:T.N_TAPS]
    assert a.step < min(d) * T.STEP_FRACTION, f"{corner}: step {a.step * 1e12:.1f} ps, tap delays {d}"


@pytest.mark.parametrize("corner", T.CORNERS)
def test_resolution_plausible(analyses, corner):
    lsb = analyses[corner].lsb
    assert 10e-12 < lsb < 300e-12, f"{corner}: {lsb * 1e12:.1f} ps/tap"


def test_ss_coarser_than_tt(analyses):
    assert analyses[SS].lsb > analyses[TT].lsb


@pytest.mark.parametrize("corner", T.CORNERS)
def test_code_lsb_agrees_with_analog_delays(sweep, analyses, corner):
    """The LSB from the code transitions matches the DO crossings within the sweep quantisation
    (each transition is known to +- step / 2) plus rounding: the sweep offsets are rounded to
    10^-DT_DIGITS s, and the DO crossings taken from tap 0 to tap 7 are printed by `meas`
    (floors.printed). Both errors are spread over the N_TAPS - 1 taps of the LSB."""
    r, a = sweep[corner], analyses[corner]
    analog = sum(r.analog_tap_delays[1:T.N_TAPS]) / (T.N_TAPS - 1)
    t0, t7 = T.T_START + r.do_times[0], T.T_START + r.do_times[T.N_TAPS - 1]
    rounding = (10.0 ** -T.DT_DIGITS + printed(t0) + printed(t7)) / (T.N_TAPS - 1)
    tol = a.step / (T.N_TAPS - 1) + rounding
    assert abs(a.lsb - analog) <= tol, (f"TDC_TAP line {corner}: LSB from the code {a.lsb * 1e12:.3f} ps, "
                                        f"from the DO crossings {analog * 1e12:.3f} ps, apart by more "
                                        f"than {tol * 1e12:.3f} ps")


@pytest.mark.parametrize("corner", T.CORNERS)
def test_dnl_inl_bounded(analyses, corner):
    a = analyses[corner]
    assert len(a.dnl) == T.N_TAPS - 1 and len(a.inl) == T.N_TAPS
    # quantisation alone allows |DNL| up to step/LSB (< 1/3); the 0.5 LSB bound is a linearity
    # target, not a floor (ss measures |DNL| 0.46 with step/LSB 0.29)
    assert max(map(abs, a.dnl)) < 0.5 and max(map(abs, a.inl)) < 0.5, \
        f"TDC_TAP line {corner}: DNL {[round(x, 3) for x in a.dnl]}, INL {[round(x, 3) for x in a.inl]} LSB"


# ---- planted faults: copies of the real result, one defect each -----------------------------
def _mid_index(r):
    """A sweep point whose code is strictly between 1 and N_TAPS - 1."""
    return next(i for i, c in enumerate(r.codes) if 2 <= c <= T.N_TAPS - 2)


@pytest.mark.parametrize("corner", T.CORNERS)
def test_real_result_passes_check(sweep, corner):
    r = sweep[corner]
    assert T.check(r.dts, r.bits, r.levels, r.vdd).ok


@pytest.mark.parametrize("corner", T.CORNERS)
def test_planted_bubble_fails(sweep, corner):
    r = sweep[corner]
    bits = copy.deepcopy(r.bits)
    i = _mid_index(r)
    c = sum(bits[i])
    bits[i][c - 1], bits[i][c] = 0, 1          # 1..1 0 1 0..0: same count, a bubble
    assert not T.is_thermometer(bits[i])
    a = T.check(r.dts, bits)
    assert not a.ok and a.bubbles and a.bubbles[0][0] == r.dts[i]


@pytest.mark.parametrize("corner", T.CORNERS)
def test_planted_decreasing_step_fails(sweep, corner):
    r = sweep[corner]
    bits = copy.deepcopy(r.bits)
    i = _mid_index(r)
    j, c = i + 1, sum(bits[i]) - 1            # the next point reads one code below point i
    bits[j] = [1] * c + [0] * (T.N_TAPS - c)  # still a thermometer code, but lower
    a = T.check(r.dts, bits)
    assert not a.ok and not a.monotonic and not a.bubbles


def test_planted_coarse_step_fails(sweep):
    """Keeping every fourth point makes the step exceed a third of a tap: the check must refuse."""
    r = sweep[TT]
    a = T.check(r.dts[::4], r.bits[::4])
    assert not a.ok and not a.step_ok


def test_planted_unresolved_level_fails(sweep):
    r = sweep[TT]
    levels = copy.deepcopy(r.levels)
    levels[_mid_index(r)][0] = r.vdd / 2 + 0.05
    assert not T.check(r.dts, r.bits, levels, r.vdd).ok
