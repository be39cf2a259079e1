"""DFFR_1: rising-edge D flip-flop, active-low asynchronous reset; Q = D sampled at CLK rise,
Q = 0 while RESET_B = 0. Master-slave, transmission-gate input, NAND2 reset in both latch loops;
the column table, topology and tracks are in cells/_dff/__init__.py (shared with tdc_tap).

Pins: CLK (track at c0), D (n contact right of the c1|c2 break), RESET_B (c6, poly bar to c7),
Q (the output inverter's n and p drains, one vertical li1 strip).
"""
from witrack.cells import shared

_dff = shared("dff")

KIT = "dfrtp_1"  # nearest kit cell, for comparisons
SITES = 26
FUNCTION = {"Q": "IQ"}  # each output in Liberty syntax (views: Liberty, Verilog, logic check)
FLOP = {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}  # Liberty ff group (state IQ)


def draw(c):
    c.frame()
    cols, nrow, prow, tracks = _dff.flop_spec("D")
    pins = {"CLK": ("g", 0), "D": ("n", 2, "R"), "RESET_B": ("g", 6), "Q": ("v", 14, "R")}
    _dff.draw_matrix(c, cols, nrow, prow, tracks, pins, bars=[(6, 7)], contactless=[7],
                     wp=_dff.FLOP_WP)
