"""ngspice benches for the flops (DFF_1, DFFR_1, EDFF_1, TDC_TAP): cells with a Liberty ff
group (FLOP in the cell script), clocked on the rising edge, with or without an asynchronous
clear or preset and with any synchronous next_state (an enable: EDFF_1). The pins' roles come
from `witrack.characterise.engine.flop`.

Reading a deck costs ngspice about 0.25 CPU-s per flop (../shared/studies/ngspice-parse-once.md),
so every bench below is a swept deck (`witrack.characterise.engine.sweep`): ONE instance of the
flop (`searches.flop_body`: every input on its own PWL source, Q on the load Cl, any other output
on its smallest load), and a control block that sets each point with `alter` and runs a
transient of its own. A point's figures therefore depend on its own stimulus only, never on the
run's history or on other instances.

1. timing (`timing_sweep`): CLK->Q with Q rising ('r') and falling ('f'), and the clear / preset
   -> Q arcs ('c', 'p'), per CLK (or clear / preset) slew x Q load. Every point starts from the
   DC state of its first input levels and stores a state with fast preset edges before its
   measured edge (`_stimulus`): 'r' a fast CLK pulse stores 0, the synchronous inputs change to
   capture 1, CLK rises at T_EDGE with the table slew; 'f' the same storing 1 and capturing 0;
   'c' / 'p' the sequence of 'r' / 'f' with a fast CLK edge, then, once Q has settled, the clear
   / preset edge with the table slew. Every latch node is set by the preset edges, so the
   measured edge starts from the same state whatever the DC solution before them. Rows (kind,
   slew) run their loads ascending with the step predicted from the row's transitions
   (`sweep.Rows`), the measured edge written with `sweep.ramp` segments; the window ends in the
   run once Q has settled (`_check`: `bench.settled`'s test) and doubles by `resume` while it
   has not; points that still fail rerun with fixed doubled windows. A combinational output of
   the data input (TDC_TAP's DO) gets `arcsweep.comb_sweep` (CLK low, clear/preset inactive).
2. leakage per static state (`leak_sweep`), set by fast presets and held (bench.LEAK_HOLD).
3. input-pin energy (`inpower_sweep`): per pin, quiet state and slew, the state set by fast
   presets, the pin's rising edge at T_A and its falling edge one window later; the charge drawn
   from VPWR net of the final state's static current (`pinsweep`'s definition and helpers), here
   the state's held leakage current (2.).
4. input capacitance (`bench.cap_deck`, a few instances, one run).
5. constraint searches (`witrack.characterise.liberty.searches`), a few decks per constrained
   pin.

A flop at a corner is several jobs (`parts`, `part`), each in a folder of its own: the timing
points of 1., its combinational arcs, 4., 2. with 3. (the input-pin energies take the final
states' currents from the leakage states), and one job per constrained pin of 5.; the
characteriser merges their results into the cell's.
"""
from __future__ import annotations

import dataclasses
import itertools
from dataclasses import dataclass
from pathlib import Path

from witrack.characterise.engine import floors, ngspice, sweep
from witrack.characterise.engine.corners import Corner
from witrack.characterise.engine.expr import evaluate, support, when
from witrack.characterise.engine.floors import settled_tol
from witrack.characterise.engine.flop import STATE, Async, Flop, parse
from witrack.characterise.engine.settings import LIBERTY as S
from witrack.characterise.liberty import arcsweep, bench as B, pinsweep, windows
from witrack.characterise.liberty.bench import LIB, OPTIONS
from witrack.characterise.liberty.searches import (SEED, SLEWS3, constraint_searches,
                                                   constraint_specs, flop_body, halvings, levels,
                                                   q_pin)

T_EDGE = 2.15e-9
"""s: the measured edge of every timing point starts here (the presets done). Everything
before the first preset edge sits in its DC state, so the timeline starts 0.25 ns earlier than
the former timing bench's (T_EDGE 2.4 ns, first preset edge at 0.3 / 0.8 ns) with every edge at
the same distance from every other."""
TSTOP = 4
"""A timing run whose window ends in the run stops at the latest TSTOP x windows.first(corner)
after its measured edge starts (Q has then not settled; the point reruns with a fixed window)."""
CAP_TMAX = "10p"
"""The capacitance bench's largest step (its figure is the charge an input source delivers)."""
KINDS = {"r": "CLK->Q, Q rises", "f": "CLK->Q, Q falls", "c": "clear->Q", "p": "preset->Q"}


def _tp(outs: list[str]) -> float:
    """s: the first preset edge. A flop behind a D buffer (TDC_TAP: an extra output DO) gets
    0.5 ns more before it: at ss a preset 0.5 ns earlier missed the buffered D."""
    return 0.05e-9 if len(outs) == 1 else 0.55e-9


def _async(fl: Flop, kind: str) -> Async:
    """The clear ('c') or preset ('p') whose arc the timing bench measures (the first one)."""
    name = {"c": "clear", "p": "preset"}[kind]
    return [a for a in fl.asyncs if a.kind == name][0]


def timing_kinds(fl: Flop) -> list[str]:
    """The timing bench's point kinds of a flop: 'r', 'f', and 'c' / 'p' for a clear / preset."""
    return ["r", "f"] + [k for k, n in (("c", "clear"), ("p", "preset"))
                         if any(a.kind == n for a in fl.asyncs)]


CAPTURE = {"c": "r", "p": "f"}
"""The CLK->Q kind whose sequence stores the state a clear ('c') / preset ('p') point changes."""


# ---- timing ---------------------------------------------------------------------------------------
def _stimulus(fl: Flop, outs: list[str], kind: str, r: float, vdd: float, gap: float = 0.0
              ) -> tuple[dict[str, list[tuple[float, float]]], str, bool, bool, float]:
    """(PWL points per input, the measured pin, whether its edge rises, whether Q rises, when the
    measured edge starts) of a timing point of `kind` whose measured edge ramps for r
    (`sweep.ramp` segments).
    'r' / 'f': a fast CLK pulse at tp stores the opposite of the coming Q, the synchronous inputs
    change 0.7 ns after tp to capture the coming Q, CLK rises at T_EDGE with the table's slew.
    'c' / 'p': the same sequence as 'r' / 'f' with a fast CLK edge at T_EDGE, which captures the
    state the clear / preset will change; the clear / preset acts `gap` later, once Q has settled
    (`timing_sweep`). (Q first stored the other state, as the former bench's clear followed its
    CLK->Q rise: with D high since the DC state instead, DFFR_1's ss clear->Q delay moved by
    1.3 %.) Only the measured edge has the table slew, the presets the fastest; the other
    asynchronous inputs rest at their inactive level."""
    fast, tp = S.ramp(S.slews[0]), _tp(outs)
    qk = CAPTURE.get(kind, kind)
    q0 = 0 if qk == "r" else 1
    first, then = fl.capture(q0), fl.capture(1 - q0)
    pulse = levels(0, [(tp, fast, 1), (tp + 0.5e-9, fast, 0)], vdd)
    src = {fl.clk: pulse + sweep.ramp(T_EDGE, r if kind == qk else fast, 0.0, vdd)}
    for p in fl.sync:
        src[p] = levels(first.get(p, 0), [(tp + 0.7e-9, fast, then.get(p, 0))], vdd)
    for a in fl.asyncs:
        src[a.pin] = levels(1 - a.active, [], vdd)
    if kind == qk:
        return src, fl.clk, True, kind == "r", T_EDGE
    act = _async(fl, kind)
    t0, v0 = T_EDGE + gap, (1 - act.active) * vdd
    src[act.pin] = [(0.0, v0)] + sweep.ramp(t0, r, v0, act.active * vdd)
    return src, act.pin, act.active == 1, act.kind == "preset", t0


def _detector(vdd: float) -> list[str]:
    """Two copies of Q that a run's stop condition watches (`sweep.Point.settle`): `sr` held at
    0 and `sf` held at VDD while the gate source Vg is low, Q itself once Vg is high (each point
    raises it when its measured edge starts). Q's own preset edges therefore cannot end a run;
    the copies draw no current from Q."""
    return ["Vg gate 0 PWL(0 0 1 0)", "Bsr sr 0 V = v(out) * v(gate)",
            f"Bsf sf 0 V = {sweep.fmt(vdd)} - ({sweep.fmt(vdd)} - v(out)) * v(gate)"]


def _edge_lines(k: str, pin: str, rise_in: bool, up: bool, vdd: float, t0: float) -> list[str]:
    """Delay (the measured input's 50 % to Q's 50 %), transition (20-80 %), the energy drawn
    from Vdd from t0 over the window, and the figures of the settle test (Q just inside the
    window's end, the energy of its last quarter) of point k, whose measured edge starts at t0."""
    ei, eo = ("rise" if rise_in else "fall"), ("rise" if up else "fall")
    lo, hi = S.slew_lo_pct / 100 * vdd, S.slew_hi_pct / 100 * vdd
    a, b = (lo, hi) if up else (hi, lo)
    mid, t = sweep.fmt(S.delay_pct / 100 * vdd), sweep.fmt(t0)
    return [f"meas tran d_{k} trig v(in_{pin.lower()}) val={mid} {ei}=1 td={t} "
            f"targ v(out) val={mid} {eo}=1 td={t}",
            f"meas tran t_{k} trig v(out) val={sweep.fmt(a)} {eo}=1 td={t} "
            f"targ v(out) val={sweep.fmt(b)} {eo}=1 td={t}",
            f"meas tran e_{k} integ i(vdd) from={t} to=$&tw",
            "let tso = tw - 1e-12", f"let tq = {t} + {windows.QUARTER} * (tw - {t})",
            f"meas tran so1_{k} find v(out) at=$&tso",
            f"meas tran sq1_{k} integ i(vdd) from=$&tq to=$&tw"]


def _check(k: str, up: bool, vdd: float, t0: float) -> list[str]:
    """`notok` for point k: the settle test of `bench.settled` (Q within S.settle x VDD of its
    rail at the window's end, the last quarter's charge from Vdd within S.settle of the point's
    plus the simulator's current tolerance over the quarter), with the point's charge taken as
    this point's alone (`timing_check`'s scale adds the partner arc's: the test in the run is
    no looser)."""
    return sweep.settle_check(f"so1_{k}", f"sq1_{k}", f"e_{k}", vdd if up else 0.0, vdd, S.settle,
                              floors.energy_floor(OPTIONS, 1.0, 1.0), t0)


def _timing_point(fl: Flop, outs: list[str], kind: str, si: int, li: int,
                  loads: dict[str, tuple[float, ...]], corner: Corner, step: list[str],
                  window: float | None = None, after: list[str] = (), gap: float = 0.0
                  ) -> sweep.Point:
    """Point `kind` s<si> l<li>: the load, every input's waveform (`_stimulus`; `gap` for a
    clear / preset point), the detector's gate, then `step`; a window that ends in the run once
    Q has settled, or a fixed one."""
    vdd = corner.vdd
    r = S.ramp(S.slews[si])
    src, pin, rise_in, up, t0 = _stimulus(fl, outs, kind, r, vdd, gap)
    k = f"{kind}s{si}l{li}"
    setup = [f"alter cl = {sweep.fmt(loads[q_pin(outs)][li] * 1e-12)}",
             *(sweep.alter_pwl(f"vp_{p.lower()}", pts) for p, pts in src.items()),
             sweep.alter_pwl("vg", [(0.0, 0.0), (t0 - 1e-12, 0.0), (t0, 1.0)])]
    return sweep.Point(key=k, setup=setup, step=list(step), t0=t0,
                       meas=_edge_lines(k, pin, rise_in, up, vdd, t0), window=window,
                       settle=None if window else ("sr" if up else "sf",
                                                   windows.settle_level(vdd, up), up, r),
                       tstop=t0 + (window * 2 ** sweep.RETRIES if window
                                   else TSTOP * windows.first(corner)),
                       check=_check(k, up, vdd, t0), after=list(after))


def _timing_deck(cell: str, corner: Corner, ins: list[str], outs: list[str],
                 loads: dict[str, tuple[float, ...]], declare: list[str],
                 pts: list[sweep.Point], title: str) -> str:
    head = sweep.header(cell, LIB, corner, title, OPTIONS)
    body = flop_body(cell, corner, ins, outs, loads) + _detector(corner.vdd)
    return sweep.deck(head, body, declare, pts, windows.MARGIN, windows.QUARTER)


@dataclass
class Timing:
    """What the timing bench measured: every value, each point's window (s from its measured
    edge's start) and, for a clear / preset point, its gap (s from the capturing CLK edge to the
    clear / preset edge); the cell, corner and bench for messages."""
    m: dict[str, float]
    windows: dict[str, float]
    gaps: dict[str, float]
    where: str


def _partner(fl: Flop, k: str) -> list[str]:
    """The point whose energy joins point k's in the scale of its settle test: the clear (preset)
    point of the same slew and load for Q rising (falling), and back: the two edges the clear
    (preset) instance of the former timing bench held."""
    other = {"r": "c", "c": "r", "f": "p", "p": "f"}[k[0]]
    return [other + k[1:]] if other in timing_kinds(fl) else []


def timing_check(res: Timing, fl: Flop, ctx: B.Deck, todo: list[str]) -> list[str]:
    """The points of `todo` that fail the settle test (`bench.settled`, scale: the point's and
    its partner's energies, `_partner`) or lack a delay or transition."""
    vdd = ctx.corner.vdd
    failed = []
    for k in todo:
        try:
            if k not in res.windows:
                raise B.MissingMeasurement(f"{ctx.where}: {k}: no window")
            up = k[0] in ("r", "p")
            B.settled(res.m, ctx, k, 1, vdd if up else 0.0,
                      [f"e_{x}" for x in (k, *_partner(fl, k))], res.windows[k])
            B.need(res.m, f"d_{k}", ctx.where), B.need(res.m, f"t_{k}", ctx.where)
        except B.MissingMeasurement:
            failed.append(k)
    return failed


def _retry_tmax(m: dict[str, float], k: str) -> float:
    """s: the fixed step of a rerun point: its measured transition / K when it has one, else the
    step a transition of TR_FIRST would get."""
    tr = m.get(f"t_{k}", sweep.TR_FIRST)
    return min(sweep.TMAX_CAP, max(sweep.TMAX_MIN, tr / sweep.K))


def _split(k: str) -> tuple[str, int, int]:
    """(kind, slew index, load index) of point key k (`<kind>s<si>l<li>`)."""
    si, li = k[2:].split("l")
    return k[0], int(si), int(li)


def timing_sweep(cell: str, corner: Corner, ins: list[str], outs: list[str], fl: Flop,
                 loads: dict[str, tuple[float, ...]], work: Path) -> Timing:
    """Every timing point of the flop (module docstring, 1.): the CLK->Q points in one deck, the
    clear / preset points in a second, each with its gap the window its capturing CLK->Q point
    ('r' for a clear, 'f' for a preset) took at the fastest slew and the same load (the
    sequence before a clear / preset edge is that point's: Q has settled when the clear /
    preset acts; a window the timing bench does not have: corner.window); then the points that
    have not settled (`timing_check`) rerun with fixed windows twice as long, at most
    windows.RETRIES times, each time in a deck of their own."""
    q = q_pin(outs)
    ns, nl = len(S.slews), len(loads[q])
    res = Timing({}, {}, {}, f"{LIB}__{cell} {corner.name} flop timing")
    ctx = B.Deck(cell, corner, "flop timing")
    kinds = timing_kinds(fl)
    todo: list[str] = []
    for group, stem in ((kinds[:2], "flop_timing"), (kinds[2:], "flop_timing_async")):
        if not group:
            continue
        declare, pts = [], []
        for kind in group:
            declare += sweep.Rows.declare(kind)
            for si in range(ns):
                for li in range(nl):
                    k = f"{kind}s{si}l{li}"
                    if kind in CAPTURE:
                        res.gaps[k] = res.windows.get(f"{CAPTURE[kind]}s0l{li}", corner.window)
                    pts.append(_timing_point(fl, outs, kind, si, li, loads, corner,
                                             sweep.Rows.before(kind, li, loads[q]),
                                             after=sweep.Rows.after(kind, li, f"t_{k}"),
                                             gap=res.gaps.get(k, 0.0)))
        m = ngspice.simulate(_timing_deck(cell, corner, ins, outs, loads, declare, pts,
                                          stem.replace("_", " ")), work / f"{cell}_{stem}")
        res.m.update(m)
        res.windows.update({p.key: m[f"tw_{p.key}"] - p.t0 for p in pts if f"tw_{p.key}" in m})
        todo += [p.key for p in pts]
    for attempt in range(windows.RETRIES + 1):
        failed = timing_check(res, fl, ctx, todo)
        if not failed:
            return res
        if attempt == windows.RETRIES:
            break
        print(f"[liberty] {ctx.where}: {len(failed)} points not settled, windows doubled", flush=True)
        retry = []
        for k in failed:
            kind, si, li = _split(k)
            w = 2 * res.windows.get(k, TSTOP * windows.first(corner) / 2)
            retry.append(_timing_point(fl, outs, kind, si, li, loads, corner,
                                       [f"let tmx = {sweep.fmt(_retry_tmax(res.m, k))}"], window=w,
                                       gap=res.gaps.get(k, 0.0)))
        m = ngspice.simulate(_timing_deck(cell, corner, ins, outs, loads, [], retry,
                                          f"flop timing retry {attempt + 1}"),
                             work / f"{cell}_flop_timing_retry{attempt + 1}")
        res.m.update(m)
        res.windows.update({p.key: m[f"tw_{p.key}"] - p.t0 for p in retry if f"tw_{p.key}" in m})
        todo = failed
    raise B.MissingMeasurement(f"{ctx.where}: points {failed} do not settle in windows doubled "
                               f"{windows.RETRIES} times")


def timing_arcs(res: Timing, fl: Flop, q: str, loads: dict[str, tuple[float, ...]], vdd: float
                ) -> list[dict]:
    """CLK->Q and clear/preset->Q arcs of the timing bench (every point settled: timing_sweep
    checked it), each with "windows": {output edge: [7 x 7 windows in s from the measured edge's
    start]} (one table per output edge, the shape of `arcsweep.windows_of`); a clear / preset
    arc also with "gaps": [s per load] (`timing_sweep`; the same for every slew)."""
    ns, nl = len(S.slews), len(loads[q])

    def tab(kind: str) -> dict:
        t = B.Table([], [], [])
        for si in range(ns):
            t.delay.append([]), t.trans.append([]), t.energy.append([])
            for li, cl in enumerate(loads[q]):
                k = f"{kind}s{si}l{li}"
                t.delay[-1].append(B.need(res.m, f"d_{k}", res.where))
                t.trans[-1].append(B.need(res.m, f"t_{k}", res.where))
                t.energy[-1].append(B.internal_energy(-vdd * B.need(res.m, f"e_{k}", res.where),
                                                      cl, vdd))
        return vars(t)

    def win(kind: str) -> list:
        return [[[res.windows[f"{kind}s{si}l{li}"] for li in range(nl)] for si in range(ns)]]

    arcs = [{"pin": fl.clk, "out": q, "sense": "non_unate", "type": "rising_edge", "conds": [],
             "rise": tab("r"), "fall": tab("f"), "windows": {"rise": win("r"), "fall": win("f")}}]
    for kind in timing_kinds(fl)[2:]:
        a = _async(fl, kind)
        edge = "fall" if a.kind == "clear" else "rise"
        # a clear's falling input (active low) makes Q fall: positive unate
        pos = (a.active == 0) == (a.kind == "clear")
        arcs.append({"pin": a.pin, "out": q, "sense": "positive_unate" if pos else "negative_unate",
                     "type": a.kind, "conds": [], edge: tab(kind), "windows": {edge: win(kind)},
                     "gaps": [res.gaps[f"{kind}s0l{li}"] for li in range(nl)]})
    return arcs


def timing_reference(cell: str, corner: Corner, ins: list[str], outs: list[str], fl: Flop,
                     loads: dict[str, tuple[float, ...]], kind: str, si: int, li: int,
                     window: float, tmax: float, work: Path, gap: float | None = None
                     ) -> dict[str, float]:
    """One timing point run as a converged-step reference: kind 'r' (CLK->Q, Q rises), 'f' (Q
    falls), 'c' (clear->Q, with `gap`: the clear / preset arc's "gaps"[li] in the job's result)
    or 'p' (preset->Q, likewise), the same stimulus as `timing_sweep`, a fixed window `window`
    (s from the measured edge's start) and a fixed largest step `tmax`. Returns {"delay": s,
    "trans": s, "energy": J}, the energy internal as the table's (bench.internal_energy)."""
    if kind not in timing_kinds(fl):
        raise ValueError(f"{cell}: timing kind {kind!r} not among {timing_kinds(fl)}")
    if kind in CAPTURE and gap is None:
        raise ValueError(f"{cell}: a {KINDS[kind]} point needs its gap (the arc's \"gaps\")")
    q = q_pin(outs)
    k = f"{kind}s{si}l{li}"
    (pt,) = sweep.converged([_timing_point(fl, outs, kind, si, li, loads, corner, [], window=window,
                                           gap=gap or 0.0)], {k: window}, tmax)
    tag = f"{k}_w{round(window * 1e12)}_t{round(tmax * 1e15)}"
    m = ngspice.simulate(_timing_deck(cell, corner, ins, outs, loads, [], [pt],
                                      f"flop timing reference {tag}"),
                         work / f"{cell}_flop_timeref_{tag}")
    where = f"{LIB}__{cell} {corner.name} flop timing reference {tag}"
    vdd = corner.vdd
    return {"delay": B.need(m, f"d_{k}", where), "trans": B.need(m, f"t_{k}", where),
            "energy": B.internal_energy(-vdd * B.need(m, f"e_{k}", where), loads[q][li], vdd)}


# ---- input-pin energy -----------------------------------------------------------------------------
def quiet_states(fl: Flop, ins: list[str], logic: dict, q: str) -> dict[str, list[dict[str, int]]]:
    """{pin: [states of the other inputs and Q]} in which both edges of the pin switch no
    output: CLK where the clocked next state equals Q (or a clear/preset holds Q); a
    synchronous input with CLK held (unless a combinational output follows it: TDC_TAP's DO
    makes D switch an output in every state); a clear/preset while Q already holds its forced
    value. Only states that can hold (leak_states) count."""
    held_ = leak_states(fl, q)
    comb = {o: e for o, e in logic["function"].items() if o != q}
    out: dict[str, list[dict[str, int]]] = {}
    for p in ins:
        if any(p in support(e) for e in comb.values()):
            continue
        seen = []
        for st in held_:
            side = {x: v for x, v in st.items() if x != p}
            if side in seen:
                continue
            forced = [a for a in fl.asyncs if a.pin != p and side[a.pin] == a.active]
            if p == fl.clk:
                ok = bool(forced) or fl.next({**side, STATE: side[q]}) == side[q]
            elif any(a.pin == p for a in fl.asyncs):
                (a,) = [a for a in fl.asyncs if a.pin == p]
                ok = side[q] == a.q and not any(f.q != a.q for f in forced)
            else:
                ok = True
            # the toggled pin's own two levels must both be states that hold
            if ok and all({**side, p: v} in held_ for v in (0, 1)):
                seen.append(side)
        if seen:
            out[p] = seen
    return out


TL = (0.1e-9, 0.6e-9, 1.1e-9)
"""s: the input-pin and leakage presets: CLK up, CLK down, CLK to its level."""
T_IN = TL[2] + 0.4e-9
"""s: the input-pin presets set every other input to its level."""
T_A = T_IN + 0.8e-9
"""s: an input pin's rising edge starts here; its falling edge one window later."""
def _pin_src(fl: Flop, p: str, st: dict[str, int], q: str, r: float, w: float, vdd: float
             ) -> dict[str, list[tuple[float, float]]]:
    """PWL points of every input of an input-pin point: the state set by fast presets (a CLK
    pulse capturing Q; CLK to its level with the capturing inputs still on, so a CLK held high
    has captured Q again; 0.4 ns later every other input to its level, the toggled pin low),
    then the pin rises at T_A and falls one window w later, both with the slew's ramp
    (`sweep.ramp` segments): the former bench's stimulus. (Each edge from presets of its own
    instead, CLK's fall followed a CLK raised before the other inputs took their levels:
    DFFR_1's and TDC_TAP's with D high, Q low and the clear active drew 8-9 % more.)"""
    fast = S.ramp(S.slews[0])
    lvl = {fl.clk: 0, **st, p: 0}
    cap = fl.capture(st[q])
    src = {fl.clk: levels(0, [(TL[0], fast, 1), (TL[1], fast, 0), (TL[2], fast, lvl[fl.clk])], vdd)}
    for x in fl.sync:
        src[x] = levels(cap.get(x, 0), [(T_IN, fast, lvl[x])], vdd)
    for a in fl.asyncs:
        src[a.pin] = levels(1 - a.active, [(T_IN, fast, lvl[a.pin])], vdd)
    src[p] = ([x for x in src[p] if x[0] < T_A] + sweep.ramp(T_A, r, 0.0, vdd)
              + sweep.ramp(T_A + w, r, vdd, 0.0))
    return src


def _pin_meas(k: str, pin: str, t0: float, w: float, idc: float) -> list[str]:
    """Measurements of edge k of an input-pin point over its window [t0, t0 + w]: pinsweep's
    (`static_meas`, which reads the vectors t0 and tw), Q at the window's end, the window's end
    as `tw_<k>` and the final state's static current `idc` as `idc_<k>` (pinsweep.net_charge
    reads both)."""
    return [f"let t0 = {sweep.fmt(t0)}", f"let tw = {sweep.fmt(t0 + w)}",
            *pinsweep.static_meas(k, "vdd", f"vp_{pin.lower()}"),
            "let tso = tw - 1e-12", f"meas tran so_{k} find v(out) at=$&tso", f"echo tw_{k} = $&tw",
            f"echo idc_{k} = {idc:.7g}"]


def _pin_settled(m: dict[str, float], edges: list[tuple[str, float]], rail: float, where: str,
                 vdd: float) -> bool:
    """Whether both edges ((key, start)) of a pin's pair settled: pinsweep.settled_pair's test,
    and Q within S.settle x VDD of its rail at the end of both windows."""
    try:
        pinsweep.settled_pair(m, edges, where, vdd)
        return all(abs(B.need(m, f"so_{k}", where) - rail) <= S.settle * vdd for k, _ in edges)
    except B.MissingMeasurement:
        return False


def inpower_sweep(cell: str, corner: Corner, ins: list[str], outs: list[str], fl: Flop,
                  states: dict[str, list[dict[str, int]]], loads: dict[str, tuple[float, ...]],
                  leak: tuple[dict[str, float], list[dict[str, int]]], work: Path
                  ) -> dict[str, list[dict]]:
    """{pin: [{"when": state, "rise": [J per slew], "fall": [...], "windows": {edge: [s per
    slew]}}]}: per pin, quiet state and slew, a point (`_pin_src`) whose rising and falling
    edges each draw from VPWR over their window, less the final state's static current times
    the window: pinsweep's definition, measured and taken off with its `static_meas` and
    `net_charge`. A flop's static current cannot come from a DC operating point, as pinsweep's
    does (with CLK at either level one latch holds whatever the solution lands on), so it is the
    final state's held leakage current, `leak` ((measurements, states) of `leak_sweep`, run
    with bench.LEAK_OPTIONS' gmin of 1e-15 S against this deck's 1e-12 S: the gmin currents,
    picoamperes, are not taken off). Both windows must have settled and Q sit on its rail at
    their ends (`_pin_settled`); the pairs that have not run again with their windows doubled,
    at most windows.RETRIES times. One deck (and one per retry); outputs on their smallest load;
    each window is the one the edge ended with (s from the edge's start)."""
    q = q_pin(outs)
    vdd = corner.vdd
    ml, held_states = leak
    where = f"{LIB}__{cell} {corner.name} flop input power"
    head = sweep.header(cell, LIB, corner, "flop input power", OPTIONS)
    body = flop_body(cell, corner, ins, outs, loads)
    pairs = {(pi, ti, si): (p, st) for pi, (p, sts) in enumerate(states.items())
             for ti, st in enumerate(sts) for si in range(len(S.slews))}
    win = {x: pinsweep.first_window(corner, S.ramp(S.slews[x[2]])) for x in pairs}

    def idc(p: str, st: dict[str, int], nth: int) -> float:
        """A: the held current (VPWR's, as `meas avg i(vdd)` reads it) of the state edge nth
        ends in."""
        final = {**st, p: 1 if nth == 1 else 0}
        (i,) = [i for i, x in enumerate(held_states) if x == final]
        return B.need(ml, f"l_v{i}", where)

    m: dict[str, float] = {}
    todo = sorted(pairs)
    for attempt in range(windows.RETRIES + 1):
        pts = []
        for pi, ti, si in todo:
            p, st = pairs[pi, ti, si]
            r, w = S.ramp(S.slews[si]), win[pi, ti, si]
            src = _pin_src(fl, p, st, q, r, w, vdd)
            pts.append(sweep.Point(
                key=f"q{pi}t{ti}s{si}",
                setup=[sweep.alter_pwl(f"vp_{x.lower()}", v) for x, v in src.items()],
                step=[f"let tmx = {sweep.fmt(pinsweep.step(si))}"], t0=T_A,
                meas=[x for nth in (1, 2) for x in _pin_meas(pinsweep.key(nth, pi, ti, si), p,
                                                             T_A + (nth - 1) * w, w,
                                                             idc(p, st, nth))],
                window=2 * w, tstop=T_A + 2 * w))
        stem = "flop_input_power" + (f"_retry{attempt}" if attempt else "")
        m.update(ngspice.simulate(sweep.deck(head, body, ["let t0 = 0"], pts, windows.MARGIN,
                                             windows.QUARTER), work / f"{cell}_{stem}"))
        todo = [x for x in todo
                if not _pin_settled(m, [(pinsweep.key(nth, *x), T_A + (nth - 1) * win[x])
                                        for nth in (1, 2)], pairs[x][1][q] * vdd, where, vdd)]
        if not todo:
            break
        if attempt == windows.RETRIES:
            raise B.MissingMeasurement(f"{where}: (pin, state, slew) {todo} do not settle in windows "
                                       f"doubled {windows.RETRIES} times")
        print(f"[liberty] {where}: {len(todo)} pin edges not settled, windows doubled", flush=True)
        for x in todo:
            win[x] *= 2
    out: dict[str, list[dict]] = {}
    for (pi, ti, si), (p, st) in pairs.items():
        if si == 0:
            out.setdefault(p, []).append({"when": st, "rise": [], "fall": [],
                                          "windows": {"rise": [], "fall": []}})
        row = out[p][ti]
        for nth, edge in ((1, "rise"), (2, "fall")):
            k, t0 = pinsweep.key(nth, pi, ti, si), T_A + (nth - 1) * win[pi, ti, si]
            row[edge].append(-vdd * pinsweep.net_charge(m, k, t0, where)[0])
            row["windows"][edge].append(win[pi, ti, si])
    return out


# ---- leakage --------------------------------------------------------------------------------------
def leak_states(fl: Flop, q: str) -> list[dict[str, int]]:
    """Every static state (synchronous inputs, CLK, asynchronous inputs, stored Q) that can
    hold: an active clear or preset decides Q."""
    keys = [*fl.sync, fl.clk, *(a.pin for a in fl.asyncs), q]
    out = []
    for v in itertools.product((0, 1), repeat=len(keys)):
        st = dict(zip(keys, v))
        forced = {a.q for a in fl.asyncs if st[a.pin] == a.active}
        if len(forced) > 1 or (forced and st[q] not in forced):
            continue
        out.append(st)
    return out


def leak_sweep(cell: str, corner: Corner, ins: list[str], outs: list[str], fl: Flop,
               loads: dict[str, tuple[float, ...]], work: Path
               ) -> tuple[dict[str, float], B.Deck, list[dict[str, int]]]:
    """(measurements, the bench for messages and floors, states): per static state (leak_states)
    a point, the state set by fast presets (a CLK pulse capturing the stored Q, then every input
    to its state), then held to bench.LEAK_HOLD with steps of up to a thousandth of it
    (bench.LEAK_OPTIONS); l_v<i> the mean VPWR current over the last tenth, q_v<i> Q at the end.
    A state that did not hold is an error, not a leakage figure (`held`)."""
    q = q_pin(outs)
    vdd, hold = corner.vdd, B.LEAK_HOLD
    fast = S.ramp(S.slews[0])
    states = leak_states(fl, q)
    pts = []
    for i, st in enumerate(states):
        cap = fl.capture(st[q])
        src = {fl.clk: levels(0, [(TL[0], fast, 1), (TL[1], fast, 0), (TL[2], fast, st[fl.clk])], vdd)}
        for p in fl.sync:
            src[p] = levels(cap.get(p, 0), [(TL[2], fast, st[p])], vdd)
        for a in fl.asyncs:
            src[a.pin] = levels(1 - a.active, [(TL[2], fast, st[a.pin])], vdd)
        k = f"v{i}"
        pts.append(sweep.Point(
            key=k, setup=[sweep.alter_pwl(f"vp_{p.lower()}", v) for p, v in src.items()],
            step=[f"let tmx = {sweep.fmt(hold / 1000)}"], t0=0.0,
            meas=[f"meas tran l_{k} avg i(vdd) from={sweep.fmt(0.9 * hold)} to={sweep.fmt(hold)}",
                  f"meas tran q_{k} find v(out) at={sweep.fmt(hold)}"],
            window=hold, tstop=hold))
    head = sweep.header(cell, LIB, corner, "flop leak", B.LEAK_OPTIONS)
    text = sweep.deck(head, flop_body(cell, corner, ins, outs, loads), [], pts, windows.MARGIN,
                      windows.QUARTER)
    m = ngspice.simulate(text, work / f"{cell}_flop_leak")
    return m, B.Deck(cell, corner, "flop leak", options=B.LEAK_OPTIONS), states


def held(m: dict[str, float], deck: B.Deck, states: list[dict[str, int]], q: str) -> None:
    """Every leakage state still stores its Q at the end of the hold, and has settled: Q sits
    at its rail within floors.settled_tol (RELTOL x kT/q, 26 uV at 25 C). The gates Q drives
    then leak within RELTOL of what they draw with Q on the rail. The flops read 3-9 nV off
    their rails. A Q further off is a state that was not set or has not settled yet, and its
    supply current is not the state's leakage."""
    vdd, tol = deck.corner.vdd, settled_tol(deck.options, deck.corner.temp)
    bad = []
    for i, st in enumerate(states):
        got = B.need(m, f"q_v{i}", deck.where)
        if abs(got - st[q] * vdd) > tol:
            bad.append(f"{when(st)}: Q = {got:.7g} V, {abs(got - st[q] * vdd):.3g} V off its rail")
    if bad:
        raise RuntimeError(f"{deck.where}: states not held (Q off its rail by more than "
                           f"RELTOL x kT/q = {tol:.3g} V): " + "; ".join(bad))


# ---- one flop cell at one corner: its jobs ---------------------------------------------------------
def constraint_pins(fl: Flop) -> list[str]:
    """The pins a flop's constraint searches constrain: the synchronous inputs, the clears and
    presets, CLK (its pulse widths)."""
    return [*fl.sync, *(a.pin for a in fl.asyncs), fl.clk]


def constraint_entries(fl: Flop, pin: str, r: dict[tuple[str, str], list]) -> list[dict]:
    """The Liberty timing groups of pin `pin` from its tables `r`
    (`searches.constraint_searches`): a synchronous input's setup and hold on CLK's rising edge
    (rise and fall tables); a clear's or preset's recovery and removal on CLK's rising edge,
    checked on its release edge, and its active pulse width; CLK's pulse widths, high (rise)
    and low (fall)."""
    idx = list(SLEWS3)
    if pin in fl.sync:
        return [{"pin": pin, "related": fl.clk, "type": f"{kind}_rising", "idx1": idx, "idx2": idx,
                 "rise": r[f"{kind}_rise", pin], "fall": r[f"{kind}_fall", pin]}
                for kind in ("setup", "hold")]
    if pin == fl.clk:
        return [{"pin": pin, "related": pin, "type": "min_pulse_width", "idx1": idx,
                 "rise": r["mpw_high", pin], "fall": r["mpw_low", pin]}]
    (a,) = [a for a in fl.asyncs if a.pin == pin]
    e = "rise" if a.active == 0 else "fall"
    return [*({"pin": pin, "related": fl.clk, "type": f"{kind}_rising", "idx1": idx, "idx2": idx,
               e: r[kind, pin]} for kind in ("recovery", "removal")),
            {"pin": pin, "related": pin, "type": "min_pulse_width", "idx1": idx,
             ("fall" if a.active == 0 else "rise"): r[f"mpw_{pin}", pin]}]


def comb_arcs(fl: Flop, logic: dict, outs: list[str]) -> list[B.Arc]:
    """The combinational arcs of the data input to every output other than Q (TDC_TAP's DO),
    measured with CLK low and the asynchronous inputs inactive."""
    side = ((fl.clk, 0), *fl.idle().items())
    return [B.Arc(fl.data, o, [B.Cond(side, bool(evaluate(logic["function"][o], {fl.data: 1})
                                                 > evaluate(logic["function"][o], {fl.data: 0})))])
            for o in outs if o != q_pin(outs)]


def parts(corner: Corner, ins: list[str], outs: list[str], logic: dict) -> list[tuple[str, int]]:
    """The jobs of a flop at a corner (`part`) in the order their results merge, each with about
    the transients it runs (a search: its generous end and the halvings of a seeded bracket):
    the timing sweep (the clear / preset points take their gaps from the CLK->Q windows, so
    they stay in one job), the combinational arcs, the capacitance, the leakage states with the
    input-pin energies (which take each final state's current from them), and one job per
    constrained pin (`constraint_pins`)."""
    fl = parse(logic["flop"], ins)
    points = len(S.slews) * len(S.loads_1x)
    comb = comb_arcs(fl, logic, outs)
    quiet = quiet_states(fl, ins, logic, q_pin(outs))
    specs = constraint_specs(corner, fl)
    runs = 1 + halvings(0.0, 2 * SEED)
    return ([("timing", len(timing_kinds(fl)) * points)]
            + ([("comb", 2 * points * len(comb))] if comb else [])
            + [("cap", len(ins)),
               ("power", len(leak_states(fl, q_pin(outs)))
                + 2 * len(S.slews) * sum(len(v) for v in quiet.values()))]
            + [(f"constraints_{p}", runs * sum(sp.pin == p for sp in specs))
               for p in constraint_pins(fl)])


def part(name: str, cell: str, corner: Corner, ins: list[str], outs: list[str], logic: dict,
         loads: dict[str, tuple[float, ...]], work: Path) -> dict:
    """The benches of job `name` of `parts` (the module docstring), in the job's folder `work`:
    arcs (each with its windows), pin capacitances, leakage per state with input-pin energies,
    or a pin's constraint groups, as the Liberty writer reads them."""
    fl = parse(logic["flop"], ins)
    q = q_pin(outs)
    vdd = corner.vdd
    if name == "timing":
        res = B.timed(f"{cell} {corner.name} flop timing ({len(timing_kinds(fl))} kinds x "
                      f"{len(S.slews)} slews x {len(S.loads_1x)} loads)", timing_sweep, cell, corner,
                      ins, outs, fl, loads, work)
        return {"arcs": timing_arcs(res, fl, q, loads, vdd)}
    if name == "comb":
        comb = comb_arcs(fl, logic, outs)
        sw, keys = B.timed(f"{cell} {corner.name} combinational arcs", arcsweep.comb_sweep, cell,
                           corner, comb, loads, work)
        return {"arcs": [arcsweep.arc_result(sw, a, i, keys, loads[a.out], vdd)
                         for i, a in enumerate(comb)]}
    if name == "cap":     # the pin's edges with the others at rest, windows 2x the corner's
        rest = {**fl.idle(), **dict(fl.side)}
        state = {p: {x: rest.get(x, 0) for x in ins if x != p} for p in ins}
        cap = B.cap_deck(cell, dataclasses.replace(corner, window=corner.window * windows.STRETCH[0]),
                         ins, state, outs, loads)
        cap.tmax = CAP_TMAX
        return {"caps": B.pin_caps(B.timed(f"{cell} {corner.name} capacitance ({len(cap.parts)} "
                                           f"instances)", B.run_deck, cap, work), cap, ins)}
    if name == "power":
        ml, ld, states = B.timed(f"{cell} {corner.name} leakage states", leak_sweep, cell, corner,
                                 ins, outs, fl, loads, work)
        held(ml, ld, states, q)
        quiet = quiet_states(fl, ins, logic, q)
        return {"leakage": B.leakages(ml, ld, states),
                "inpower": B.timed(f"{cell} {corner.name} input power", inpower_sweep, cell, corner,
                                   ins, outs, fl, quiet, loads, (ml, states), work)}
    stem, _, pin = name.partition("_")
    if stem != "constraints" or pin not in constraint_pins(fl):
        raise ValueError(f"{cell}: no flop job {name!r}")
    r = B.timed(f"{cell} {corner.name} {pin} constraint searches", constraint_searches, cell,
                corner, ins, outs, fl, loads, work, pin)
    return {"constraints": constraint_entries(fl, pin, r)}
