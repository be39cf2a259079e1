"""Energy windows that end once the measured edge has settled, seeded from the neighbouring
table point.

A transient's cost is its time steps times the circuit's size, and the step is held to TMAX
(bench.TMAX) whether anything moves or not: an edge window longer than the edge needs is paid
step by step. The benches therefore give every edge a window of its own, from a prediction of
when its output settles, and check afterwards that it did (`bench.settled`: the output within
S.settle x VDD of its rail at the window's end, and at most S.settle of the energy in the
window's last quarter). An edge that did not settle is rerun with its window doubled, at most
RETRIES times; a prediction that is too long costs only time.

The prediction comes from the measured settling time (`ts`: when the output comes within
S.settle x VDD of its rail) of the same slew at the smaller loads already run: the
settling time grows with the load about linearly (the output's RC), so the two last points
extrapolate it, with MARGIN on top; the smallest load starts from the ramp plus FIRST_TAIL x
the corner's window. The window then ends where the settling time sits at QUARTER x MARGIN of
it, so the last quarter that `settled` checks starts after the output has settled.
"""
from __future__ import annotations

from witrack.characterise.engine.corners import Corner
from witrack.characterise.engine.settings import LIBERTY as S

QUARTER = 0.75
"""Where the last quarter of a window starts (bench.settle_meas checks the energy after it)."""
MARGIN = 1.2
"""Safety factor on a predicted settling time."""
FIRST_TAIL = 1 / 8
"""Smallest load: settling predicted at the end of the input ramp plus this x corner.window."""
RETRIES = 3
"""Reruns of a run whose edges did not all settle, each with those windows doubled."""
STEP = 1e-12
"""s: windows are whole picoseconds (deck text stays short and deterministic)."""


def window(ts: float, ramp: float) -> float:
    """s: the window for an edge predicted to settle `ts` after its start, whose input ramps
    for `ramp` (the window also holds the whole ramp: the supply current flows until the input
    reaches its rail)."""
    w = MARGIN * max(ts, ramp) / QUARTER
    return round(w / STEP + 0.5) * STEP


def predict(ramp: float, loads: list[float], ts: list[float], load: float, corner: Corner) -> float:
    """s: settling time predicted at `load` from those measured at the smaller `loads` (same
    slew, same edge; both lists in load order, possibly empty)."""
    if not ts:
        return ramp + FIRST_TAIL * corner.window
    if len(ts) == 1:
        # through the input's 50 % point: the output's part scales with the load
        base = ramp / 2
        return base + max(ts[0] - base, 0.0) * load / loads[0]
    (l1, t1), (l2, t2) = (loads[-2], ts[-2]), (loads[-1], ts[-1])
    slope = max(t2 - t1, 0.0) / (l2 - l1)
    return t2 + slope * (load - l2)


def settle_level(vdd: float, rising: bool) -> float:
    """V: the level whose crossing marks an output as settled for the prediction: the one
    `settled` checks at the window's end."""
    d = S.settle * vdd
    return vdd - d if rising else d


STRETCH = (2, 4, 8)
"""Windows of the benches that keep one window per edge (flop timing, tri-state, capacitance),
as multiples of the corner's: a cell whose edges have not settled is rerun with the next. At x1
every cell's slowest slew at its largest load was cut off."""
