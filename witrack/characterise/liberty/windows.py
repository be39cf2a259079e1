"""Energy windows that end once the measured edge has settled, seeded from the neighbouring
table point.

A transient's cost is its time steps times the circuit's size, and the step is held to TMAX
(bench.TMAX) whether anything moves or not: measurements need that step while an edge is in
flight (a larger limit moved 20-80 % transitions by up to 9 %), and ngspice cannot relax it
where nothing moves (breakpoints that hold the step in a region cost 2.4 time points each).
An edge window longer than the edge needs is therefore paid step by step, so the arc benches
give every edge a window of its own, from a prediction of when its output settles, and check
afterwards that it did (`bench.settled`: the output within S.settle x VDD of its rail at the
window's end, and at most S.settle of the energy in the window's last quarter). An edge that
did not settle is rerun with its window doubled, at most RETRIES times; a prediction that is
too long costs only time.

The prediction comes from the measured settling time (`ts`: when the output comes within
S.settle x VDD of its rail) of the same edge at the larger loads already run: the loads run
from the largest down, the largest in FIRST x the corner's window (the fixed window the
benches used before), and a settling time grows with the load about linearly (the output's
RC), so the two last points extrapolate it down, and a smaller load settles no later than a
larger one. The window ends where the predicted settling time sits at QUARTER / MARGIN of it,
so the last quarter that `settled` checks starts after the output has settled.
"""
from __future__ import annotations

from witrack.characterise.engine.corners import Corner
from witrack.characterise.engine.settings import LIBERTY as S

QUARTER = 0.75
"""Where the last quarter of a window starts (bench.settle_meas checks the energy after it)."""
MARGIN = 1.15
"""Safety factor on a predicted settling time."""
FIRST = 2
"""The largest load's window, in corner windows."""
RETRIES = 3
"""Reruns of a run whose edges did not all settle, each with those windows doubled."""
STEP = 1e-12
"""s: windows are whole picoseconds (deck text stays short and deterministic)."""
STRETCH = (2, 4, 8)
"""Windows of the benches that keep one window per edge (flop timing, tri-state, capacitance,
input pins), as multiples of the corner's: a cell whose edges have not settled is rerun with
the next. At x1 every cell's slowest slew at its largest load was cut off."""


def first(corner: Corner) -> float:
    """s: the window of every edge at the largest load."""
    return FIRST * corner.window


def window(ts: float, ramp: float) -> float:
    """s: the window for an edge predicted to settle `ts` after its start, whose input ramps
    for `ramp` (the window holds the whole ramp: the supply current flows until the input
    reaches its rail)."""
    w = MARGIN * max(ts, ramp) / QUARTER
    return round(w / STEP + 0.5) * STEP


def predict(loads: list[float], ts: list[float], load: float) -> float:
    """s: settling time at `load` from those measured at the larger `loads` already run (both
    lists in the order run, largest load first, at least one)."""
    if len(ts) == 1:
        return ts[0]
    (l1, t1), (l2, t2) = (loads[-2], ts[-2]), (loads[-1], ts[-1])
    slope = max(t1 - t2, 0.0) / (l1 - l2)
    return max(t2 - slope * (l2 - load), t2 * load / l2)


def settled_time(ts: float | None, w: float) -> float:
    """s: the settling time a passing window w stands for: the output's (ts), or, where a node
    other than the output outlasted it and the window had to grow, what half the window holds
    (the window before the last doubling did not settle)."""
    return max(ts or 0.0, w * QUARTER / MARGIN / 2)


def settle_level(vdd: float, rising: bool) -> float:
    """V: the level whose crossing marks an output as settled for the prediction: the one
    `bench.settled` checks at the window's end."""
    d = S.settle * vdd
    return vdd - d if rising else d


def runs(win: dict[tuple[int, int], float]) -> list[list[tuple[int, int]]]:
    """The (slew, edge) keys of `win`, one run per slew: its instances' input ramps start and
    end together, so their fast edges share time steps (mixing slews in a run multiplied its
    time points: the union of every edge's small steps)."""
    by_slew: dict[int, list[tuple[int, int]]] = {}
    for k in sorted(win):
        by_slew.setdefault(k[0], []).append(k)
    return list(by_slew.values())
