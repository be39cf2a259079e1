"""The geometry of the energy windows: how long after an edge's start a window ends, and what
has to hold at its end.

A transient's cost is its time steps, and the step is held small while an edge is in flight, so
a window longer than the edge needs is paid step by step. The arc benches therefore end each
window in the run (`engine.sweep`): the transient stops once the output is within S.settle x VDD
of its rail (`settle_level`) and goes on to the window that settling time gives (`window`: the
last quarter, which `bench.settled` checks, starts after the output has settled by the margin).
An internal node can outlast the output; a window whose last quarter still draws from the
supply is doubled in the same run, at most RETRIES times.
"""
from __future__ import annotations

from witrack.characterise.engine.corners import Corner
from witrack.characterise.engine.settings import LIBERTY as S

QUARTER = 0.75
"""Where the last quarter of a window starts (the settle test checks the energy after it)."""
MARGIN = 1.15
"""Safety factor on a measured settling time."""
FIRST = 2
"""A window's first guess, in corner windows, where nothing measured sets it (the benches with
one window per edge, and the longest an arc's run waits for its output to settle, see
arcsweep.TSTOP)."""
RETRIES = 3
"""Doublings of a window that has not settled."""
STRETCH = (2, 4, 8)
"""Windows of the benches that keep one window per edge (flop timing, capacitance), as
multiples of the corner's: a cell whose edges have not settled is rerun with the next. At x1
every cell's slowest slew at its largest load was cut off."""


def first(corner: Corner) -> float:
    """s: FIRST x the corner's window."""
    return FIRST * corner.window


def window(ts: float, ramp: float) -> float:
    """s: the window of an edge that settled `ts` after its start, whose input ramps for
    `ramp` (the window holds the whole ramp: the supply current flows until the input reaches
    its rail). `engine.sweep.window_lines` computes the same in the run."""
    return MARGIN * max(ts, ramp) / QUARTER


def settle_level(vdd: float, rising: bool) -> float:
    """V: the level whose crossing marks an output as settled: the one `bench.settled` checks
    at the window's end."""
    d = S.settle * vdd
    return vdd - d if rising else d
