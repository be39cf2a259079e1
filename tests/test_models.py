"""The FET and diode model loading (witrack.characterise.engine.models.spice_setup) simulates exactly like the
kit's whole `.lib sky130.lib.spice <section>` at every Liberty corner of the table: every bench relies on it."""
from __future__ import annotations

import pytest

from witrack.characterise.engine import ngspice
from witrack.characterise.engine.corners import corner, used_for
from witrack.characterise.engine.models import spice_setup, pdk_lib
from witrack.characterise.engine.ports import pex_netlist, pex_ports

LIB = "wt333"


def whole_section(section: str) -> str:
    """The kit's whole section, loaded the usual way, in a deck as single-threaded as ours
    (spice_setup starts with the same option line): the two decks differ only in the models."""
    return f".options num_threads=1\n.lib {pdk_lib()} {section}"


def deck(load: str, section: str, vdd: float, temp: float) -> str:
    """An extracted NAND2_1 (nfet_01v8 stack, pfet_01v8_hvt pair): both output edges, their
    delays, the supply charge and a static current."""
    conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "A": "a", "B": "vdd", "Y": "y"}
    nodes = " ".join(conn.get(p, f"n_{p}") for p in pex_ports(LIB, "nand2_1"))
    return "\n".join([
        f"* model check {section}", load, f".temp {temp}", ".option nomod klu",
        f".include {pex_netlist(LIB, 'nand2_1')}", f"Vdd vdd 0 {vdd}",
        f"Va a 0 PWL(0 0 0.2n 0 0.3n {vdd} 2.2n {vdd} 2.3n 0)",
        f"X1 {nodes} {LIB}__nand2_1", "C1 y 0 5f", ".control", "tran 2p 4.2n 0 5p",
        f"meas tran dfall trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1",
        f"meas tran drise trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1",
        "meas tran q integ i(vdd) from=0 to=4.2n",
        "meas tran ileak avg i(vdd) from=1.5n to=2.1n", "quit", ".endc", ".end", ""])


def run(text: str, tmp_path, name: str, need: set[str]) -> dict[str, float]:
    """The deck's measurements, run as every bench runs its decks (engine.ngspice.simulate), so
    the two loadings are compared under the benches' own runner; `need` must all be there."""
    m = ngspice.simulate(text, tmp_path / name)
    assert need <= set(m), (tmp_path / f"{name}.log").read_text()[-2000:]
    return m


@pytest.mark.parametrize("name", used_for("liberty"))
def test_fet_models_equal_whole_section(name, tmp_path):
    c = corner(name)
    section, vdd, temp = c.section, c.vdd, c.temp
    need = {"dfall", "drise", "q", "ileak"}
    whole = run(deck(whole_section(section), section, vdd, temp), tmp_path, "whole", need)
    fets = run(deck(spice_setup(section), section, vdd, temp), tmp_path, "fets", need)
    for k in ("dfall", "drise", "q", "ileak"):
        assert fets[k] == pytest.approx(whole[k], rel=1e-9, abs=0), k
    assert 10e-12 < whole["dfall"] < 500e-12 and whole["ileak"] < 0   # a real, working cell


def test_unknown_section_named():
    with pytest.raises(ValueError, match=r"no section \.lib nokit"):
        spice_setup("nokit")


def diode_deck(load: str, temp: float) -> str:
    """The extracted DIODE cell swept from 0.7 V forward to 1.8 V reverse (DIODE against VNB)."""
    conn = {"VPWR": "0", "VPB": "0", "VGND": "0", "VNB": "0", "DIODE": "d"}
    nodes = " ".join(conn[p] for p in pex_ports(LIB, "diode"))
    return "\n".join([
        "* diode model check", load, f".temp {temp}", f".include {pex_netlist(LIB, 'diode')}",
        "Vd d 0 0", f"X1 {nodes} {LIB}__diode", ".control", "dc Vd -0.7 1.8 0.05",
        "meas dc ifwd find i(vd) at=-0.7", "meas dc irev find i(vd) at=1.8",
        "meas dc ihalf find i(vd) at=-0.35", "meas dc q integ i(vd) from=-0.7 to=1.8", "quit",
        ".endc", ".end", ""])


@pytest.mark.parametrize("name", used_for("liberty"))
def test_diode_model_equals_whole_section(name, tmp_path):
    """The antenna diode of the extracted DIODE cell (area and perimeter in the model's um units,
    witrack.signoff.magic.diode_units): the same current with our loading and the whole section,
    and a real junction: microamps forward at 0.7 V, below 10 pA (ngspice's gmin) reverse."""
    section, temp = corner(name).section, corner(name).temp
    need = {"ifwd", "irev", "ihalf"}
    whole = run(diode_deck(whole_section(section), temp), tmp_path, "whole", need)
    ours = run(diode_deck(spice_setup(section), temp), tmp_path, "ours", need)
    for k in ("ifwd", "irev", "ihalf"):
        assert ours[k] == pytest.approx(whole[k], rel=1e-9, abs=0), k
    assert 0.5e-6 < whole["ifwd"] < 1e-3 and abs(whole["irev"]) < 10e-12
