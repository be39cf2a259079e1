"""FILL_1: 1-site filler: met1 rails, wells and implants only, so rows stay continuous.

No li1 rail: a filler has nothing to strap to its rails."""
KIT = "fill_1"  # nearest kit cell, for comparisons
SITES = 1
FUNCTION = {}  # each output in Liberty syntax (views: Liberty, Verilog, logic check)


def draw(c):
    c.frame(li_rails=False)
