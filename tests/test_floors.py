"""Floors of the checks on simulated figures (witrack.characterise.engine.floors) and the checks that
use them (bench.leakages, seqbench.held).

The leakage floor is gmin x VDD / 2, taken from the deck's own option line and the corner's
supply. A supply current below the floor is written as 0. A current beyond it flowing back
into VPWR raises, and the message names the cell, the corner and the state. The figures fed
in here were measured by `make liberty`: TIEHI's residue at ss_100C_1v60 (2.08e-17 A =
3 x 2^-57, of either sign along the transient), INV_1's leakage with A low at tt_025C_1v80
(3.25e-14 A), NAND2_1's with A and B low at tt (4.91e-15 A), and NAND3_1's with every input
low at tt (3.87e-15 A), the smallest real leakage of the library.
"""
from __future__ import annotations

import pytest

from witrack.characterise.engine import floors
from witrack.characterise.engine.corners import Corner, corner
from witrack.characterise.liberty import bench as B, seqbench

TT, SS = corner("tt_025C_1v80"), corner("ss_100C_1v60")
TIEHI_RESIDUE = 2.08e-17     # A, TIEHI at ss_100C_1v60
INV_1_A_LOW = 3.25e-14       # A, INV_1 !A at tt_025C_1v80
NAND2_1_STACK = 4.91e-15     # A, NAND2_1 !A&!B at tt_025C_1v80
NAND3_1_STACK = 3.87e-15     # A, NAND3_1 !A&!B&!C at tt_025C_1v80: the smallest


def leak_bench(cell: str, corner: Corner) -> B.Deck:
    """A leakage bench as bench.leak_deck makes it (title, options), without its instances:
    leakages reads only the measurements, the cell, the corner and the options."""
    return B.Deck(cell, corner, "leak", options=B.LEAK_OPTIONS)


def drawn(current: float) -> float:
    """The `meas avg i(vdd)` value of a supply that delivers `current` into the cell (ngspice
    counts current into a source's + terminal as positive)."""
    return -current


def test_option_reads_the_deck_or_the_default():
    assert floors.option(B.LEAK_OPTIONS, "gmin") == 1e-15
    assert floors.option(B.OPTIONS, "gmin") == 1e-12          # not set: ngspice's default
    assert floors.option(".option reltol=1e-4", "reltol") == 1e-4
    assert floors.option(B.OPTIONS, "abstol") == 1e-12


@pytest.mark.parametrize("corner", [TT, SS], ids=lambda c: c.name)
def test_leak_floor_is_gmin_times_vdd_over_2(corner):
    deck = leak_bench("inv_1", corner)
    floor = floors.leak_floor(deck.options, corner.vdd)
    assert floor == pytest.approx(1e-15 * corner.vdd / 2, rel=1e-12)
    assert floor == pytest.approx({"tt_025C_1v80": 9e-16, "ss_100C_1v60": 8e-16}[corner.name], rel=1e-12)
    # it follows the deck: ten times the gmin, ten times the floor
    assert floors.leak_floor(deck.options.replace("gmin=1e-15", "gmin=1e-14"), corner.vdd) == \
        pytest.approx(10 * floor, rel=1e-12)


def test_floor_separates_the_residue_from_the_smallest_leakage():
    """The measured residue lies below the floor at both corners (38 x below at ss), and the
    smallest real leakage (NAND3_1's stack at tt) lies above it (4.3 x)."""
    assert floors.leak_floor(B.LEAK_OPTIONS, SS.vdd) / TIEHI_RESIDUE == pytest.approx(38.5, rel=1e-3)
    assert floors.leak_floor(B.LEAK_OPTIONS, TT.vdd) / TIEHI_RESIDUE == pytest.approx(43.3, rel=1e-3)
    assert NAND3_1_STACK / floors.leak_floor(B.LEAK_OPTIONS, TT.vdd) == pytest.approx(4.3, rel=1e-3)


def test_residue_of_either_sign_is_written_as_zero():
    deck = leak_bench("tiehi", SS)
    for i in (TIEHI_RESIDUE, -TIEHI_RESIDUE):
        assert B.leakages({"l_v0": drawn(i)}, deck, [{}]) == [("", 0.0)]


def test_real_leakage_is_kept():
    deck = leak_bench("inv_1", TT)
    (state, nw), = B.leakages({"l_v0": drawn(INV_1_A_LOW)}, deck, [{"A": 0}])
    assert state == "!A" and nw == pytest.approx(1.8 * INV_1_A_LOW * 1e9, rel=1e-12)
    deck = leak_bench("nand2_1", TT)
    vecs = [{"A": 0, "B": 0}, {"A": 1, "B": 1}]
    out = B.leakages({"l_v0": drawn(NAND2_1_STACK), "l_v1": drawn(1e-12)}, deck, vecs)
    assert out == [("!A&!B", pytest.approx(1.8 * NAND2_1_STACK * 1e9, rel=1e-12)),
                   ("A&B", pytest.approx(1.8 * 1e-12 * 1e9, rel=1e-12))]


def test_current_back_into_vpwr_names_cell_corner_and_state():
    deck = leak_bench("nand2_1", SS)
    vecs = [{"A": 0, "B": 0}, {"A": 0, "B": 1}]
    with pytest.raises(RuntimeError) as e:
        B.leakages({"l_v0": drawn(1e-12), "l_v1": drawn(-INV_1_A_LOW)}, deck, vecs)
    msg = str(e.value)
    assert msg.startswith("wt333__nand2_1 ss_100C_1v60 leak: state !A&B returns 3.25e-14 A to VPWR"), msg
    assert "8e-16 A" in msg, msg
    # a cell without inputs still says which state: its only one
    with pytest.raises(RuntimeError, match=r"^wt333__tiehi tt_025C_1v80 leak: state \(no inputs\) returns"):
        B.leakages({"l_v0": drawn(-INV_1_A_LOW)}, leak_bench("tiehi", TT), [{}])


def test_missing_measurement_names_cell_corner_and_bench():
    with pytest.raises(B.MissingMeasurement,
                       match=r"^wt333__inv_1 tt_025C_1v80 leak: measurement l_v0 missing"):
        B.leakages({}, leak_bench("inv_1", TT), [{"A": 0}])


def test_settled_tolerance_is_reltol_times_kt_over_q():
    kt_q = 8.617333262e-5 * 298.15
    assert floors.settled_tol(B.LEAK_OPTIONS, 25.0) == pytest.approx(1e-3 * kt_q, rel=1e-12)
    assert floors.settled_tol(B.LEAK_OPTIONS, 100.0) == pytest.approx(3.2156e-5, rel=1e-4)


def test_printed_is_half_the_last_digit():
    assert floors.printed(4.277481e-09) == pytest.approx(5e-16)      # meas: 7 digits
    assert floors.printed(3.975e-09, 5) == pytest.approx(5e-14)     # '.4e' in a deck
    assert floors.printed(0.0) == 0.0


def test_energy_floor_is_abstol_vdd_window():
    assert floors.energy_floor(B.OPTIONS, 1.8, 4e-9) == pytest.approx(1e-12 * 1.8 * 4e-9, rel=1e-12)


def test_unsettled_flop_state_names_cell_corner_and_state():
    """seqbench.held: Q at 8.7 nV from its rail (what the flops read) passes; Q 40 uV off, beyond
    RELTOL x kT/q (26 uV at 25 C), is a state that has not settled."""
    deck = B.Deck("dffr_1", TT, "flop leak", options=B.LEAK_OPTIONS)
    states = [{"D": 0, "CLK": 0, "RESET_B": 1, "Q": 0}, {"D": 1, "CLK": 0, "RESET_B": 1, "Q": 1}]
    seqbench.held({"q_v0": 8.7e-9, "q_v1": 1.8 - 8.7e-9}, deck, states, "Q")
    with pytest.raises(RuntimeError) as e:
        seqbench.held({"q_v0": 8.7e-9, "q_v1": 1.8 - 40e-6}, deck, states, "Q")
    msg = str(e.value)
    assert msg.startswith("wt333__dffr_1 tt_025C_1v80 flop leak: states not held") and \
        "D&!CLK&RESET_B&Q: Q = 1.79996 V" in msg and "!D&!CLK" not in msg, msg
