"""Energy report: complete, figures above their simulator floors, reproducible, and a bench that
can fail.

Needs the results of `make energy` (build/energy/); the planted-fault test runs ngspice once.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from witrack import ROOT, cells as cells_mod, kit
from witrack.characterise.engine import floors
from witrack.characterise.engine.corners import used_for
from witrack.characterise.engine.ports import pex_netlist
from witrack.characterise.proofs import energy, energy_report as er
from witrack.committed import gen_path

RESULTS = ROOT / "build" / "energy"


@pytest.fixture(scope="module")
def res():
    return er.results(RESULTS)


def test_logic_cells_are_the_switching_ones():
    cells = er.logic_cells()
    assert {"inv_1", "nand2_1", "dffr_1", "tdc_tap", "einv_1", "dly_coarse"} <= set(cells)
    assert not {"tap", "fill_1", "tiehi", "tielo"} & set(cells)


def test_arcs_follow_the_cell_logic():
    ports = ["VPB", "VNB", "A", "B", "Y", "VGND", "VPWR"]
    a = energy.find_arc("nand2_1", energy.signal_pins("nand2_1", ports)[0])
    assert (a.pin, a.out, a.side, a.inverting) == ("A", "Y", {"B": 1}, True)
    ins = ["A", "TE"]
    a = energy.find_arc("einv_1", ins)
    assert a.side == {"TE": 1} and a.inverting and a.others == {}
    # FA_1: A -> COUT with B = 0, CIN = 1; SUM switches the other way on the same edge
    a = energy.find_arc("fa_1", ["A", "B", "CIN"])
    assert (a.pin, a.out, a.side, a.inverting, a.others) == (
        "A", "COUT", {"B": 0, "CIN": 1}, False, {"SUM": False})


def test_two_switching_outputs_take_both_loads_off():
    """The internal energy of an event that switches two outputs removes both loads' C V^2 / 2,
    and the kit figure adds both outputs' internal_power (COUT rising, SUM falling)."""
    arc = {"pin": "A", "out": "COUT", "side": {"B": 0, "CIN": 1}, "inverting": False,
           "flop": False, "others": {"SUM": False}}
    r = energy.Result("wt333", "fa_1", "tt_025C_1v80", 1.8, 25, energy.SLEW, energy.LOAD, arc, 50e-15, 40e-15)
    h = 0.5 * energy.LOAD * 1.8 ** 2
    assert r.internal()[:2] == pytest.approx((50e-15 - 2 * h, 40e-15 - 2 * h))
    both = er.kit_figure("fa_1", "hd", "tt_025C_1v80", arc)
    one = er.kit_figure("fa_1", "hd", "tt_025C_1v80", {**arc, "others": {}})
    assert both.rise > one.rise and both.fall > one.fall and "SUM<-A" in both.source


def test_kit_corners_are_the_kits():
    """The energy corners the kit has a Liberty at get the kit columns; ss at 1.80 V is ours only."""
    assert er.kit_corners() == ("tt_025C_1v80", "ss_100C_1v60")
    assert er.own_corners() == ("ss_100C_1v80",)
    assert set(er.kit_corners()) | set(er.own_corners()) == set(used_for("energy"))


def test_every_logic_cell_has_all_columns_at_both_corners(res):
    text = gen_path("reports/energy.md").read_text()
    hs_ss = kit.liberty("hs", "ss_100C_1v60")
    assert not hs_ss.exists(), f"{hs_ss} exists now: report the hs column at ss"
    for corner in er.kit_corners():
        sec = text.split(f"## {corner}:")[1].split("\n## ")[0]
        internal = sec.split("Internal energy")[1].split("Leakage")[0]
        for cell in er.logic_cells():
            row = re.search(rf"^\| {cell} \| [^|]+ \|(.*)\|$", internal, re.M)
            assert row, f"{corner}: no internal-energy row for {cell}"
            cols = [c.strip() for c in row.group(1).split("|")]
            assert len(cols) == 4, (corner, cell, cols)
            # ours (wt272, wt333), kit hd, kit hs; a special cell has no kit twin (KIT = None),
            # and the kit hs ships no ss Liberty
            twin = cells_mod.kit_name(cell) is not None
            want_na = [False, False, not twin, corner != "tt_025C_1v80" or not twin]
            for c, na in zip(cols, want_na):
                assert (c == "n/a") == na, (corner, cell, cols)
                if not na:
                    assert re.fullmatch(r"-?[\d.]+ / -?[\d.]+ / \*\*[\d.]+\*\*", c), (cell, c)


def windows(r: energy.Result) -> float:
    """s: the length of the longest energy window of the result's bench (a flop's windows start
    LEAD before its clock edge and run WIN after it; a combinational cell's are WIN long)."""
    return energy.WIN + (energy.LEAD if r.arc["flop"] else 0.0)


def test_figures_above_their_floors(res):
    """Energies exceed what ngspice's current tolerance alone integrates over their window
    (floors.energy_floor: ABSTOL x VDD x window); every leakage state exceeds the least power
    of a state with a channel path between the rails (floors.leak_floor x VDD: gmin x VDD^2 / 2
    at the bench's gmin). Each message names the library, cell, corner and edge or state."""
    for (lib, corner, cell), r in res.items():
        where = f"{lib}__{cell} {corner} arc {r.arc['pin']}->{r.arc['out']}"
        e_floor = floors.energy_floor(energy.OPTIONS, r.vdd, windows(r))
        for what, e in (("E rise", r.e_rise), ("E mean", r.e_mean), ("internal E mean", r.internal()[2])):
            assert e > e_floor, f"{where}: {what} {e:.3g} J not above ABSTOL x VDD x window = {e_floor:.3g} J"
        p_floor = floors.leak_floor(energy.OPTIONS, r.vdd) * r.vdd
        for state, p in r.leak_states.items():
            assert p > p_floor, (f"{lib}__{cell} {corner} state {state}: leakage {p:.3g} W not above "
                                 f"gmin x VDD^2 / 2 = {p_floor:.3g} W")
        for fam in ("hd", "hs"):
            k = er.kit_figure(cell, fam, corner, r.arc)
            assert k is None or (k.mean > 0 and k.leakage > 0), (fam, corner, cell)


def test_wt333_close_to_wt272(res):
    for corner in used_for("energy"):
        for cell, q in er.ratios(res, corner).items():
            assert 1 / er.FAIR_RATIO <= q <= er.FAIR_RATIO, (corner, cell, q)


def test_report_is_fresh(res):
    assert gen_path("reports/energy.md").read_text() == er.report(res), \
        "reports/energy.md differs from the results: run `make reports/energy.md`"


def doubled_devices(src: Path, dst: Path) -> Path:
    """A copy of an extracted netlist with every transistor instantiated twice."""
    out = []
    for line in src.read_text().splitlines():
        out.append(line)
        if re.match(r"^X\d+\s", line):
            out.append(line.replace(line.split()[0], line.split()[0] + "_dup", 1))
    dst.write_text("\n".join(out) + "\n")
    return dst


def test_planted_fault_moves_the_energy(tmp_path, res):
    """A netlist with doubled devices (twice the self-load) must measure clearly higher."""
    bad = doubled_devices(pex_netlist("wt333", "inv_1"), tmp_path / "wt333__inv_1.spice")
    assert bad.read_text().count("_dup ") == 2
    r = energy.measure(bad, "wt333", "inv_1", "tt_025C_1v80", tmp_path)
    good = res["wt333", "tt_025C_1v80", "inv_1"]
    assert r.internal()[2] > 1.3 * good.internal()[2], (r.internal(), good.internal())
