"""Input-pin internal energy of a combinational cell, every pin, quiet state and slew swept in one
parsed deck.

A pin's edge in a state where it switches no output (`bench.quiet_states`) draws energy from
VPWR that no arc holds: the Liberty gives it as the pin's internal_power per state. One instance
of the extracted cell, every input on a PWL source of its own, every output on its smallest load;
each point (pin, state, slew, edge) sets the side inputs, starts the pin in the DC state of its
level and ramps it at T0 (`engine.sweep`).

What a point's figure is: the charge drawn from VPWR over the window, less the final state's
static current times the window (`net_charge`). The static current of a state flows whatever
the pin does and is the state's leakage, which the Liberty gives apart; without taking it off,
an entry grew with its window (DFF_1's CLK entries by 13 % between 0.7 and 7 ns windows, the
DLY_TRIM pins' held 1.2 % of their energy in every last quarter from 17 to 64 ns). The static
current is the supply current of the DC operating point with the pin at its final level
(`static_setup`), not a current read at the window's end: a node that discharges slowly through
an off device keeps an almost flat current for nanoseconds, which a current read late in the
window would take for the static one. A window has settled when its last quarter, net of the
static current, draws at most S.settle of the edge pair's net charge and the charge the pin's
own source moved (`bench.settled`'s scale: a trim pin's edge moves a few aC through VPWR while
its driver charges fF). The first window is a quarter of the corner's; a point that has not
settled resumes to twice the window (`sweep.Point.check`), at most sweep.RETRIES times.

What this definition does not hold still: a node left floating by the edge that drifts to its
DC level through off devices draws a current that falls off slowly, so the net charge keeps
growing by about 2 % of the entry per doubling of the window past the one that passed the
settle test (measured before 4fe125b with a script outside the repository that ran these
points at fixed windows:
AOI22_1 B2 falling with A1 & A2 & B1 at ss_100C_1v60, 3.40 fJ over 1 ns, 3.70 fJ over 5 ns,
4.09 fJ over 80 ns; DLY_TRIM1 T0 rising with !A, 0.82, 0.97, 1.20 fJ). The entry is the net
charge of the first window that passes the test.
"""
from __future__ import annotations

from pathlib import Path

from witrack.characterise.engine import floors, ngspice, sweep
from witrack.characterise.engine.corners import Corner
from witrack.characterise.engine.ports import pex_ports
from witrack.characterise.engine.settings import LIBERTY as S
from witrack.characterise.liberty import windows
from witrack.characterise.liberty.bench import LIB, OPTIONS, POWER, MissingMeasurement, need

T0 = 0.2e-9
"""s: the pin's edge starts here (the circuit sits in its DC state before it)."""
FIRST = 0.25
"""A point's first window, as a fraction of the corner's (no shorter than its input ramp's
window): a quiet edge moves internal nodes only, which settle in a few hundred ps; a window
that has not settled doubles in the run."""
TR_QUIET = 50e-12
"""s: the least transition assumed for the nodes a quiet edge moves (the cells' internal stages
switch in tens of ps): the step is max(slew, TR_QUIET) / K, within the sweep's bounds."""


def static_setup(k: str, final: list[str], supply: str) -> list[str]:
    """Control lines that set `idc`, the static current of point k's final state: the circuit
    set by `final` (alter lines holding every source at its final level), its DC operating point,
    and the current through `supply`; echoed as idc_<k>."""
    return [*final, "op", f"let idc = i({supply})", f"echo idc_{k} = $&idc", "destroy all"]


def static_meas(k: str, supply: str, vin: str) -> list[str]:
    """Measurements of point k over its window [t0, tw] (`t0` a vector the deck declares and the
    point's setup sets, `tw` the window's end): the charge through `supply` `e`, the last
    quarter's `sq`, and the pin source's `qi`."""
    return [f"let tq = t0 + {windows.QUARTER} * (tw - t0)",
            f"meas tran e_{k} integ i({supply}) from=$&t0 to=$&tw",
            f"meas tran sq_{k} integ i({supply}) from=$&tq to=$&tw",
            f"meas tran qi_{k} integ i({vin}) from=$&t0 to=$&tw"]


def static_check(k: str) -> list[str]:
    """`notok` for point k: its last quarter, net of the static current `idc`, holds more than
    S.settle of its own net charge and pin charge plus the current tolerance over the quarter
    (the pair's scale is not known yet; one edge's is less, so the test is no looser)."""
    abstol = floors.energy_floor(OPTIONS, 1.0, 1.0)
    return [f"let qlast = abs(sq_{k} - idc * (tw - tq))",
            f"let qscale = abs(e_{k} - idc * (tw - t0)) + abs(qi_{k})",
            f"let notok = 1 - (qlast le ({S.settle} * qscale + {sweep.fmt(abstol)} * (tw - t0) / 4))"]


def net_charge(m: dict[str, float], k: str, t0: float, where: str) -> tuple[float, float, float]:
    """(net charge from the supply over the window, net charge of its last quarter, pin charge)
    of point k, whose edge started at t0, from its measurements, static current (`idc_<k>`) and
    window end (`tw_<k>`): the static current taken off both (the module docstring)."""
    w = need(m, f"tw_{k}", where) - t0
    idc = need(m, f"idc_{k}", where)
    return (need(m, f"e_{k}", where) - idc * w,
            need(m, f"sq_{k}", where) - idc * w * (1 - windows.QUARTER),
            need(m, f"qi_{k}", where))


def settled_pair(m: dict[str, float], edges: list[tuple[str, float]], where: str, vdd: float) -> None:
    """Raise MissingMeasurement unless both edges ((key, start)) of a pin's pair settled: each
    edge's net last quarter at most S.settle of the pair's net charges and pin charges, plus the
    current tolerance over the quarter (bench.settled's test, net of the static current)."""
    nets = [(k, t0, net_charge(m, k, t0, where)) for k, t0 in edges]
    scale = sum(abs(e) + abs(q) for _, _, (e, _, q) in nets)
    for k, t0, (_, q4, _) in nets:
        w = need(m, f"tw_{k}", where) - t0
        if abs(q4) > S.settle * scale + floors.energy_floor(OPTIONS, vdd, w / 4) / vdd:
            raise MissingMeasurement(f"{where}: {k}: {abs(q4) * vdd:.3g} J drawn from VPWR in the "
                                     f"last quarter of the window, net of the static current, more "
                                     f"than {S.settle:.0%} of the pair's {scale * vdd:.3g} J: not settled")


def first_window(corner: Corner, r: float) -> float:
    """s: an input-pin edge's first window: FIRST x the corner's, or its ramp r x
    windows.MARGIN / QUARTER if longer (a flop's pins too)."""
    return max(corner.window * FIRST, r * windows.MARGIN / windows.QUARTER)


def step(si: int) -> float:
    """s: an input-pin point's largest step: its slew or TR_QUIET, whichever is longer, / K,
    within the sweep's bounds (a flop's pins too)."""
    return min(sweep.TMAX_CAP, max(sweep.TMAX_MIN, max(S.slews[si] * 1e-9, TR_QUIET) / sweep.K))


def circuit(cell: str, corner: Corner, outputs: list[str], loads: dict[str, tuple[float, ...]]
            ) -> list[str]:
    """One instance: every input on its own PWL source vp_<pin>, every output on its smallest
    load."""
    ins = [p for p in pex_ports(LIB, cell) if p not in POWER and p not in outputs]
    ports = pex_ports(LIB, cell)
    conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0",
            **{p: f"in_{p.lower()}" for p in ins}, **{o: f"o_{o.lower()}" for o in outputs}}
    return [f"Vdd vdd 0 {corner.vdd}", *(f"Vp_{p.lower()} in_{p.lower()} 0 PWL(0 0 1 0)" for p in ins),
            f"X1 {' '.join(conn.get(p, f'nc_{p.lower()}') for p in ports)} {LIB}__{cell}",
            *(f"Co_{o.lower()} o_{o.lower()} 0 {sweep.fmt(loads[o][0] * 1e-12)}" for o in outputs)]


def key(nth: int, pi: int, ti: int, si: int) -> str:
    """Point key of edge nth (1 rising, 2 falling) of pin pi in its quiet state ti at slew si."""
    return f"{nth}_q{pi}t{ti}s{si}"


def points(corner: Corner, states: dict[str, list[dict[str, int]]]) -> list[sweep.Point]:
    """Every (pin, quiet state, slew, edge): the side inputs at the state, the pin from the DC
    state of its level ramped at T0, a first window of FIRST x the corner's (longer for the
    slowest ramps)."""
    vdd = corner.vdd
    out = []
    for pi, (p, sts) in enumerate(states.items()):
        for ti, st in enumerate(sts):
            side = [sweep.alter_pwl(f"vp_{q.lower()}", [(0.0, v * vdd), (1.0, v * vdd)])
                    for q, v in st.items()]
            for si, s in enumerate(S.slews):
                r = S.ramp(s)
                w = first_window(corner, r)
                for nth, (v0, v1) in ((1, (0.0, vdd)), (2, (vdd, 0.0))):
                    k = key(nth, pi, ti, si)
                    pts = [(0.0, v0)] + sweep.ramp(T0, r, v0, v1) + [(T0 + r + 1.0, v1)]
                    final = [sweep.alter_pwl(f"vp_{p.lower()}", [(0.0, v1), (1.0, v1)])]
                    out.append(sweep.Point(
                        k, [*side, *static_setup(k, final, "vdd"),
                            sweep.alter_pwl(f"vp_{p.lower()}", pts), f"let t0 = {sweep.fmt(T0)}"],
                        [f"let tmx = {sweep.fmt(step(si))}"], T0,
                        static_meas(k, "vdd", f"vp_{p.lower()}"), window=w,
                        tstop=T0 + w * 2 ** sweep.RETRIES, check=static_check(k)))
    return out


def run(cell: str, corner: Corner, outputs: list[str], loads: dict[str, tuple[float, ...]],
        pts: list[sweep.Point], stem: Path) -> dict[str, float]:
    """The measurements of a deck of input-pin points."""
    head = sweep.header(cell, LIB, corner, "input power", OPTIONS)
    return ngspice.simulate(sweep.deck(head, circuit(cell, corner, outputs, loads), ["let t0 = 0", "let idc = 0"],
                                       pts, windows.MARGIN, windows.QUARTER), stem)


def inpower(cell: str, corner: Corner, states: dict[str, list[dict[str, int]]], outputs: list[str],
            loads: dict[str, tuple[float, ...]], work: Path) -> dict[str, list[dict]]:
    """{pin: [{"when": state, "rise": [J per slew], "fall": [...], "windows": {edge: [s per
    slew]}}]}: the net energy drawn from VPWR over the pin's rising and falling edge in each
    quiet state (the module docstring), and the windows it was taken over. One deck for the
    cell; raises MissingMeasurement naming the point if a window has not settled after its
    doublings."""
    vdd = corner.vdd
    m = run(cell, corner, outputs, loads, points(corner, states), work / f"{cell}_input_power")
    where = f"{LIB}__{cell} {corner.name} input power"
    out: dict[str, list[dict]] = {}
    for pi, (p, sts) in enumerate(states.items()):
        for ti, st in enumerate(sts):
            row = {"when": st, "rise": [], "fall": [], "windows": {"rise": [], "fall": []}}
            for si in range(len(S.slews)):
                keys = (key(1, pi, ti, si), key(2, pi, ti, si))
                settled_pair(m, [(k, T0) for k in keys], where, vdd)
                for edge, k in zip(("rise", "fall"), keys):
                    row[edge].append(-vdd * net_charge(m, k, T0, where)[0])
                    row["windows"][edge].append(need(m, f"tw_{k}", where) - T0)
            out.setdefault(p, []).append(row)
    return out
