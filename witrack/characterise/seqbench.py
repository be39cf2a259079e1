"""ngspice benches for the flops (DFFR_1, TDC_TAP): a cell with an ff group clocked on CLK
with an active-low clear RESET_B (from `witrack.cells.logic`).

Two benches per cell and corner (each run as ngspice decks of a few instances, bench.run_deck):

1. timing: two instances per CLK slew x Q load (7 x 7), see `timing_deck` (CLK->Q rise and
   the RESET_B clear in one, CLK->Q fall in the other). A combinational output of D (TDC_TAP's
   DO) gets a combinational bench (CLK low, RESET_B high). The bench also holds the
   capacitance instances; the per-state leakage has a bench of its own (`leak_deck`).
2. constraints: every constraint is a pass/fail search on one time parameter p of one
   instance, bisected inside one `.control` loop (`alter` of the searched PWL source, one
   transient per halving; one instance per ngspice run, SEARCH_CHUNK): 3 CLK slews x 3 data/reset slews for
   setup and hold (D rising and falling), recovery and removal of RESET_B; 3 slews for the
   minimum pulse widths (CLK high, CLK low, RESET_B low). Pass criteria: Q crosses 50 % before
   CLK 50 % + 1.1 x the CLK->Q delay measured with p at its generous bound (setup, hold,
   recovery) and is still right at the end (hold); Q stays low (removal); Q ends at the
   captured / cleared value (pulse widths). The search first checks that the generous bound
   passes and the tight bound fails for every instance.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

from witrack.characterise import bench as B

SLEWS3 = (B.SLEWS[0], B.SLEWS[3], B.SLEWS[6])   # constraint index (ns)
ITERS = 12                                      # halvings per search
TMAX_SEARCH = "20p"                             # constraint deck: largest internal step
TMAX_TIMING = "10p"                             # flop timing deck: cost vs accuracy
FLOP_CHUNK = 4     # flop instances per timing run (bench.CHUNK): DFFR_1 tt, 16 instances took
                   # 9.6 / 7.7 / 7.8 / 11.7 s in runs of 1 / 2 / 4 / 8
SEARCH_CHUNK = 1   # searches per constraint run: each halving moves every instance's edge, so
                   # shared time steps cost most here; 8 searches took 10.8 / 15.3 / 16.6 /
                   # 18.5 s in runs of 1 / 2 / 4 / 8
PUSH = 1.1                                      # allowed CLK->Q push-out (10 %)
T_EDGE = 2.4e-9                                 # measured CLK edge starts (presets done)


def timing_deck(cell: str, corner: B.Corner, ins: list[str], outs: list[str], flop: dict,
                loads: dict[str, tuple[float, ...]]) -> B.Deck:
    """Two instances per CLK slew x Q load. 'r': RESET_B and D rise fast at the start, CLK
    rises at T_EDGE (CLK->Q rise), RESET_B falls half a window later (clear). 'f': a fast CLK
    pulse captures D = 1, D falls, CLK rises at T_EDGE (CLK->Q fall). Only the measured edges
    use the table slew; the presets use the fastest slew so the run stays short."""
    clk, d_pin, rb = flop["clocked_on"], flop["next_state"], _clear_pin(flop)
    q = _q(outs)
    d = B.Deck(cell, corner, "flop timing", chunk=FLOP_CHUNK)
    w, vdd, h = corner.window, corner.vdd, corner.vdd / 2
    fast = B.ramp(B.SLEWS[0])
    t1 = T_EDGE
    d.tstop = t1 + 2 * w
    for si, s in enumerate(B.SLEWS):
        r = B.ramp(s)
        for li in range(len(B.SLEWS)):
            for kind in "rf":
                k = f"{kind}s{si}l{li}"
                conn = {clk: f"c{k}", d_pin: f"d{k}", rb: f"r{k}"}
                conn.update({o: f"o{k}_{o}" for o in outs})
                if kind == "r":
                    c = B.edges(0, [(t1, r)], vdd)
                    dd = B.edges(0, [(0.05e-9, fast)], vdd)
                    rr = B.edges(0, [(0.05e-9, fast), (t1 + w, r)], vdd)
                else:
                    # a flop behind a D buffer (TDC_TAP: an extra output DO) captures later: at
                    # ss its preset at 0.3 ns missed the buffered D
                    tp = 0.3e-9 if len(outs) == 1 else 0.8e-9
                    c = B.edges(0, [(tp, fast), (tp + 0.5e-9, fast), (t1, r)], vdd)
                    dd = B.edges(0, [(0.05e-9, fast), (tp + 0.7e-9, fast)], vdd)
                    rr = B.edges(0, [(0.05e-9, fast)], vdd)
                p = f"s{si}l{li}"
                meas = [m for name, kd, trig, edge_out, a, b in (
                            ("qr", "r", f"v(cr{p}) val={h} rise=1", "rise", t1, t1 + w),
                            ("cl", "r", f"v(rr{p}) val={h} fall=1", "fall", t1 + w, t1 + 2 * w),
                            ("qf", "f", f"v(cf{p}) val={h} rise=2", "fall", t1, t1 + w))
                        if kd == kind
                        for m in _edge(name, p, trig, f"o{k}_{q}", edge_out, vdd, a, b, f"vdd{k}")]
                # only Q carries the table load: a heavy load on TDC_TAP's DO (the flop's own
                # D) made the fast preset capture miss (its DO arc has its own bench)
                d.part(k, [f"Vdd{k} vdd{k} 0 {vdd}", f"Vc{k} c{k} 0 {B.pwl(c)}",
                           f"Vd{k} d{k} 0 {B.pwl(dd)}", f"Vr{k} r{k} 0 {B.pwl(rr)}",
                           B.instance(cell, k, conn),
                           *(f"C{k}_{o} o{k}_{o} 0 {B.fmt(loads[o][li if o == q else 0] * 1e-12)}"
                             for o in outs)], meas)
    return d


def leak_deck(cell: str, corner: B.Corner, outs: list[str], flop: dict
              ) -> tuple[B.Deck, list[dict[str, int]]]:
    """One instance per static state (D, CLK, RESET_B, stored Q; RESET_B = 0 forces Q = 0),
    set by fast presets, then held (bench.leak_hold, bench.LEAK_OPTIONS). Q is read at the
    end: a state that did not hold is an error, not a leakage figure."""
    clk, d_pin, rb = flop["clocked_on"], flop["next_state"], _clear_pin(flop)
    q = _q(outs)
    vdd = corner.vdd
    d = B.Deck(cell, corner, "flop leak", chunk=FLOP_CHUNK, options=B.LEAK_OPTIONS)
    states = [dict(zip((d_pin, clk, rb, q), v)) for v in itertools.product((0, 1), repeat=4)
              if v[2] or not v[3]]
    tl = (B.T0, B.T0 + 1e-9, B.T0 + 1.5e-9, B.T0 + 2e-9)   # RB up, CLK up, CLK down, D set
    fast = B.ramp(B.SLEWS[0])
    for i, st in enumerate(states):
        k = f"v{i}"
        qv, dv, cv, rv = st[q], st[d_pin], st[clk], st[rb]
        dpts = [(0, 0), (tl[0], qv * vdd), (tl[3], qv * vdd), (tl[3] + fast, dv * vdd)]
        cpts = [(0, 0), (tl[1], 0), (tl[1] + fast, vdd), (tl[2], vdd), (tl[2] + fast, cv * vdd)]
        rpts = [(0, 0), (tl[0], 0), (tl[0] + fast, rv * vdd)]
        d.part(k, [f"Vdd{k} vdd{k} 0 {vdd}", f"Vd{k} d{k} 0 {B.pwl(dpts)}",
                   f"Vc{k} c{k} 0 {B.pwl(cpts)}", f"Vr{k} r{k} 0 {B.pwl(rpts)}",
                   B.instance(cell, k, {clk: f"c{k}", d_pin: f"d{k}", rb: f"r{k}", q: f"q{k}"})],
               [B.leak_meas(k), f"meas tran q_{k} find v(q{k}) at={B.fmt(B.LEAK_HOLD)}"])
    B.leak_hold(d)
    return d, states


def held(m: dict[str, float], states: list[dict[str, int]], q: str, vdd: float, title: str) -> None:
    """Every leakage state still stores its Q at the end of the hold (within 10 % of VDD)."""
    bad = [f"{B.when(st)}: Q = {B.need(m, f'q_v{i}', title):.3f} V" for i, st in enumerate(states)
           if abs(B.need(m, f"q_v{i}", title) - st[q] * vdd) > 0.1 * vdd]
    if bad:
        raise RuntimeError(f"{title}: states not held: " + "; ".join(bad))


def _edge(name, k, trig, out, edge, vdd, a, b, supply) -> list[str]:
    lo, hi = 0.2 * vdd, 0.8 * vdd
    x, y = (lo, hi) if edge == "rise" else (hi, lo)
    return [f"meas tran {name}d_{k} trig {trig} targ v({out}) val={vdd / 2} {edge}=1 td={B.fmt(a)}",
            f"meas tran {name}t_{k} trig v({out}) val={x} {edge}=1 td={B.fmt(a)} "
            f"targ v({out}) val={y} {edge}=1 td={B.fmt(a)}",
            f"meas tran {name}e_{k} integ i({supply}) from={B.fmt(a)} to={B.fmt(b)}"]


def _clear_pin(flop: dict) -> str:
    c = flop.get("clear", "")
    if not c.startswith("!"):
        raise ValueError(f"flop clear {c!r}: the benches handle an active-low clear only")
    return c[1:].strip()


def _q(outs: list[str]) -> str:
    if "Q" not in outs:
        raise ValueError(f"flop without output Q: {outs}")
    return "Q"


# ---- constraint searches ------------------------------------------------------------------------
@dataclass
class Search:
    """One bisection on the time parameter p of instance `key`; pass for large p."""
    key: str
    kind: str                   # setup_rise, hold_fall, recovery, removal, mpw_clk_high, ...
    i: int                      # related (CLK / RESET_B) slew index
    j: int                      # constrained slew index (0 for pulse widths)
    lo: float
    hi: float
    expect_high: bool           # Q at the check time(s)
    use_ref: bool               # check at CLK 50 % + PUSH x reference CLK->Q delay
    t_clk: float                # CLK 50 % of the test edge (reference point)
    node: str                   # c, d or r: the signal whose searched edge moves
    t_base: float               # the searched edge's 50 % point is t_base + sign * p
    sign: int
    ramp: float
    up: bool                    # the searched edge rises


def constraint_deck(cell: str, corner: B.Corner, ins: list[str], outs: list[str], flop: dict,
                    loads: dict[str, tuple[float, ...]]) -> tuple[B.Deck, list[Search]]:
    """Each signal of an instance is a fixed PWL source; the searched signal has in series a
    second source holding only the searched edge, so a pulse narrower than its ramps is still
    a valid waveform (the sum of two ramps) whose 50 % width is p."""
    clk, d_pin, rb = flop["clocked_on"], flop["next_state"], _clear_pin(flop)
    q = _q(outs)
    vdd, h = corner.vdd, corner.vdd / 2
    span = corner.window / 2           # search range (generous bound)
    fast = B.ramp(B.SLEWS[0])
    ta, ta_off, t_pre = 0.4e-9, 0.9e-9, 1.1e-9   # fast preset: CLK pulse, then D changes
    half = B.ramp(SLEWS3[-1]) / 2
    tb = t_pre + 0.3e-9 + span + half  # test edge (CLK 50 %): after the presets
    tend = tb + span + half + 0.6e-9
    d = B.Deck(cell, corner, "flop constraints", chunk=SEARCH_CHUNK)
    searches: list[Search] = []

    def add(kind, i, j, fixed, searched, expect_high, use_ref, lo=-span / 2, hi=span):
        """fixed: {node: (v0, [(t50, ramp), ...])}; searched: (node, t_base, sign, ramp, up)."""
        k = f"k{len(searches)}"
        s = Search(k, kind, i, j, lo, hi, expect_high, use_ref, tb, *searched)
        conn = {clk: f"c{k}", d_pin: f"d{k}", rb: f"r{k}", **{o: f"o{k}_{o}" for o in outs}}
        body = [f"Vdd{k} vdd{k} 0 {vdd}"]
        for node in "cdr":
            v0, edges = fixed.get(node, (0.0, []))
            pts = B.edges(v0, [(t - r / 2, r) for t, r in edges], vdd)
            if node == s.node:
                body.append(f"V{node}f{k} {node}m{k} 0 {B.pwl(pts)}")
                body.append(f"V{node}{k} {node}{k} {node}m{k} {B.pwl(_step(s, hi))}")
            else:
                body.append(f"V{node}{k} {node}{k} 0 {B.pwl(pts)}")
        body.append(B.instance(cell, k, conn))
        body += [f"C{k}_{o} o{k}_{o} 0 {B.fmt(loads[o][2 if o == q else 0] * 1e-12)}" for o in outs]
        d.part(k, body)
        searches.append(s)

    rb_up = (0.0, [(0.05e-9, fast)])
    d_up = (0.0, [(0.05e-9, fast)])
    for i, cs in enumerate(SLEWS3):
        rc = B.ramp(cs)
        clk_std = (0.0, [(ta, fast), (ta_off, fast), (tb, rc)])
        for j, ds in enumerate(SLEWS3):
            rd = B.ramp(ds)
            # setup: the D edge p before the test edge; hold: p after it
            add("setup_rise", i, j, {"c": clk_std, "r": rb_up}, ("d", tb, -1, rd, True), True, True)
            add("setup_fall", i, j, {"c": clk_std, "r": rb_up, "d": (vdd, [])},
                ("d", tb, -1, rd, False), False, True)
            add("hold_rise", i, j, {"c": clk_std, "r": rb_up, "d": (vdd, [(t_pre, fast)])},
                ("d", tb, 1, rd, True), False, True)
            add("hold_fall", i, j, {"c": clk_std, "r": rb_up, "d": (0.0, [(t_pre, fast)])},
                ("d", tb, 1, rd, False), True, True)
            add("recovery", i, j, {"c": clk_std, "d": d_up}, ("r", tb, -1, rd, True), True, True)
            add("removal", i, j, {"c": clk_std, "d": d_up}, ("r", tb, 1, rd, True), False, False)
        lo_w, hi_w = 0.02e-9, span
        add("mpw_clk_high", i, 0, {"c": (0.0, [(tb, rc)]), "d": d_up, "r": rb_up},
            ("c", tb, 1, rc, False), True, False, lo_w, hi_w)
        add("mpw_clk_low", i, 0, {"c": (0.0, [(ta, fast), (tb, rc)]), "r": rb_up,
                                  "d": (0.0, [(0.05e-9, fast), (t_pre, fast)])},
            ("c", tb, 1, rc, True), False, False, lo_w, hi_w)
        add("mpw_reset_low", i, 0, {"c": (0.0, [(ta, fast), (ta_off, fast)]), "d": d_up,
                                    "r": (0.0, [(0.05e-9, fast), (tb, rc)])},
            ("r", tb, 1, rc, True), False, False, lo_w, hi_w)
    d.control = lambda keys: _control([s for s in searches if s.key in keys], q, h, tend, vdd)
    return d, searches


def _step(s: Search, p: float) -> list[tuple[float, float]]:
    """The searched edge alone (0 -> +-VDD) for parameter p."""
    t = s.t_base + s.sign * p
    v = 1.0 if s.up else -1.0
    return [(0.0, 0.0), (t - s.ramp / 2, 0.0), (t + s.ramp / 2, v)]


def _control(searches: list[Search], q: str, h: float, tend: float, vdd: float) -> list[str]:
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
                    f"alter @v{s.node}{k}[pwl] = [ 0 0 $&ta_{k} 0 $&tb_{k} "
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

    # 1: every search at its generous bound must pass; it also gives the reference CLK->Q
    L += set_p("hi_{k}") + sim
    for s in searches:
        if s.use_ref:
            L += [f"meas tran ref_{s.key} when v(o{s.key}_{q})={h} cross=1 td={B.fmt(s.t_clk)}",
                  f"let chk_{s.key} = {B.fmt(s.t_clk)} + {PUSH} * (ref_{s.key} - {B.fmt(s.t_clk)})"]
    L += verdict() + [f"echo okhi_{s.key} = $&ok_{s.key}" for s in searches] + ["destroy all"]
    # 2: at the tight bound every search must fail
    L += set_p("lo_{k}") + sim + verdict()
    L += [f"echo oklo_{s.key} = $&ok_{s.key}" for s in searches] + ["destroy all"]
    # 3: bisection, all searches at once (one transient per halving)
    L.append(f"repeat {ITERS}")
    L += set_p("(lo_{k} + hi_{k}) / 2") + sim + verdict()
    for s in searches:
        k = s.key
        L += [f"let hi_{k} = ok_{k} * p_{k} + (1 - ok_{k}) * hi_{k}",
              f"let lo_{k} = ok_{k} * lo_{k} + (1 - ok_{k}) * p_{k}"]
    L += ["destroy all", "end"]
    L += [f"echo res_{s.key} = $&hi_{s.key}" for s in searches]
    return L


def results(m: dict[str, float], searches: list[Search], title: str) -> dict[str, list]:
    """{kind: 3x3 (or 3) table in s}; raises if a bound check failed."""
    bad = [f"{s.kind}[{s.i},{s.j}] generous bound fails" for s in searches
           if m.get(f"okhi_{s.key}") != 1] + \
          [f"{s.kind}[{s.i},{s.j}] tight bound passes" for s in searches
           if m.get(f"oklo_{s.key}") != 0]
    if bad:
        raise RuntimeError(f"{title}: " + "; ".join(bad[:8]))
    out: dict[str, list] = {}
    for s in searches:
        v = B.need(m, f"res_{s.key}", title)
        if s.kind.startswith("mpw"):
            out.setdefault(s.kind, [None] * 3)[s.i] = v
        else:
            out.setdefault(s.kind, [[None] * 3 for _ in range(3)])[s.i][s.j] = v
    return out


# ---- one flop cell at one corner ----------------------------------------------------------------
def characterise(cell: str, corner: B.Corner, ins: list[str], outs: list[str], logic: dict,
                 loads: dict[str, tuple[float, ...]], work: Path) -> dict:
    flop = logic["flop"]
    clk, d_pin, rb = flop["clocked_on"], flop["next_state"], _clear_pin(flop)
    q = _q(outs)
    td = timing_deck(cell, corner, ins, outs, flop, loads)
    state = {p: {x: (1 if x == rb else 0) for x in ins if x != p} for p in ins}
    cd = B.cap_deck(cell, corner, ins, state, outs, loads)
    # combinational outputs of D (TDC_TAP's DO), measured with CLK low and RESET_B high
    comb = [B.Arc(d_pin, o, [B.Cond(((clk, 0), (rb, 1)), bool(B.evaluate(
                logic["function"][o], {d_pin: 1}) > B.evaluate(logic["function"][o], {d_pin: 0})))])
            for o in outs if o != q]
    comb_decks, keys = B.comb_decks(cell, corner, comb, loads)
    deck = B.merge([td, cd, *comb_decks], "flop timing")
    deck.tmax = TMAX_TIMING
    m = B.timed(f"{cell} {corner.name} timing deck", B.run_deck, deck, work)
    ld, states = leak_deck(cell, corner, outs, flop)
    ml = B.timed(f"{cell} {corner.name} leakage states", B.run_deck, ld, work)
    held(ml, states, q, corner.vdd, f"{cell} {corner.name} leakage")
    cdeck, searches = constraint_deck(cell, corner, ins, outs, flop, loads)
    mc = B.timed(f"{cell} {corner.name} constraint searches ({len(searches)} x {ITERS + 2} runs)",
                 B.run_deck, cdeck, work)
    vdd = corner.vdd

    def tab(prefix, out_pin, rising):
        t = B.Table([], [], [])
        for si in range(len(B.SLEWS)):
            t.delay.append([]), t.trans.append([]), t.energy.append([])
            for li, cl in enumerate(loads[out_pin]):
                k = f"s{si}l{li}"
                t.delay[-1].append(B.need(m, f"{prefix}d_{k}", "flop timing"))
                t.trans[-1].append(B.need(m, f"{prefix}t_{k}", "flop timing"))
                e = -vdd * B.need(m, f"{prefix}e_{k}", "flop timing")
                t.energy[-1].append(e - (cl * 1e-12 * vdd * vdd if rising else 0.0))
        return vars(t)

    arcs = [{"pin": clk, "out": q, "sense": "non_unate", "type": "rising_edge", "conds": [],
             "rise": tab("qr", q, True), "fall": tab("qf", q, False)},
            {"pin": rb, "out": q, "sense": "positive_unate", "type": "clear", "conds": [],
             "fall": tab("cl", q, False)}]
    for i, a in enumerate(comb):
        arcs.append({"pin": a.pin, "out": a.out, "sense": a.sense, "type": "combinational",
                     "conds": [dict(c.side) for c in a.conds],
                     **{e: vars(t) for e, t in B.comb_tables(m, deck, a, i, keys, loads[a.out]).items()}})
    r = results(mc, searches, f"{cell} {corner.name} constraints")
    idx = [s for s in SLEWS3]
    cons = [
        {"pin": d_pin, "related": clk, "type": "setup_rising", "idx1": idx, "idx2": idx,
         "rise": r["setup_rise"], "fall": r["setup_fall"]},
        {"pin": d_pin, "related": clk, "type": "hold_rising", "idx1": idx, "idx2": idx,
         "rise": r["hold_rise"], "fall": r["hold_fall"]},
        {"pin": rb, "related": clk, "type": "recovery_rising", "idx1": idx, "idx2": idx,
         "rise": r["recovery"]},
        {"pin": rb, "related": clk, "type": "removal_rising", "idx1": idx, "idx2": idx,
         "rise": r["removal"]},
        {"pin": clk, "related": clk, "type": "min_pulse_width", "idx1": idx,
         "rise": r["mpw_clk_high"], "fall": r["mpw_clk_low"]},
        {"pin": rb, "related": rb, "type": "min_pulse_width", "idx1": idx, "fall": r["mpw_reset_low"]},
    ]
    return {"arcs": arcs, "constraints": cons, "caps": B.pin_caps(m, deck, ins),
            "leakage": B.leakages(ml, ld, states)}
