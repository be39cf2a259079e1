"""The FET and diode model loading (witrack.characterise.proofs.sizing.spice_setup) simulates exactly like the
kit's whole `.lib sky130.lib.spice <section>`: every bench relies on it."""
from __future__ import annotations

import re
import shutil
import subprocess

import pytest

from witrack.characterise import pex_netlist, pex_ports
from witrack.characterise.proofs.sizing import spice_setup, pdk_lib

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


def run(text: str, tmp_path, name: str) -> dict[str, float]:
    sp = tmp_path / f"{name}.sp"
    sp.write_text(text)
    r = subprocess.run([shutil.which("ngspice"), "-n", "-b", str(sp)], stdin=subprocess.DEVNULL,
                       capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    m = {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)}
    assert {"dfall", "drise", "q", "ileak"} <= set(m), r.stdout[-2000:]
    return m


@pytest.mark.parametrize("section,vdd,temp", [("tt", 1.8, 25), ("ss", 1.6, 100)])
def test_fet_models_equal_whole_section(section, vdd, temp, tmp_path):
    whole = run(deck(whole_section(section), section, vdd, temp), tmp_path, "whole")
    fets = run(deck(spice_setup(section), section, vdd, temp), tmp_path, "fets")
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


def run_diode(text: str, tmp_path, name: str) -> dict[str, float]:
    sp = tmp_path / f"{name}.sp"
    sp.write_text(text)
    r = subprocess.run([shutil.which("ngspice"), "-n", "-b", str(sp)], stdin=subprocess.DEVNULL,
                       capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    m = {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)}
    assert {"ifwd", "irev", "ihalf"} <= set(m), r.stdout[-2000:]
    return m


@pytest.mark.parametrize("section,temp", [("tt", 25), ("ss", 100)])
def test_diode_model_equals_whole_section(section, temp, tmp_path):
    """The antenna diode of the extracted DIODE cell (area and perimeter in the model's um units,
    witrack.signoff.magic.diode_units): the same current with our loading and the whole section,
    and a real junction: microamps forward at 0.7 V, below 10 pA (ngspice's gmin) reverse."""
    whole = run_diode(diode_deck(whole_section(section), temp), tmp_path, "whole")
    ours = run_diode(diode_deck(spice_setup(section), temp), tmp_path, "ours")
    for k in ("ifwd", "irev", "ihalf"):
        assert ours[k] == pytest.approx(whole[k], rel=1e-9, abs=0), k
    assert 0.5e-6 < whole["ifwd"] < 1e-3 and abs(whole["irev"]) < 10e-12
