"""FILL_8: 8-site filler: met1 rails, wells and implants only, so rows stay continuous.

No li1 rail: a filler has nothing to strap to its rails."""
KIT = "fill_8"  # nearest kit cell, for comparisons
SITES = 8
FUNCTION = {}  # each output in Liberty syntax (views: Liberty, Verilog, logic check)


def draw(c):
    c.frame(li_rails=False)
