"""The flip-flops against their kit twins (issue 11): D pin capacitance within 1.5 x the kit hd
twin's, CLK->Q within 1.3 x the kit hs twin's.

Definitions (the same for ours and the kit's, read with witrack.liberty from the tt Liberty
files): D capacitance = the pin's `capacitance` attribute; CLK->Q = max(cell_rise, cell_fall)
of the rising_edge arc CLK->Q, interpolated at CLK transition SLEW and Q load LOAD. Ours come
from the committed lib/wt333__tt_025C_1v80.lib; the kit's from the kit Liberty in place.
"""
from __future__ import annotations

import pytest

from witrack import ROOT, cells, liberty
from witrack.committed import gen_path
from witrack.kit import liberty as kit_lib

CORNER = "tt_025C_1v80"
OURS = gen_path(f"lib/wt333__{CORNER}.lib")
SLEW, LOAD = 0.1, 0.005          # ns, pF
CAP_RATIO, CLKQ_RATIO = 1.5, 1.3
FLOPS = ("dffr_1", "dff_1")      # the twins come from each script's KIT


def clk_to_q(path, cell: str) -> tuple[float, float]:
    """(cell_rise, cell_fall) of CLK->Q in ns at (SLEW, LOAD)."""
    head, g = liberty.read_header(path), liberty.read_cell(path, cell)
    unit = liberty.time_unit_ns(head)
    (t,) = [t for t in g.get("pin", "Q").all("timing")
            if t.attrs.get("related_pin") == "CLK" and t.attrs.get("timing_type") == "rising_edge"]
    return tuple(liberty.table(t.all(f"cell_{e}")[0], head).at(
        input_net_transition=SLEW, total_output_net_capacitance=LOAD) * unit for e in ("rise", "fall"))


def d_cap(path, cell: str) -> float:
    """D pin capacitance in pF."""
    head = liberty.read_header(path)
    unit = str(head.attrs.get("capacitive_load_unit", ["1", "pf"]))
    assert "pf" in unit.lower(), unit
    return float(liberty.read_cell(path, cell).get("pin", "D").attrs["capacitance"])


def test_kit_figures_are_the_ones_of_the_brief():
    """The reading itself: kit hs dfrtp_1 CLK->Q 0.2112 / 0.2131 ns, kit hd dfrtp_1 D 1.977 fF."""
    hs, hd = kit_lib("hs", "tt_025C_1v80"), kit_lib("hd", "tt_025C_1v80")
    r, f = clk_to_q(hs, "sky130_fd_sc_hs__dfrtp_1")
    assert abs(r - 0.2112) < 5e-4 and abs(f - 0.2131) < 5e-4, (r, f)
    assert abs(d_cap(hd, "sky130_fd_sc_hd__dfrtp_1") - 0.001977) < 1e-6


@pytest.mark.parametrize("cell", FLOPS)
def test_d_capacitance_within_1_5x_kit_hd(cell):
    kit = cells.kit_name(cell)
    ours = d_cap(OURS, f"wt333__{cell}")
    limit = CAP_RATIO * d_cap(kit_lib("hd", CORNER), f"sky130_fd_sc_hd__{kit}")
    assert ours <= limit, f"{cell} {CORNER} pin D: {ours * 1e3:.3f} fF > {limit * 1e3:.3f} fF (1.5 x hd {kit})"


@pytest.mark.parametrize("cell", FLOPS)
def test_clk_to_q_within_1_3x_kit_hs(cell):
    kit = cells.kit_name(cell)
    ours = max(clk_to_q(OURS, f"wt333__{cell}"))
    limit = CLKQ_RATIO * max(clk_to_q(kit_lib("hs", CORNER), f"sky130_fd_sc_hs__{kit}"))
    assert ours <= limit, (f"{cell} {CORNER} CLK->Q at {SLEW} ns, {LOAD} pF: {ours:.4f} ns > "
                           f"{limit:.4f} ns (1.3 x hs {kit})")
