"""ngspice benches for the flops (DFF_1, DFFR_1, EDFF_1, TDC_TAP): cells with a Liberty ff
group (FLOP in the cell script), clocked on the rising edge, with or without an asynchronous
clear or preset and with any synchronous next_state (an enable: EDFF_1). The pins' roles come
from `witrack.characterise.engine.flop`.

Two benches per cell and corner (each run as ngspice decks of a few instances, bench.run_deck):

1. timing: two instances per CLK slew x Q load (7 x 7), see `timing_decks` (CLK->Q rise and
   a clear in one, CLK->Q fall and a preset in the other; an instance without a second edge
   stops after its first window). A combinational output of the data input (TDC_TAP's DO)
   gets a combinational sweep (bench.comb_sweep; CLK low, clear/preset inactive). The bench
   also holds the capacitance instances; the per-state leakage has a bench of its own
   (`leak_deck`).
2. constraints: every constraint is a pass/fail search on one time parameter p of one
   instance, bisected inside one `.control` loop (`alter` of the searched PWL source, one
   transient per halving; one instance per ngspice run): 3 CLK slews x 3 input slews for setup
   and hold of every synchronous input (rising and falling, the others and the stored state at
   a sensitising condition, `Flop.case`), recovery and removal of a clear/preset; 3 slews for
   the minimum pulse widths (CLK high, CLK low, clear/preset active). Pass criteria: Q crosses
   50 % before CLK 50 % + 1.1 x the CLK->Q delay measured with p at the full bracket's
   generous end (setup, hold, recovery, where Q changes) and is still right at the end; where
   the expected Q is the stored one (an enable turned off), Q keeps it to the end; Q keeps the
   cleared/preset state (removal); Q ends at the captured / cleared value (pulse widths). A
   search starts from a bracket its table neighbours predict (`seed`) and halves it down to
   RESOLUTION (`constraint_searches`).
"""
from __future__ import annotations

import dataclasses
import itertools
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from witrack.characterise.engine.corners import Corner
from witrack.characterise.engine.settings import LIBERTY as S
from witrack.characterise.liberty import bench as B, windows
from witrack.characterise.engine.expr import evaluate, support, when
from witrack.characterise.engine.floors import settled_tol
from witrack.characterise.engine.flop import STATE, Flop, parse

SLEWS3 = (S.slews[0], S.slews[3], S.slews[6])   # constraint index (ns)
TMAX_SEARCH = "20p"                             # constraint deck: largest internal step
TMAX_TIMING = "10p"                             # flop timing deck: cost vs accuracy
FLOP_CHUNK = 4     # flop instances per timing run (bench.CHUNK): DFFR_1 tt, 16 instances took
                   # 9.6 / 7.7 / 7.8 / 11.7 s in runs of 1 / 2 / 4 / 8
PUSH = 1.1                                      # allowed CLK->Q push-out (10 %): the usual
                                                # definition of a constraint, not a floor
T_EDGE = 2.4e-9                                 # measured CLK edge starts (presets done)


def levels(v0: int, steps: list[tuple[float, float, int]], vdd: float) -> list[tuple[float, float]]:
    """PWL points of a logic signal starting at v0 that ramps to each (start, ramp, level)
    where the level changes."""
    pts, v = [(0.0, v0 * vdd)], v0
    for t, r, new in steps:
        if new != v:
            pts += [(t, v * vdd), (t + r, new * vdd)]
            v = new
    if len(pts) == 1:        # a constant: ngspice wants a PWL of two points
        pts.append((T_EDGE, v0 * vdd))
    return pts


def node(pin: str, k: str) -> str:
    return f"n{pin.lower()}{k}"


def timing_decks(cell: str, corner: Corner, ins: list[str], outs: list[str], fl: Flop,
                 loads: dict[str, tuple[float, ...]]) -> list[B.Deck]:
    """Two instances per CLK slew x Q load. 'r': a fast CLK pulse stores 0, the synchronous
    inputs change to capture 1, CLK rises at T_EDGE (CLK->Q rise); a clear, if the flop has
    one, acts one window later. 'f': the same storing 1 and capturing 0 (CLK->Q fall), then a
    preset, if any. Only the measured edges use the table slew; the presets use the fastest
    slew so the run stays short; asynchronous inputs rest at their inactive level. The
    instances with a second edge and those without run as decks of their own, the latter one
    window shorter (nothing after the CLK->Q window is read)."""
    q = _q(outs)
    two = B.Deck(cell, corner, "flop timing", chunk=FLOP_CHUNK)
    one = B.Deck(cell, corner, "flop timing q", chunk=FLOP_CHUNK)
    w, vdd, h = corner.window, corner.vdd, corner.vdd / 2
    fast = S.ramp(S.slews[0])
    t1 = T_EDGE
    # a flop behind a D buffer (TDC_TAP: an extra output DO) captures later: at ss its preset
    # at 0.3 ns missed the buffered D
    tp = 0.3e-9 if len(outs) == 1 else 0.8e-9
    two.tstop, one.tstop = t1 + 2 * w, t1 + w
    clear = [a for a in fl.asyncs if a.kind == "clear"]
    preset = [a for a in fl.asyncs if a.kind == "preset"]
    for si, s in enumerate(S.slews):
        r = S.ramp(s)
        for li in range(len(S.slews)):
            for kind, q0, act in (("r", 0, clear), ("f", 1, preset)):
                k = f"{kind}s{si}l{li}"
                src = {fl.clk: levels(0, [(tp, fast, 1), (tp + 0.5e-9, fast, 0), (t1, r, 1)], vdd)}
                first, then = fl.capture(q0), fl.capture(1 - q0)
                for p in fl.sync:
                    src[p] = levels(first.get(p, 0), [(tp + 0.7e-9, fast, then.get(p, 0))], vdd)
                for a in fl.asyncs:
                    src[a.pin] = levels(1 - a.active, [(t1 + w, r, a.active)] if a in act[:1] else [], vdd)
                conn = {p: node(p, k) for p in src}
                conn.update({o: f"o{k}_{o}" for o in outs})
                p = f"s{si}l{li}"
                meas = _edge("qr" if kind == "r" else "qf", p, f"v({node(fl.clk, k)}) val={h} rise=2",
                             f"o{k}_{q}", "rise" if kind == "r" else "fall", vdd, t1, t1 + w, f"vdd{k}")
                meas += B.settle_meas(k, 1, f"o{k}_{q}", t1, t1 + w)
                if act[:1]:
                    meas += B.settle_meas(k, 2, f"o{k}_{q}", t1 + w, t1 + 2 * w)
                for a in act[:1]:
                    e = "fall" if a.active == 0 else "rise"
                    meas += _edge("cl" if a.kind == "clear" else "pr", p,
                                  f"v({node(a.pin, k)}) val={h} {e}=1", f"o{k}_{q}",
                                  "fall" if a.kind == "clear" else "rise", vdd, t1 + w, t1 + 2 * w,
                                  f"vdd{k}")
                # only Q carries the table load: a heavy load on TDC_TAP's DO (the flop's own
                # D) made the fast preset capture miss (its DO arc has its own bench)
                (two if act else one).part(k, [f"Vdd{k} vdd{k} 0 {vdd}",
                           *(f"V{conn[p]} {conn[p]} 0 {B.pwl(pts)}" for p, pts in src.items()),
                           B.instance(cell, k, conn),
                           *(f"C{k}_{o} o{k}_{o} 0 {B.fmt(loads[o][li if o == q else 0] * 1e-12)}"
                             for o in outs)], meas)
    return [d for d in (two, one) if d.parts]


def quiet_states(fl: Flop, ins: list[str], logic: dict, q: str) -> dict[str, list[dict[str, int]]]:
    """{pin: [states of the other inputs and Q]} in which both edges of the pin switch no
    output: CLK where the clocked next state equals Q (or a clear/preset holds Q); a
    synchronous input with CLK held (unless a combinational output follows it: TDC_TAP's DO
    makes D switch an output in every state); a clear/preset while Q already holds its forced
    value. Only states that can hold (leak_states) count."""
    held = leak_states(fl, q)
    comb = {o: e for o, e in logic["function"].items() if o != q}
    out: dict[str, list[dict[str, int]]] = {}
    for p in ins:
        if any(p in support(e) for e in comb.values()):
            continue
        seen = []
        for st in held:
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
            if ok and all({**side, p: v} in held for v in (0, 1)):
                seen.append(side)
        if seen:
            out[p] = seen
    return out


def inpower_deck(cell: str, corner: Corner, outs: list[str], fl: Flop,
                 states: dict[str, list[dict[str, int]]], loads: dict[str, tuple[float, ...]]
                 ) -> B.Deck:
    """One instance per (pin, quiet state, slew): the state set by fast presets (a CLK pulse
    capturing Q; CLK to its level with the capturing inputs still on, so a CLK held high has
    captured Q again; 0.4 ns later every other input to its level, the toggled pin low), then
    the pin rises at T_EDGE + 1 ns and falls one window later; energy drawn from VPWR over
    each window. Q must sit on its rail and every node settle at the end of both windows
    (bench.settled)."""
    q = _q(outs)
    vdd, w = corner.vdd, corner.window
    d = B.Deck(cell, corner, "flop input power", chunk=FLOP_CHUNK)
    tl = (B.T0 + 1e-9, B.T0 + 1.5e-9, B.T0 + 2e-9)
    t_in, t_a = tl[2] + 0.4e-9, T_EDGE + 1e-9
    fast = S.ramp(S.slews[0])
    for pi, (p, sts) in enumerate(states.items()):
        for st_i, st in enumerate(sts):
            full = {**st, p: 0}
            for si, s in enumerate(S.slews):
                k = f"q{pi}t{st_i}s{si}"
                r = S.ramp(s)
                cap = fl.capture(st[q])
                lvl = {fl.clk: 0, **full}
                src = {fl.clk: levels(0, [(tl[0], fast, 1), (tl[1], fast, 0), (tl[2], fast, lvl[fl.clk])], vdd)}
                for x in fl.sync:
                    src[x] = levels(cap.get(x, 0), [(t_in, fast, lvl[x])], vdd)
                for a in fl.asyncs:
                    src[a.pin] = levels(1 - a.active, [(t_in, fast, lvl[a.pin])], vdd)
                if len(src[p]) == 2 and src[p][-1][0] == T_EDGE:   # levels' constant
                    src[p] = src[p][:1]
                src[p] = src[p] + [(t_a, 0.0), (t_a + r, vdd), (t_a + w, vdd), (t_a + w + r, 0.0)]
                conn = {x: node(x, k) for x in src}
                conn.update({o: f"o{k}_{o}" for o in outs})
                d.part(k, [f"Vdd{k} vdd{k} 0 {vdd}",
                           *(f"V{conn[x]} {conn[x]} 0 {B.pwl(pts)}" for x, pts in src.items()),
                           B.instance(cell, k, conn),
                           *(f"C{k}_{o} o{k}_{o} 0 {B.fmt(loads[o][0] * 1e-12)}" for o in outs)],
                       [f"meas tran e1_{k} integ i(vdd{k}) from={B.fmt(t_a)} to={B.fmt(t_a + w)}",
                        f"meas tran e2_{k} integ i(vdd{k}) from={B.fmt(t_a + w)} to={B.fmt(t_a + 2 * w)}"]
                       + B.pin_charge_meas(k, f"v{conn[p]}", t_a, w)
                       + B.settle_meas(k, 1, f"o{k}_{q}", t_a, t_a + w)
                       + B.settle_meas(k, 2, f"o{k}_{q}", t_a + w, t_a + 2 * w))
    d.tstop = t_a + 2 * w
    return d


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


def leak_deck(cell: str, corner: Corner, outs: list[str], fl: Flop
              ) -> tuple[B.Deck, list[dict[str, int]]]:
    """One instance per static state (leak_states), set by fast presets (a CLK pulse capturing
    the stored Q, then every input to its state), then held (bench.leak_hold,
    bench.LEAK_OPTIONS). Q is read at the end: a state that did not hold is an error, not a
    leakage figure."""
    q = _q(outs)
    vdd = corner.vdd
    d = B.Deck(cell, corner, "flop leak", chunk=FLOP_CHUNK, options=B.LEAK_OPTIONS)
    states = leak_states(fl, q)
    tl = (B.T0 + 1e-9, B.T0 + 1.5e-9, B.T0 + 2e-9)   # CLK up, CLK down, inputs set
    fast = S.ramp(S.slews[0])
    for i, st in enumerate(states):
        k = f"v{i}"
        cap = fl.capture(st[q])
        src = {fl.clk: levels(0, [(tl[0], fast, 1), (tl[1], fast, 0), (tl[2], fast, st[fl.clk])], vdd)}
        for p in fl.sync:
            src[p] = levels(cap.get(p, 0), [(tl[2], fast, st[p])], vdd)
        for a in fl.asyncs:
            src[a.pin] = levels(1 - a.active, [(tl[2], fast, st[a.pin])], vdd)
        conn = {p: node(p, k) for p in src}
        d.part(k, [f"Vdd{k} vdd{k} 0 {vdd}",
                   *(f"V{conn[p]} {conn[p]} 0 {B.pwl(pts)}" for p, pts in src.items()),
                   B.instance(cell, k, {**conn, q: f"q{k}"})],
               [B.leak_meas(k), f"meas tran q_{k} find v(q{k}) at={B.fmt(B.LEAK_HOLD)}"])
    B.leak_hold(d)
    return d, states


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


def _edge(name, k, trig, out, edge, vdd, a, b, supply) -> list[str]:
    lo, hi = 0.2 * vdd, 0.8 * vdd
    x, y = (lo, hi) if edge == "rise" else (hi, lo)
    return [f"meas tran {name}d_{k} trig {trig} targ v({out}) val={vdd / 2} {edge}=1 td={B.fmt(a)}",
            f"meas tran {name}t_{k} trig v({out}) val={x} {edge}=1 td={B.fmt(a)} "
            f"targ v({out}) val={y} {edge}=1 td={B.fmt(a)}",
            f"meas tran {name}e_{k} integ i({supply}) from={B.fmt(a)} to={B.fmt(b)}"]


def _q(outs: list[str]) -> str:
    if "Q" not in outs:
        raise ValueError(f"flop without output Q: {outs}")
    return "Q"


# ---- constraint searches ------------------------------------------------------------------------
@dataclass
class Search:
    """One bisection on the time parameter p of instance `key`; pass for large p."""
    key: str
    kind: str                   # setup_rise, hold_fall, recovery, removal, mpw_high, mpw_low
    pin: str                    # the constrained pin (CLK for its pulse widths)
    i: int                      # related (CLK / async) slew index
    j: int                      # constrained slew index (0 for pulse widths)
    lo: float
    hi: float
    expect_high: bool           # Q at the check time(s)
    use_ref: bool               # check at CLK 50 % + PUSH x reference CLK->Q delay
    t_clk: float                # CLK 50 % of the test edge (reference point)
    node: str                   # the pin whose searched edge moves
    t_base: float               # the searched edge's 50 % point is t_base + sign * p
    sign: int
    ramp: float
    up: bool                    # the searched edge rises


@dataclass(frozen=True)
class Spec:
    """One constraint search before its timing: what the instance stores first (q0), the input
    levels of the test (from t_pre), the fixed edges as a function of the test edge's time tb
    ({pin: [(t50, ramp, level)]}), the searched edge (pin, sign, ramp, rises), the full
    bracket, and the related pin's ramp."""
    kind: str
    pin: str
    i: int
    j: int
    q0: int
    test: tuple[tuple[str, int], ...]
    fixed: Callable[[float], dict[str, list[tuple[float, float, int]]]]
    searched: tuple[str, int, float, bool]
    expect_high: bool
    use_ref: bool
    lo: float
    hi: float
    rc: float


T_PRE = 1.1e-9        # the inputs take the test's levels (after the preset pulse at TA, TA_OFF)
TA, TA_OFF = 0.4e-9, 0.9e-9
Q_SETTLE = 0.6e-9     # after the latest edge of a full-bracket search, before its final check of Q
RESOLUTION = 2e-12
"""s: a search halves its bracket until it is this narrow (the tables are read by STA, which
signs off in tens of ps)."""
SEED = 50e-12
"""s: half-width of a bracket seeded from the table neighbours (`seed`)."""
RAMP_SHIFT = 0.6
"""How far a boundary may move on the first row or column, as a fraction of the change of the
ramp that moved (DFFR_1 ss: 0.15-0.5)."""


def constraint_specs(corner: Corner, fl: Flop) -> list[Spec]:
    """Every search of a flop at a corner, each (kind, pin) in table order (related slew i,
    then constrained slew j), so that a point's neighbours come before it.

    Every search starts from a known state: a fast CLK pulse at TA stores q0 (the synchronous
    inputs at fl.capture(q0)); at T_PRE the inputs take the values of the test; the test edge
    of CLK is at tb. Setup/hold of a synchronous pin: the others at its sensitising condition,
    q0 the opposite of the state the test expects. Recovery/removal of a clear (preset): it
    acts from T_PRE, the data would store the other state. Pulse widths: CLK high (a capture
    after a rise at tb), CLK low (a capture after a fall at tb), the clear (preset) active."""
    span = corner.window / 2           # search range -span..span (EDFF_1's mux input at ss and
                                       # 1.2 ns slews still set up at -span / 2)
    fast = S.ramp(S.slews[0])
    pulse = [(TA, fast, 1), (TA_OFF, fast, 0)]
    out: list[Spec] = []
    for i, cs in enumerate(SLEWS3):
        rc = S.ramp(cs)

        def clk_edge(tb: float, rc: float = rc) -> dict:
            return {fl.clk: pulse + [(tb, rc, 1)]}

        for j, ds in enumerate(SLEWS3):
            rd = S.ramp(ds)
            for p in fl.sync:
                for e, vo in (("rise", 0), ("fall", 1)):
                    vn = 1 - vo
                    # setup: p takes vn the searched time before the edge; hold: after it
                    for kind, at_edge in (("setup", vn), ("hold", vo)):
                        q0, test, want = fl.case(p, at_edge)
                        out.append(Spec(f"{kind}_{e}", p, i, j, q0, tuple({**test, p: vo}.items()),
                                        clk_edge, (p, 1 if kind == "hold" else -1, rd, vn == 1),
                                        bool(want), want != q0, -span, span, rc))
            for a in fl.asyncs:
                # the flop held by the clear (preset) from T_PRE; its release the searched
                # time before (recovery: the edge captures) or after (removal: it does not)
                test = tuple({**fl.capture(1 - a.q), a.pin: a.active}.items())
                out.append(Spec("recovery", a.pin, i, j, a.q, test, clk_edge,
                                (a.pin, -1, rd, a.active == 0), a.q == 0, True, -span, span, rc))
                out.append(Spec("removal", a.pin, i, j, a.q, test, clk_edge,
                                (a.pin, 1, rd, a.active == 0), a.q == 1, False, -span, span, rc))
        lo_w, hi_w = 0.02e-9, span
        # CLK high pulse from tb: the rise must capture 1 (stored 0)
        out.append(Spec("mpw_high", fl.clk, i, 0, 0, tuple(fl.capture(1).items()), clk_edge,
                        (fl.clk, 1, rc, False), True, False, lo_w, hi_w, rc))
        # CLK low pulse from tb (CLK high since TA): the next rise must capture 0 (stored 1)
        out.append(Spec("mpw_low", fl.clk, i, 0, 1, tuple(fl.capture(0).items()),
                        lambda tb, rc=rc: {fl.clk: [(TA, fast, 1), (tb, rc, 0)]},
                        (fl.clk, 1, rc, True), False, False, lo_w, hi_w, rc))
        for a in fl.asyncs:
            # an active pulse of the clear (preset) from tb must change the stored state
            out.append(Spec(f"mpw_{a.pin}", a.pin, i, 0, 1 - a.q, tuple(fl.capture(1 - a.q).items()),
                            lambda tb, rc=rc, a=a: {fl.clk: pulse, a.pin: [(tb, rc, a.active)]},
                            (a.pin, 1, rc, a.active == 0), a.q == 1, False, lo_w, hi_w, rc))
    return out


def search_deck(cell: str, corner: Corner, ins: list[str], outs: list[str], fl: Flop,
                loads: dict[str, tuple[float, ...]], spec: Spec, key: str, lo: float, hi: float,
                iters: int) -> tuple[B.Deck, Search]:
    """One search over [lo, hi] in `iters` halvings, its edges timed as in a search over the
    full bracket.
    Each signal of the instance is a fixed PWL source; the searched signal has in series a
    second source holding only the searched edge, so a pulse narrower than its ramps is still
    a valid waveform (the sum of two ramps) whose 50 % width is p."""
    q = _q(outs)
    vdd, h = corner.vdd, corner.vdd / 2
    fast = S.ramp(S.slews[0])
    pin_s, sign, rs, up = spec.searched
    # the test edge where a search over the full bracket with the slowest ramps has it: each
    # of its edges 0.3 ns or more after the inputs took the test's levels, and Q read as long
    # after it (at 1 ns after T_PRE, a pulse-width verdict moved by up to 5 steps)
    span, half = corner.window / 2, S.ramp(SLEWS3[-1]) / 2
    tb = T_PRE + 0.3e-9 + span + half
    tend = tb + span + half + Q_SETTLE
    s = Search(key, spec.kind, spec.pin, spec.i, spec.j, lo, hi, spec.expect_high, spec.use_ref,
               tb, pin_s, tb, sign, rs, up)
    d = B.Deck(cell, corner, f"flop constraint {key}", chunk=1)
    start = {**fl.idle(), **fl.capture(spec.q0)}
    test, fixed = dict(spec.test), spec.fixed(tb)
    body = [f"Vdd{key} vdd{key} 0 {vdd}"]
    conn = {}
    for p in ins:
        steps = [] if p == fl.clk else [(T_PRE, fast, test.get(p, start.get(p, 0)))]
        steps = sorted(steps + fixed.get(p, []))
        pts = levels(start.get(p, 0), [(t - r / 2, r, v) for t, r, v in steps], vdd)
        n = node(p, key)
        conn[p] = n
        if p == pin_s:
            body.append(f"V{n}f {n}m 0 {B.pwl(pts)}")
            body.append(f"V{n} {n} {n}m {B.pwl(_step(s, hi))}")
        else:
            body.append(f"V{n} {n} 0 {B.pwl(pts)}")
    body.append(B.instance(cell, key, {**conn, **{o: f"o{key}_{o}" for o in outs}}))
    body += [f"C{key}_{o} o{key}_{o} 0 {B.fmt(loads[o][2 if o == q else 0] * 1e-12)}" for o in outs]
    d.part(key, body)
    d.control = lambda keys: _control([s], q, h, tend, vdd, iters, spec.hi)
    return d, s


def seed(found: dict[tuple, float], ramps: dict[tuple, tuple[float, float]], sp: Spec
         ) -> tuple[float, float] | None:
    """A bracket for search `sp` from its table neighbours already found, or None (the first
    point of a table). Inside the table, the value predicted from three neighbours (the change
    along one index taken as the change along the other: DFFR_1's ss tables are additive within
    2 ps) +- SEED; on the first row or column, the neighbour's value +- SEED beyond
    RAMP_SHIFT x the change of the moving ramp (the boundary moves with the edge's ramp: up to
    half of it for a pulse width)."""
    k = (sp.kind, sp.pin)
    left, up, diag = (*k, sp.i, sp.j - 1), (*k, sp.i - 1, sp.j), (*k, sp.i - 1, sp.j - 1)
    if left in found and up in found and diag in found:
        mid, dlt = found[left] + found[up] - found[diag], SEED
    else:
        nb = left if left in found else up if up in found else None
        if nb is None:
            return None
        rc0, rs0 = ramps[nb]
        moved = abs(sp.searched[2] - rs0) if sp.searched[0] == sp.pin and sp.j != 0 else abs(sp.rc - rc0)
        mid, dlt = found[nb], SEED + RAMP_SHIFT * moved
    lo, hi = max(sp.lo, mid - dlt), min(sp.hi, mid + dlt)
    return None if (lo, hi) == (sp.lo, sp.hi) else (lo, hi)


def holds(m: dict[str, float], key: str, full: bool) -> bool:
    """Whether search `key`'s bracket held its boundary: the generous end passed and some
    halving failed (else the boundary may lie below the tight end), and, for a seeded bracket,
    some halving passed (else it may lie beyond the bracket's generous end; the full bracket's
    generous end is the one that was checked)."""
    return (m.get(f"okhi_{key}") == 1 and m.get(f"nfail_{key}", 0) > 0
            and (full or m.get(f"npass_{key}", 0) > 0))


def constraint_searches(cell: str, corner: Corner, ins: list[str], outs: list[str], fl: Flop,
                        loads: dict[str, tuple[float, ...]], work: Path) -> dict[tuple[str, str], list]:
    """Every constraint table of a flop ({(kind, pin): 3x3 or 3 values in s}), one ngspice run
    per search. A search with neighbours in its table already found starts from a bracket
    around what they predict (`seed`), the first point of a table from the full one; every
    search halves its bracket down to RESOLUTION. If a seeded bracket does not hold the
    boundary (its generous end fails, or no halving ever failed: the boundary may lie below
    its tight end), the search is rerun over the full bracket."""
    found: dict[tuple, float] = {}
    ramps: dict[tuple, tuple[float, float]] = {}
    m_all: dict[str, float] = {}
    searches = []
    for n, sp in enumerate(constraint_specs(corner, fl)):
        key = f"k{n}"
        seeded = seed(found, ramps, sp)
        for lo, hi in ([seeded] if seeded else []) + [(sp.lo, sp.hi)]:
            iters = max(1, math.ceil(math.log2((hi - lo) / RESOLUTION)))
            d, s = search_deck(cell, corner, ins, outs, fl, loads, sp, key, lo, hi, iters)
            m = B.run_deck(d, work)
            if holds(m, key, (lo, hi) == (sp.lo, sp.hi)):
                break
        m_all.update(m)
        searches.append(s)
        if f"res_{key}" in m:
            found[sp.kind, sp.pin, sp.i, sp.j] = m[f"res_{key}"]
            ramps[sp.kind, sp.pin, sp.i, sp.j] = (sp.rc, sp.searched[2])
    return results(m_all, searches, f"{cell} {corner.name} constraints")


def _step(s: Search, p: float) -> list[tuple[float, float]]:
    """The searched edge alone (0 -> +-VDD) for parameter p."""
    t = s.t_base + s.sign * p
    v = 1.0 if s.up else -1.0
    return [(0.0, 0.0), (t - s.ramp / 2, 0.0), (t + s.ramp / 2, v)]


def _control(searches: list[Search], q: str, h: float, tend: float, vdd: float, iters: int,
             generous: float) -> list[str]:
    """Control lines of one run: every search at `generous` (the full bracket's generous end:
    it must pass, and it gives the unconstrained CLK->Q delay the push-out criterion refers to,
    whatever the search's own bracket), then `iters` halvings of each search's bracket, counting
    the halvings that pass and fail (a bracket in which none of one kind did may not hold the
    boundary)."""
    L = ["set noaskquit"]
    for s in searches:
        L += [f"let lo_{s.key} = {B.fmt(s.lo)}", f"let hi_{s.key} = {B.fmt(s.hi)}",
              f"let chk_{s.key} = {B.fmt(tend - 1e-12)}"]

    def set_p(expr: str) -> list[str]:
        out = []
        for s in searches:
            k = s.key
            out += [f"let p_{k} = {expr.format(k=k)}",
                    f"let ta_{k} = {B.fmt(s.t_base - s.ramp / 2)} + ({s.sign}) * p_{k}",
                    f"let tb_{k} = ta_{k} + {B.fmt(s.ramp)}",
                    f"alter @v{node(s.node, k)}[pwl] = [ 0 0 $&ta_{k} 0 $&tb_{k} "
                    f"{B.fmt(vdd if s.up else -vdd)} ]"]
        return out

    sim = [f"tran 2p {B.fmt(tend)} 0 {TMAX_SEARCH}"]

    def verdict() -> list[str]:
        out = []
        for s in searches:
            k, cmp_ = s.key, ("gt" if s.expect_high else "lt")
            out += [f"meas tran va_{k} find v(o{k}_{q}) at=$&chk_{k}",
                    f"meas tran vb_{k} find v(o{k}_{q}) at={B.fmt(tend - 1e-12)}",
                    f"let ok_{k} = (va_{k} {cmp_} {h}) and (vb_{k} {cmp_} {h})"]
        return out

    # 1: every search at the generous end must pass; it also gives the reference CLK->Q
    L += set_p(B.fmt(generous)) + sim
    for s in searches:
        if s.use_ref:
            L += [f"meas tran ref_{s.key} when v(o{s.key}_{q})={h} cross=1 td={B.fmt(s.t_clk)}",
                  f"let chk_{s.key} = {B.fmt(s.t_clk)} + {PUSH} * (ref_{s.key} - {B.fmt(s.t_clk)})"]
    L += verdict() + [f"echo okhi_{s.key} = $&ok_{s.key}" for s in searches] + ["destroy all"]
    # 2: bisection, all searches at once (one transient per halving)
    L += [f"let {x}_{s.key} = 0" for s in searches for x in ("nfail", "npass")]
    L.append(f"repeat {iters}")
    L += set_p("(lo_{k} + hi_{k}) / 2") + sim + verdict()
    for s in searches:
        k = s.key
        L += [f"let hi_{k} = ok_{k} * p_{k} + (1 - ok_{k}) * hi_{k}",
              f"let lo_{k} = ok_{k} * lo_{k} + (1 - ok_{k}) * p_{k}",
              f"let nfail_{k} = nfail_{k} + 1 - ok_{k}", f"let npass_{k} = npass_{k} + ok_{k}"]
    L += ["destroy all", "end"]
    L += [f"echo {x}_{s.key} = $&{x}_{s.key}" for s in searches for x in ("nfail", "npass")]
    L += [f"echo res_{s.key} = $&hi_{s.key}" for s in searches]
    return L


def results(m: dict[str, float], searches: list[Search], title: str) -> dict[tuple[str, str], list]:
    """{(kind, pin): 3x3 (or 3) table in s}; raises if a bound check failed."""
    bad = [f"{s.kind} {s.pin}[{s.i},{s.j}] generous bound fails" for s in searches
           if m.get(f"okhi_{s.key}") != 1] + \
          [f"{s.kind} {s.pin}[{s.i},{s.j}] no halving fails (the tight bound passes)"
           for s in searches if not m.get(f"nfail_{s.key}", 0) > 0]
    if bad:
        raise RuntimeError(f"{title}: " + "; ".join(bad[:8]))
    out: dict[tuple[str, str], list] = {}
    for s in searches:
        v = B.need(m, f"res_{s.key}", title)
        if s.kind.startswith("mpw"):
            out.setdefault((s.kind, s.pin), [None] * 3)[s.i] = v
        else:
            out.setdefault((s.kind, s.pin), [[None] * 3 for _ in range(3)])[s.i][s.j] = v
    return out


def timing_arcs(m: dict[str, float], deck: B.Deck, fl: Flop, q: str,
                loads: dict[str, tuple[float, ...]]) -> list[dict]:
    """CLK->Q and clear/preset->Q arcs of the timing bench; raises MissingMeasurement if an
    edge has not settled in its window (bench.settled)."""
    vdd, w = deck.corner.vdd, deck.corner.window

    def tab(prefix, out_pin):
        nth = 1 if prefix in ("qr", "qf") else 2
        for si in range(len(S.slews)):
            for li in range(len(loads[out_pin])):
                for kind in (("r", "f") if nth == 1 else ("r" if prefix == "cl" else "f",)):
                    rail = vdd if (kind == "r") == (nth == 1) else 0.0
                    pair = {"r": ("qr", "cl"), "f": ("qf", "pr")}[kind]
                    e_keys = [f"{x}e_s{si}l{li}" for x in pair if f"{x}e_s{si}l{li}" in m]
                    B.settled(m, deck, f"{kind}s{si}l{li}", nth, rail, e_keys, w)
        t = B.Table([], [], [])
        for si in range(len(S.slews)):
            t.delay.append([]), t.trans.append([]), t.energy.append([])
            for li, cl in enumerate(loads[out_pin]):
                k = f"s{si}l{li}"
                t.delay[-1].append(B.need(m, f"{prefix}d_{k}", deck.where))
                t.trans[-1].append(B.need(m, f"{prefix}t_{k}", deck.where))
                t.energy[-1].append(B.internal_energy(-vdd * B.need(m, f"{prefix}e_{k}", deck.where),
                                                      cl, vdd))
        return vars(t)

    arcs = [{"pin": fl.clk, "out": q, "sense": "non_unate", "type": "rising_edge", "conds": [],
             "rise": tab("qr", q), "fall": tab("qf", q)}]
    for kind, edge in (("clear", "fall"), ("preset", "rise")):
        for a in [a for a in fl.asyncs if a.kind == kind][:1]:
            # a clear's falling input (active low) makes Q fall: positive unate
            pos = (a.active == 0) == (kind == "clear")
            arcs.append({"pin": a.pin, "out": q, "sense": "positive_unate" if pos else "negative_unate",
                         "type": kind, "conds": [],
                         edge: tab("cl" if kind == "clear" else "pr", q)})
    return arcs


# ---- one flop cell at one corner ----------------------------------------------------------------
def characterise(cell: str, corner: Corner, ins: list[str], outs: list[str], logic: dict,
                 loads: dict[str, tuple[float, ...]], work: Path) -> dict:
    fl = parse(logic["flop"], ins)
    q = _q(outs)
    rest = {**fl.idle(), **dict(fl.side)}
    state = {p: {x: rest.get(x, 0) for x in ins if x != p} for p in ins}
    # combinational outputs of the data input (TDC_TAP's DO), measured with CLK low and the
    # asynchronous inputs inactive
    side = ((fl.clk, 0), *fl.idle().items())
    comb = [B.Arc(fl.data, o, [B.Cond(side, bool(evaluate(logic["function"][o], {fl.data: 1})
                                                 > evaluate(logic["function"][o], {fl.data: 0})))])
            for o in outs if o != q]
    sweep, keys = B.comb_sweep(cell, corner, comb, loads, work) if comb else (None, {})
    quiet = quiet_states(fl, ins, logic, q)
    for stretch in windows.STRETCH:
        wide = dataclasses.replace(corner, window=corner.window * stretch)
        decks = timing_decks(cell, wide, ins, outs, fl, loads)
        cap = B.cap_deck(cell, wide, ins, state, outs, loads)   # two windows long
        decks = ([B.merge([decks[0], cap], "flop timing")] + decks[1:] if decks[0].title == "flop timing"
                 else [cap] + decks)
        for d in decks:
            d.tmax = TMAX_TIMING
        pdeck = inpower_deck(cell, wide, outs, fl, quiet, loads)
        try:
            m = {}
            for d in decks:
                m.update(B.timed(f"{cell} {corner.name} {d.title} (windows x{stretch}, "
                                 f"{len(d.parts)} instances)", B.run_deck, d, work))
            deck = decks[-1]
            arcs = timing_arcs(m, deck, fl, q, loads)
            mp = B.timed(f"{cell} {corner.name} input power ({len(pdeck.parts)} instances)",
                         B.run_deck, pdeck, work)
            inpower = B.inpower_tables(mp, pdeck, quiet, q)
            break
        except B.MissingMeasurement as e:
            print(f"[liberty] {cell} {corner.name}: {e}; window x{stretch} too short", flush=True)
    else:
        raise B.MissingMeasurement(f"{cell} {corner.name}: flop edges do not settle within "
                                   f"{windows.STRETCH[-1]} x the corner window")
    for i, a in enumerate(comb):
        arcs.append({"pin": a.pin, "out": a.out, "sense": a.sense, "type": "combinational",
                     "conds": [dict(c.side) for c in a.conds],
                     **{e: vars(t) for e, t in B.comb_tables(sweep, a, i, keys, loads[a.out],
                                                            corner.vdd).items()}})
    ld, states = leak_deck(cell, corner, outs, fl)
    ml = B.timed(f"{cell} {corner.name} leakage states", B.run_deck, ld, work)
    held(ml, ld, states, q)
    # the searches span the corner's own window, whatever the energy windows' stretch
    r = B.timed(f"{cell} {corner.name} constraint searches", constraint_searches, cell, corner, ins,
                outs, fl, loads, work)
    idx = list(SLEWS3)
    cons = []
    for p in fl.sync:
        for kind in ("setup", "hold"):
            cons.append({"pin": p, "related": fl.clk, "type": f"{kind}_rising", "idx1": idx,
                         "idx2": idx, "rise": r[f"{kind}_rise", p], "fall": r[f"{kind}_fall", p]})
    for a in fl.asyncs:
        # recovery/removal are checked on the release edge
        e = "rise" if a.active == 0 else "fall"
        cons += [{"pin": a.pin, "related": fl.clk, "type": "recovery_rising", "idx1": idx, "idx2": idx,
                  e: r["recovery", a.pin]},
                 {"pin": a.pin, "related": fl.clk, "type": "removal_rising", "idx1": idx, "idx2": idx,
                  e: r["removal", a.pin]}]
    cons.append({"pin": fl.clk, "related": fl.clk, "type": "min_pulse_width", "idx1": idx,
                 "rise": r["mpw_high", fl.clk], "fall": r["mpw_low", fl.clk]})
    for a in fl.asyncs:
        cons.append({"pin": a.pin, "related": a.pin, "type": "min_pulse_width", "idx1": idx,
                     ("fall" if a.active == 0 else "rise"): r[f"mpw_{a.pin}", a.pin]})
    return {"arcs": arcs, "constraints": cons, "caps": B.pin_caps(m, deck, ins),
            "leakage": B.leakages(ml, ld, states), "inpower": inpower}
