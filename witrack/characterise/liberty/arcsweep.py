"""The combinational arcs' tables, each output's arcs swept in one parsed deck.

One instance of the extracted cell per output pin (the other outputs float, as the table point
assumes nothing of them), every input on a PWL source of its own and the output on a load C.
The deck's control block sets each point with `alter` (the load, the switching input's ramp, the
side inputs of the condition) and runs its own transient (`witrack.characterise.engine.sweep`):
- every edge starts in the DC state of its input vector (the input held at its level since
  forever, as a table point assumes: a series stack's inner node, which only leakage moves once
  it is cut off, sits where the held state leaves it);
- each row (an arc's condition, input edge and slew) runs its loads in ascending order, and each
  point's largest step comes from the transition the row predicts for it (`sweep.Rows`);
- the window ends in the run: the transient stops when the output is within S.settle x VDD of
  its rail and resumes to the window that settling time gives (`windows.window`'s geometry),
  and no shorter than the window of the row's load before it (`sweep.Rows.floor`: where a
  node drifts slowly after the output has settled, a row whose windows did not grow with its
  load had a kink);
- afterwards every point's two edges must pass `bench.settled` (the pair's energies set its
  scale) and have their delay and transition measured; the edges that did not run again in a
  deck of fixed windows twice as long, in which a window that still fails its own edge's test
  doubles in the same run (`_check`), the whole at most windows.RETRIES times.

Screening (`screen`) runs every sensitising condition at one mid point the same way, with a
fixed step, and keeps the slowest condition of each sense.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from witrack.characterise.engine import floors, ngspice, sweep
from witrack.characterise.engine.corners import Corner
from witrack.characterise.engine.ports import pex_ports
from witrack.characterise.engine.settings import LIBERTY as S
from witrack.characterise.liberty import windows
from witrack.characterise.liberty.bench import (LIB, OPTIONS, POWER, Arc, Deck, MissingMeasurement,
                                                Table, internal_energy, need, settled)

T0 = 0.2e-9
"""s: every measured input edge starts here (the circuit sits in its DC state before it)."""
TSTOP = 4
"""A run whose window ends in the run stops at the latest TSTOP x windows.first(corner) after
T0 (its output has then not settled; the point reruns with a fixed window)."""
SCREEN = (3, 3)
"""(slew, load) index where sensitising conditions are compared."""
SCREEN_TMAX = 2e-12
"""s: the screening runs' fixed largest step (a mid point's edges last 100-300 ps)."""


@dataclass
class Sweep:
    """What a comb sweep measured: every value, per point key its windows {nth: s}, and the
    cell, corner and bench for messages."""
    m: dict[str, float]
    windows: dict[str, dict[int, float]]
    where: str


Cond4 = tuple[int, int, Arc, object]
"""(arc index, condition index, arc, condition) of a sweep."""


def key(ai: int, ci: int, si: int, li: int) -> str:
    return f"a{ai}c{ci}s{si}l{li}"


def inputs(cell: str, outs: set[str]) -> list[str]:
    """The cell's signal inputs in the extracted netlist's port order: every port not a power pin
    and not one of `outs`, which must hold every output of the cell (a flop's Q among them when
    only its DO arc is swept: an output put on a source fights the cell's own driver)."""
    return [p for p in pex_ports(LIB, cell) if p not in POWER and p not in outs]


def _body(cell: str, corner: Corner, out: str, ins: list[str]) -> list[str]:
    """One instance: VPWR and VPB on Vdd, every input on its own PWL source vp_<pin> (low until
    a point sets it), `out` on the load Cl (0.5 fF until a point sets it); other outputs float."""
    ports = pex_ports(LIB, cell)
    conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", out: "out",
            **{p: f"in_{p.lower()}" for p in ins}}
    nodes = [conn.get(p, f"nc_{p.lower()}") for p in ports]
    return [f"Vdd vdd 0 {corner.vdd}",
            *(f"Vp_{p.lower()} in_{p.lower()} 0 PWL(0 0 1 0)" for p in ins),
            f"X1 {' '.join(nodes)} {LIB}__{cell}", "Cl out 0 0.5f"]


def _side(cond, vdd: float) -> list[str]:
    """Control lines holding every side input of a condition at its level."""
    return [sweep.alter_pwl(f"vp_{p.lower()}", [(0.0, v * vdd), (1.0, v * vdd)]) for p, v in cond.side]


def _edge_lines(k: str, nth: int, pin: str, rise_in: bool, up: bool, vdd: float) -> list[str]:
    """Delay (50 % in to 50 % out), transition (20-80 %), the energy drawn from Vdd over the
    window, and the two figures of the settle test (the output just inside the window's end, the
    energy of its last quarter) of edge nth of point k."""
    ei, eo = ("rise" if rise_in else "fall"), ("rise" if up else "fall")
    lo, hi = S.slew_lo_pct / 100 * vdd, S.slew_hi_pct / 100 * vdd
    a, b = (lo, hi) if up else (hi, lo)
    mid, t0 = sweep.fmt(S.delay_pct / 100 * vdd), sweep.fmt(T0)
    vin = f"in_{pin.lower()}"
    return [f"meas tran d{nth}_{k} trig v({vin}) val={mid} {ei}=1 td={t0} "
            f"targ v(out) val={mid} {eo}=1 td={t0}",
            f"meas tran t{nth}_{k} trig v(out) val={sweep.fmt(a)} {eo}=1 td={t0} "
            f"targ v(out) val={sweep.fmt(b)} {eo}=1 td={t0}",
            f"meas tran e{nth}_{k} integ i(vdd) from={t0} to=$&tw",
            "let tso = tw - 1e-12", f"let tq = {t0} + {windows.QUARTER} * (tw - {t0})",
            f"meas tran so{nth}_{k} find v(out) at=$&tso",
            f"meas tran sq{nth}_{k} integ i(vdd) from=$&tq to=$&tw"]


def _check(k: str, nth: int, up: bool, cl: float, vdd: float) -> list[str]:
    """`notok` for edge nth of a rerun point k: the settle test of `bench.settled` (the output within
    S.settle x VDD of its rail at the window's end, the last quarter's charge from Vdd within
    S.settle of the point's plus the simulator's current tolerance over the quarter), with the
    point's charge taken as this edge's plus C x VDD (the other edge's is not known yet; for
    the edge that charges the load it is less, so the test is no looser)."""
    return sweep.settle_check(f"so{nth}_{k}", f"sq{nth}_{k}", f"e{nth}_{k}", vdd if up else 0.0, vdd,
                              S.settle, floors.energy_floor(OPTIONS, 1.0, 1.0), T0, cl * 1e-12 * vdd)


def _point(arc: Arc, cond, k: str, nth: int, si: int, cl: float, corner: Corner,
           step: list[str], window: float | None, after: list[str] = (), floor: str = ""
           ) -> sweep.Point:
    """Edge nth (1: the input rises, 2: it falls) of point k: the side inputs, the load, the
    input's ramp from its held level, then `step`; a fixed window, or one ended in the run."""
    vdd = corner.vdd
    rise_in = nth == 1
    up = cond.positive == rise_in
    r = S.ramp(S.slews[si])
    v0, v1 = (0.0, vdd) if rise_in else (vdd, 0.0)
    pts = [(0.0, v0)] + sweep.ramp(T0, r, v0, v1) + [(T0 + r + 1.0, v1)]
    setup = [*_side(cond, vdd), f"alter cl = {sweep.fmt(cl * 1e-12)}",
             sweep.alter_pwl(f"vp_{arc.pin.lower()}", pts)]
    return sweep.Point(f"{nth}_{k}", setup, list(step), T0,
                       _edge_lines(k, nth, arc.pin, rise_in, up, vdd),
                       window=window, check=[] if window is None else _check(k, nth, up, cl, vdd),
                       settle=None if window else ("out", windows.settle_level(vdd, up), up, r),
                       tstop=T0 + (window * 2 ** sweep.RETRIES if window else
                                   TSTOP * windows.first(corner)), after=list(after), floor=floor)


def points(corner: Corner, conds: list[Cond4], loads: tuple[float, ...], keys: dict
           ) -> tuple[list[str], list[sweep.Point]]:
    """(vectors to declare, points) of one output's sweep: per condition and input edge, rows
    of slews, each row's loads ascending with the step predicted in the run (`sweep.Rows`)."""
    declare, pts = [], []
    for ai, ci, arc, cond in conds:
        for nth in (1, 2):
            g = f"g{ai}_{ci}_{nth}"
            declare += sweep.Rows.declare(g)
            for si in range(len(S.slews)):
                for li in range(len(loads)):
                    k = keys[ai, ci, si, li]
                    pts.append(_point(arc, cond, k, nth, si, loads[li], corner,
                                      sweep.Rows.before(g, li, loads), None,
                                      sweep.Rows.after(g, li, f"t{nth}_{k}"), sweep.Rows.floor(g, li)))
    return declare, pts


def deck_text(cell: str, corner: Corner, out: str, ins: list[str], declare: list[str],
              pts: list[sweep.Point]) -> str:
    """The deck of one output's points."""
    head = sweep.header(cell, LIB, corner, f"comb {out}", OPTIONS)
    return sweep.deck(head, _body(cell, corner, out, ins), declare, pts, windows.MARGIN,
                      windows.QUARTER)


def _retry_tmax(m: dict[str, float], nth: int, k: str) -> float:
    """s: the fixed step of a rerun edge: its measured transition / K when it has one, else the
    step a transition of TR_FIRST would get."""
    tr = m.get(f"t{nth}_{k}", sweep.TR_FIRST)
    return min(sweep.TMAX_CAP, max(sweep.TMAX_MIN, tr / sweep.K))


def grown(failed: set, wins: dict, nl: int) -> dict:
    """{edge: window} of the edges to run again: each failed edge at twice its window, and every
    larger load of its row (arc, condition, slew, input edge) whose window is shorter than that,
    at it, so that a row's windows still grow with its load (`sweep.Rows.floor`). `wins` holds
    every edge's window so far, keyed (ai, ci, si, li, nth) as `failed` is."""
    out: dict = {}
    for ai, ci, si, li0, nth in failed:
        w = 2 * wins[ai, ci, si, li0, nth]
        for li in range(li0, nl):
            e = (ai, ci, si, li, nth)
            if li == li0 or wins[e] < w:
                out[e] = max(out.get(e, 0.0), w, wins[e] if li != li0 else 0.0)
    return out


def keys_of(arc_list: list[Arc]) -> tuple[list[Cond4], dict]:
    """Every (arc, condition) of `arc_list` and {(ai, ci, si, li): point key}."""
    conds: list[Cond4] = [(ai, ci, arc, cond) for ai, arc in enumerate(arc_list)
                          for ci, cond in enumerate(arc.conds)]
    keys = {(ai, ci, si, li): key(ai, ci, si, li) for ai, ci, _, _ in conds
            for si in range(len(S.slews)) for li in range(len(S.loads_1x))}
    return conds, keys


def comb_sweep(cell: str, corner: Corner, arc_list: list[Arc], loads: dict[str, tuple[float, ...]],
               work: Path) -> tuple[Sweep, dict]:
    """Every point of every arc condition's tables (see the module docstring). Returns the
    sweep and {(ai, ci, si, li): point key}."""
    conds, keys = keys_of(arc_list)
    nl, ns = len(S.loads_1x), len(S.slews)
    outs = list(dict.fromkeys(arc.out for arc in arc_list))
    ins = inputs(cell, set(loads))
    vdd = corner.vdd
    res = Sweep({}, {}, f"{LIB}__{cell} {corner.name} comb")
    ctx = Deck(cell, corner, "comb")
    for out in outs:
        mine = [c for c in conds if c[2].out == out]
        declare, pts = points(corner, mine, loads[out], keys)
        m = ngspice.simulate(deck_text(cell, corner, out, ins, declare, pts),
                             work / f"{cell}_comb_{out}")
        todo = {(c[0], c[1], si, li, nth) for c in mine for si in range(ns) for li in range(nl)
                for nth in (1, 2)}
        by_cond = {(c[0], c[1]): c for c in mine}
        for attempt in range(windows.RETRIES + 1):
            res.m.update(m)
            for ai, ci, si, li, nth in todo:
                k = keys[ai, ci, si, li]
                if f"tw_{nth}_{k}" in m:
                    res.windows.setdefault(k, {})[nth] = m[f"tw_{nth}_{k}"] - T0
            failed = _unsettled(res, ctx, mine, keys, todo, vdd)
            if not failed:
                break
            if attempt == windows.RETRIES:
                raise MissingMeasurement(f"{ctx.where}: edges (arc, condition, slew, load, edge) "
                                         f"{sorted(failed)} do not settle in windows doubled "
                                         f"{windows.RETRIES} times")
            print(f"[liberty] {ctx.where} {out}: {len(failed)} edges not settled, windows doubled",
                  flush=True)
            rerun = grown(failed, {(ai, ci, si, li, nth): w.get(nth, TSTOP * windows.first(corner) / 2)
                                   for (ai, ci, si, li), k in keys.items() if (ai, ci) in by_cond
                                   for w in [res.windows.get(k, {})] for nth in (1, 2)}, nl)
            pts = []
            for (ai, ci, si, li, nth), w in sorted(rerun.items()):
                k = keys[ai, ci, si, li]
                _, _, arc, cond = by_cond[ai, ci]
                pts.append(_point(arc, cond, k, nth, si, loads[out][li], corner,
                                  [f"let tmx = {sweep.fmt(_retry_tmax(res.m, nth, k))}"], w))
            m = ngspice.simulate(deck_text(cell, corner, out, ins, [], pts),
                                 work / f"{cell}_comb_{out}_retry{attempt + 1}")
            todo = set(rerun)
    return res, keys


def _unsettled(res: Sweep, ctx: Deck, conds: list[Cond4], keys: dict, todo: set, vdd: float) -> set:
    """The edges of `todo` that fail the settle test (`bench.settled`: both edges' energies set
    its scale) or lack a delay or transition."""
    sense = {(ai, ci): cond.positive for ai, ci, _, cond in conds}
    failed = set()
    for ai, ci, si, li, nth in todo:
        k = keys[ai, ci, si, li]
        try:
            w = res.windows.get(k, {}).get(nth)
            if w is None:
                raise MissingMeasurement(f"{ctx.where}: {k} edge {nth}: no window")
            settled(res.m, ctx, k, nth, vdd if sense[ai, ci] == (nth == 1) else 0.0,
                    [f"e1_{k}", f"e2_{k}"], w)
            need(res.m, f"d{nth}_{k}", ctx.where), need(res.m, f"t{nth}_{k}", ctx.where)
        except MissingMeasurement:
            failed.add((ai, ci, si, li, nth))
    return failed


def screen(cell: str, corner: Corner, arc_list: list[Arc], loads: dict[str, tuple[float, ...]],
           work: Path) -> list[Arc]:
    """The arcs with, per sense, only the condition whose rise + fall delay is largest at the
    screening point SCREEN (every condition's two edges run in one deck per output, windows
    ended in the run, step SCREEN_TMAX)."""
    si, li = SCREEN
    outs = list(dict.fromkeys(arc.out for arc in arc_list))
    ins = inputs(cell, set(loads))
    m: dict[str, float] = {}
    for out in outs:
        pts = [_point(arc, cond, f"x{ai}c{ci}", nth, si, loads[out][li], corner,
                      [f"let tmx = {sweep.fmt(SCREEN_TMAX)}"], None)
               for ai, arc in enumerate(arc_list) if arc.out == out
               for ci, cond in enumerate(arc.conds) for nth in (1, 2)]
        m.update(ngspice.simulate(deck_text(cell, corner, out, ins, [], pts),
                                  work / f"{cell}_screen_{out}"))
    where = f"{LIB}__{cell} {corner.name} screen"
    out_arcs = []
    for ai, arc in enumerate(arc_list):
        keep = []
        for pos in (True, False):
            cs = [(ci, c) for ci, c in enumerate(arc.conds) if c.positive == pos]
            if cs:
                keep.append(max(cs, key=lambda x: need(m, f"d1_x{ai}c{x[0]}", where)
                                + need(m, f"d2_x{ai}c{x[0]}", where))[1])
        out_arcs.append(Arc(arc.pin, arc.out, keep, arc.kind))
    return out_arcs


def edge_values(get, k: str, edge: str, cond, cl: float, vdd: float) -> tuple[float, float, float]:
    """(delay, transition, internal energy) of point k's output edge `edge` under `cond`, from its
    measurements (`get(name)`): the input edge that gives it, its internal energy
    (`internal_energy`) shared among the outputs the edge switches (Cond.outputs)."""
    nth = 1 if cond.positive == (edge == "rise") else 2
    return (get(f"d{nth}_{k}"), get(f"t{nth}_{k}"),
            internal_energy(-vdd * get(f"e{nth}_{k}"), cl, vdd) / cond.outputs)


def combine(vals: list[tuple[float, float, float]]) -> tuple[float, float, float]:
    """A table entry from its conditions' (delay, transition, energy): the worst (largest)
    delay and transition, the mean energy (`comb_tables` says why)."""
    return max(v[0] for v in vals), max(v[1] for v in vals), sum(v[2] for v in vals) / len(vals)


def comb_tables(res: Sweep, arc: Arc, ai: int, keys: dict, loads: tuple[float, ...],
                vdd: float) -> dict[str, Table]:
    """{'rise': Table, 'fall': Table} of the output edge: delay and transition the worst
    (largest) value over the arc's sensitising conditions at every point; internal energy
    (`internal_energy`) their mean, the expected energy of an edge with the conditions equally
    likely (a pointwise worst of two energy curves has a corner where they cross: FA_1's SUM
    with and without COUT switching crossed at 26 fF). A condition under which several outputs
    switch gives each its share of the internal energy (Cond.outputs). Every window has
    settled (comb_sweep checked it)."""
    m, where = res.m, res.where
    out = {}
    for edge in ("rise", "fall"):
        tab = Table([], [], [])
        for si in range(len(S.slews)):
            rd, rt, re_ = [], [], []
            for li, cl in enumerate(loads):
                d, t, e = combine([edge_values(lambda x: need(m, x, where), keys[ai, ci, si, li],
                                               edge, cond, cl, vdd)
                                   for ci, cond in enumerate(arc.conds)])
                rd.append(d)
                rt.append(t)
                re_.append(e)
            tab.delay.append(rd)
            tab.trans.append(rt)
            tab.energy.append(re_)
        out[edge] = tab
    return out


def windows_of(res: Sweep, arc: Arc, ai: int, keys: dict) -> dict[str, list]:
    """{output edge: [per condition, 7 x 7 windows in s from the edge's start]}: what each
    table entry integrated over (kept in the job's result for the converged-step reference)."""
    out: dict[str, list] = {}
    for edge in ("rise", "fall"):
        per = []
        for ci, cond in enumerate(arc.conds):
            nth = 1 if (cond.positive == (edge == "rise")) else 2
            per.append([[res.windows[keys[ai, ci, si, li]][nth] for li in range(len(S.loads_1x))]
                        for si in range(len(S.slews))])
        out[edge] = per
    return out


def arc_result(res: Sweep, arc: Arc, ai: int, keys: dict, loads: tuple[float, ...], vdd: float
               ) -> dict:
    """Arc ai of a sweep as a job's result holds it: its tables per output edge (`comb_tables`),
    its conditions, and the window of every entry (`windows_of`)."""
    return {"pin": arc.pin, "out": arc.out, "sense": arc.sense, "type": "combinational",
            "conds": [dict(c.side) for c in arc.conds],
            **{e: vars(t) for e, t in comb_tables(res, arc, ai, keys, loads, vdd).items()},
            "windows": windows_of(res, arc, ai, keys)}
