"""The buffer family (issue 11): density against the kit twins, the shared two-stage drawing's
arrangement, and the figures that tell CLKBUF_8 from BUF_8 (committed tt Liberty).

Reads lef/ and lib/ (run `make` first) and the kit LEFs in place."""
import re

import pytest

from witrack import ROOT, cells, kit, liberty, retarget
from witrack.committed import gen_path

BUFFERS = ["buf_1", "buf_2", "buf_4", "buf_8", "clkbuf_1", "clkbuf_4", "clkbuf_8"]
HD_LEF = kit.lef("hd")
HS_LEF = kit.lef("hs")
TT = gen_path("lib/wt333__tt_025C_1v80.lib")
fingers = cells.shared("fingers")


def script(name):
    return cells._script(name)


def wt333_sites(name: str) -> int:
    text = gen_path("lef/wt333.lef").read_text()
    m = re.search(rf"MACRO wt333__{name}\b.*?SIZE ([0-9.]+) BY", text, re.S)
    assert m, f"wt333__{name} not in lef/wt333.lef"
    return round(float(m.group(1)) / 0.48)


@pytest.mark.parametrize("name", BUFFERS)
def test_no_wider_than_the_kit(name):
    """wt272 SITES <= the hd twin in 0.46 um sites; wt333 <= the hs twin in 0.48 um sites."""
    kit = script(name).KIT
    hd = retarget.kit_width(f"sky130_fd_sc_hd__{kit}", HD_LEF)
    hs = retarget.kit_width(f"sky130_fd_sc_hs__{kit}", HS_LEF)
    assert hd and hs, f"kit twin {kit} not in the kit LEFs"
    assert script(name).SITES <= round(hd / 0.46), (name, script(name).SITES, hd)
    assert wt333_sites(name) <= round(hs / 0.48), (name, wt333_sites(name), hs)


def test_gap_nets():
    """Drains alternate with rails in each stage; the stages share one rail contact."""
    assert fingers.stage_nets(1, 1) == ["nd", "rail", "X"]
    assert fingers.stage_nets(1, 2) == ["nd", "rail", "X", "rail"]
    assert fingers.stage_nets(2, 8) == ["rail", "nd", "rail"] + ["X", "rail"] * 4
    assert fingers.stage_nets(3, 4) == ["nd", "rail", "nd", "rail", "X", "rail", "X", "rail"]


@pytest.mark.parametrize("name", BUFFERS)
def test_cdl_has_the_stages_the_script_draws(name):
    """k1 fingers of each kind gated by A, k2 gated by nd, as STAGES says."""
    k1, k2 = script(name).STAGES
    devs = [line.split() for line in (ROOT / "cells" / f"{name}.cdl").read_text().splitlines()
            if line.startswith("X")]
    count = lambda gate, kind: sum(1 for d in devs if d[2] == gate and kind in d[5])
    assert (count("A", "nfet"), count("A", "pfet"), count("nd", "nfet"), count("nd", "pfet")) == (k1, k1, k2, k2)
    assert len(devs) == 2 * (k1 + k2)


def mid_delay_and_cap(cell: str) -> tuple[float, float]:
    """(mean of cell_rise and cell_fall at the table's middle point in ns, input capacitance pF)."""
    g = liberty.read_cell(TT, f"wt333__{cell}")
    pin_a = next(p for p in g.all("pin") if p.name == "A")
    x = next(p for p in g.all("pin") if p.name == "X")
    t = x.all("timing")[0]
    d = [liberty.mid(t.all(k)[0]) for k in ("cell_rise", "cell_fall")]
    return sum(d) / 2, float(pin_a.attrs["capacitance"])


def test_clkbuf_8_trades_delay_for_input_load():
    """CLKBUF_8 (stage ratio 4) loads its clock net less than BUF_8 (ratio 8/3) and is slower:
    the reason for the two cells."""
    (d_buf, c_buf), (d_clk, c_clk) = mid_delay_and_cap("buf_8"), mid_delay_and_cap("clkbuf_8")
    assert c_clk < 0.8 * c_buf, (c_clk, c_buf)
    assert d_buf < d_clk, (d_buf, d_clk)
