"""DCO proof (witrack.characterise.proofs.dco): ring of extracted wt333 cells, every code at the Liberty
corners tt_025C_1v80 and ss_100C_1v60, each step larger than twice the measured simulation noise.

Uses build/dco/results.json when it is newer than dco.py, the engine modules it runs on and the
extracted netlists it simulates; otherwise runs ngspice (both corners, ~minutes)."""

import re
from pathlib import Path

import pytest

from witrack.characterise.engine.corners import CornerError, corner, used_for
from witrack.characterise.engine.ports import pex_netlist
from witrack.characterise.proofs import dco as D

SS, TT = D.SLOWER


@pytest.fixture(scope="module")
def data():
    missing = [str(pex_netlist(D.LIB, c)) for c in D.CELLS if not pex_netlist(D.LIB, c).exists()]
    assert not missing, f"extracted netlists missing (`make dco` extracts them): {missing}"
    return D.cached_or_run(verbose=False)


# ---- pure checks (no simulation) ---------------------------------------------------------
def test_code_mapping_adds_one_load_every_fine_step():
    for f in range(1, 1 << D.FINE_BITS):
        a, b = D.fine_bits(f - 1), D.fine_bits(f)
        assert all(b[k] >= a[k] for k in a) and sum(b.values()) > sum(a.values())
    for code in range(D.N_CODES):
        c, f = D.split(code)
        assert code == (c << D.FINE_BITS) + f
        assert D.coarse_word(code) == "1" * c + "0" * (D.N_COARSE - c)


def test_monotonic_check_catches_swapped_codes():
    good = [1000e6 - 10e6 * k for k in range(D.N_CODES)]
    assert D.is_monotonic(good)
    for k in (0, 7, D.N_CODES // 2, D.N_CODES - 2):
        bad = list(good)
        bad[k], bad[k + 1] = bad[k + 1], bad[k]
        assert not D.is_monotonic(bad)
        assert D.monotonic_violations(bad) == [k]
    flat = list(good)
    flat[3] = flat[4]
    assert not D.is_monotonic(flat)   # strict: equal neighbours fail


def test_deck_instantiates_extracted_cells():
    sp = D.deck(TT, D.DECK_CODES[0])
    assert ".lib " in sp and sp.split(".lib ")[1].split()[1] == "tt" and ".temp 25" in sp
    assert "\nVdd vdd 0 1.8\n" in sp
    ss = D.deck(SS, D.DECK_CODES[0])
    assert ss.split(".lib ")[1].split()[1] == "ss" and ".temp 100" in ss and "\nVdd vdd 0 1.6\n" in ss
    for c in D.CELLS:
        assert f".include {pex_netlist(D.LIB, c)}" in sp
    assert sp.count(" wt333__nand2_1\n") == 1
    assert sp.count(" wt333__dly_trim2\n") == D.N_TRIM
    assert sp.count(" wt333__inv_1\n") == D.N_TRIM
    assert sp.count(" wt333__dly_coarse\n") == D.N_COARSE
    assert sp.count("\ntran ") == len(D.DECK_CODES[0]) * len(D.TMAXES)


def test_decks_split_the_codes_by_coarse_setting():
    """Every code is in exactly one deck of a corner, each deck holds one coarse setting, and
    its control block measures exactly its own codes at every max step (the merged results
    need every code once)."""
    assert sorted(c for codes in D.DECK_CODES for c in codes) == list(range(D.N_CODES))
    for k, codes in enumerate(D.DECK_CODES):
        assert {D.split(c)[0] for c in codes} == {k}
        sp = D.deck(TT, codes)
        assert sp.count("\ntran ") == len(codes) * len(D.TMAXES)
        measured = {int(c) for c in re.findall(r"^meas tran t0_c(\d+)_s0 ", sp, re.M)}
        assert measured == set(codes), (k, measured)


def test_deck_folders_are_apart():
    """Each deck (corner, coarse setting) runs in a folder of its own."""
    folders = [D.stem(c, k, Path("out")).parent for c in D.CORNERS for k in range(len(D.DECK_CODES))]
    assert len(set(folders)) == len(folders)


# ---- simulated results -------------------------------------------------------------------
@pytest.mark.parametrize("corner", D.CORNERS)
def test_every_code_simulated(data, corner):
    pts = data["corners"][corner]
    assert sorted(p["code"] for p in pts) == list(range(D.N_CODES))


@pytest.mark.parametrize("corner", D.CORNERS)
def test_monotonic(data, corner):
    f = D.freqs(data, corner)
    assert D.is_monotonic(f), f"{corner}: f(code+1) >= f(code) at codes {D.monotonic_violations(f)}"


@pytest.mark.parametrize("corner", D.CORNERS)
def test_planted_swap_in_real_table_fails(data, corner):
    f = D.freqs(data, corner)
    for k in (0, (1 << D.FINE_BITS) - 1, D.N_CODES - 2):   # inside fine, across coarse, last
        bad = list(f)
        bad[k], bad[k + 1] = bad[k + 1], bad[k]
        assert not D.is_monotonic(bad), k


def test_ss_slower_than_tt(data):
    tt, ss = D.freqs(data, TT), D.freqs(data, SS)
    slow = [k for k in range(D.N_CODES) if not ss[k] < tt[k]]
    assert not slow, f"ss not slower than tt at codes {slow}"


@pytest.mark.parametrize("corner", D.CORNERS)
def test_plausible(data, corner):
    """Frequency in a sanity range; energy per cycle above what charging the extracted rail
    capacitance of the ring's swinging nodes alone draws (D.energy_floor), below a sanity
    ceiling of 10 pJ."""
    lo, hi = D.F_RANGE
    e_min = D.energy_floor(corner)
    for p in data["corners"][corner]:
        where = f"DCO ring {corner} code {p['code']} (C {p['coarse']}, F {p['fine']})"
        assert lo < p["freq"] < hi, \
            f"{where}: f {p['freq'] / 1e6:.2f} MHz outside {lo / 1e6:g}..{hi / 1e6:g} MHz"
        assert e_min < p["energy"] < 10e-12, (f"{where}: {p['energy'] * 1e15:.1f} fJ per cycle "
                                             f"(floor: extracted rail C of the ring nodes x VDD^2 = "
                                             f"{e_min * 1e15:.1f} fJ)")


def test_proof_corners_from_the_table():
    """The proof runs at the table's corners of use `proof`, and its per-corner settings cover
    exactly those; a name the table does not have is refused."""
    assert D.CORNERS == used_for("proof") == (TT, SS)
    assert set(D.TSTOP) == set(D.CORNERS)
    assert (corner(SS).section, corner(SS).temp, corner(SS).vdd) == ("ss", 100, 1.6)
    assert (corner(TT).section, corner(TT).temp, corner(TT).vdd) == ("tt", 25, 1.8)
    with pytest.raises(CornerError):
        corner("ss")


@pytest.mark.parametrize("corner", D.CORNERS)
def test_noise_is_measured(data, corner):
    """The second max-step run is real: its steps differ from the first run's by more than the
    printing of `meas` alone can make them differ (D.print_noise), and by less than 1 % of f
    (a sanity ceiling: the real criterion is every step > 2 x noise)."""
    n = D.noise(data, corner)
    f = D.freqs(data, corner)
    floor = D.print_noise(data, corner)
    assert floor < n < 0.01 * min(f), (f"DCO ring {corner}: step noise {n / 1e3:.3f} kHz, printing "
                                       f"floor {floor / 1e3:.3f} kHz, 1 % of f {0.01 * min(f) / 1e3:.0f} kHz")


@pytest.mark.parametrize("corner", D.CORNERS)
def test_every_step_exceeds_twice_the_noise(data, corner):
    f = D.freqs(data, corner)
    need = D.margin(data, corner)
    weak = D.weak_steps(f, need)
    assert not weak, (f"{corner}: steps at codes {weak} not above 2 x noise = {need / 1e6:.3f} MHz: "
                      f"{[round(D.steps(f)[k] / 1e6, 3) for k in weak]}")


@pytest.mark.parametrize("corner", D.CORNERS)
def test_planted_small_step_fails(data, corner):
    """A step shrunk to the noise (still monotonic) is refused by the noise margin."""
    f = D.freqs(data, corner)
    n = D.noise(data, corner)
    k = 1
    bad = list(f)
    bad[k + 1] = bad[k] - n
    assert D.is_monotonic(bad[: k + 2]) and k in D.weak_steps(bad, D.margin(data, corner))
