"""The flops' constraint searches (setup, hold, recovery, removal, minimum pulse widths), and the
stimulus pieces every flop bench shares (`levels`, `flop_body`).

Every constraint is a pass/fail search on one time parameter p of the flop: 3 CLK slews x 3
input slews for setup and hold of every synchronous input (rising and falling, the others and
the stored state at a sensitising condition, `Flop.case`), recovery and removal of a
clear/preset; 3 slews for the minimum pulse widths (CLK high, CLK low, clear/preset active).
Pass criteria: Q crosses 50 % before CLK 50 % + PUSH x the CLK->Q delay measured with p at the
full bracket's generous end (setup, hold, recovery, where Q changes) and is still right at the
end of the run; where the expected Q is the stored one (an enable turned off), Q keeps it to
the end; Q keeps the cleared/preset state (removal); Q ends at the captured / cleared value
(pulse widths). A search starts from a bracket its table neighbours predict (`seed`) and
halves it down to RESOLUTION.

A search's bisection runs inside one `.control` loop: `alter` of the searched source, one
transient per halving (`_search_lines`). Reading a deck costs ngspice about 0.25 CPU-s per
flop (../shared/studies/ngspice-parse-once.md), as much as two or three halvings, so the
searches of a constrained pin (a job of its own) run in rounds (`constraint_searches`), each
round ONE deck with ONE instance whose control block runs every search of the round in turn,
`alter`-ing every source of the instance to that search's waveforms first. The rounds follow the anti-diagonals
of the 3x3 tables (i + j; i for the pulse widths), so every seeded search finds the neighbours
`seed` reads in the rounds before it; a last round reruns over the full bracket every search
whose seeded bracket did not hold its boundary.

Every run of a search has the same timeline as a search over the full bracket (`timeline`: the
test edge at tb, each edge 0.3 ns or more after the inputs took the test's levels) and ends at
the same time (`_run_end`), so a seeded search and a full one see the same history and read Q
at the same times; only a halving that has already failed the push-out check stops there
(`_search_lines`: its verdict is decided).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from witrack.characterise.engine import ngspice, sweep
from witrack.characterise.engine.corners import Corner
from witrack.characterise.engine.flop import Flop
from witrack.characterise.engine.ports import pex_ports
from witrack.characterise.engine.settings import LIBERTY as S
from witrack.characterise.liberty.bench import LIB, OPTIONS, need

SLEWS3 = (S.slews[0], S.slews[3], S.slews[6])   # constraint index (ns)
TMAX_SEARCH = 20e-12
"""s: the largest step of every search run (the whole run: ngspice holds one step limit per
transient)."""
PUSH = 1.1
"""Allowed CLK->Q push-out (10 %): the usual definition of a constraint, not a floor."""
T_PRE = 0.8e-9        # the inputs take the test's levels (after the preset pulse at TA, TA_OFF)
TA, TA_OFF = 0.1e-9, 0.6e-9
"""s: a search's preset pulse and test levels. Everything before TA sits in its DC state, so
these times moved 0.3 ns earlier than before the searches were grouped changed no edge's
history: every edge keeps its distance to every other."""
Q_SETTLE = 0.6e-9
"""s: from the latest edge a p of the full bracket can put (with the slowest ramp) to the end of
every run, where Q is read a last time."""
RESOLUTION = 2e-12
"""s: a search halves its bracket until it is this narrow (the tables are read by STA, which
signs off in tens of ps)."""
SEED = 50e-12
"""s: half-width of a bracket seeded from the table neighbours (`seed`)."""
RAMP_SHIFT = 0.6
"""How far a boundary may move on the first row or column, as a fraction of the change of the
ramp that moved (DFFR_1 ss: 0.15-0.5)."""
SCRATCH = ("s_lo", "s_hi", "s_chk", "s_p", "s_ta", "s_tb", "s_nf", "s_np")
"""The control vectors one search uses, declared before the first transient so they live in
ngspice's constant plot and outlast each run's `destroy all` (engine.sweep says why); every
search sets them afresh. The pass verdict (s_ok) is not among them: a run whose measurement
failed leaves it undefined, never at the previous run's value."""


# ---- stimulus pieces shared by the flop benches -------------------------------------------------
def levels(v0: int, steps: list[tuple[float, float, int]], vdd: float) -> list[tuple[float, float]]:
    """PWL points of a logic signal starting at v0 that ramps to each (start, ramp, level)
    where the level changes."""
    pts, v = [(0.0, v0 * vdd)], v0
    for t, r, new in steps:
        if new != v:
            pts += [(t, v * vdd), (t + r, new * vdd)]
            v = new
    if len(pts) == 1:        # a constant: ngspice wants a PWL of two points
        pts.append((1e-9, v0 * vdd))
    return pts


def q_pin(outs: list[str]) -> str:
    if "Q" not in outs:
        raise ValueError(f"flop without output Q: {outs}")
    return "Q"


def flop_body(cell: str, corner: Corner, ins: list[str], outs: list[str],
              loads: dict[str, tuple[float, ...]], cl: float | None = None,
              series: bool = False) -> list[str]:
    """One instance of the flop: VPWR and VPB on Vdd, every input on its own PWL source
    Vp_<pin> (low until a run sets it; with `series`, a second source Vs_<pin> in series that
    holds a searched edge alone, 0 V otherwise), Q on the load Cl (`cl` pF, default its
    smallest load; a run may `alter` it), every other output (TDC_TAP's DO, the flop's own D)
    on its smallest load (only Q carries the table's: a heavy load on DO made a fast preset
    capture miss)."""
    q = q_pin(outs)
    ports = pex_ports(LIB, cell)
    conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", q: "out",
            **{o: f"o_{o.lower()}" for o in outs if o != q},
            **{p: f"in_{p.lower()}" for p in ins}}
    lines = [f"Vdd vdd 0 {corner.vdd}"]
    for p in ins:
        n = f"in_{p.lower()}"
        if series:
            lines += [f"Vp_{p.lower()} {n}m 0 PWL(0 0 1 0)", f"Vs_{p.lower()} {n} {n}m PWL(0 0 1 0)"]
        else:
            lines.append(f"Vp_{p.lower()} {n} 0 PWL(0 0 1 0)")
    lines.append(f"X1 {' '.join(conn.get(p, f'nc_{p.lower()}') for p in ports)} {LIB}__{cell}")
    lines.append(f"Cl out 0 {sweep.fmt((loads[q][0] if cl is None else cl) * 1e-12)}")
    lines += [f"C_{o.lower()} o_{o.lower()} 0 {sweep.fmt(loads[o][0] * 1e-12)}" for o in outs if o != q]
    return lines


# ---- the searches -------------------------------------------------------------------------------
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


@dataclass(frozen=True)
class Search:
    """One search as run: its key in the measurements, its table entry and its bracket."""
    key: str
    kind: str
    pin: str
    i: int
    j: int
    lo: float
    hi: float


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


def timeline(corner: Corner) -> tuple[float, float, float]:
    """(tb, span, half): the test edge where a search over the full bracket with the slowest
    ramps has it (each of its edges 0.3 ns or more after the inputs took the test's levels: at
    1 ns after T_PRE, a pulse-width verdict moved by up to 5 steps), the bracket's half-range
    and half the slowest ramp."""
    span, half = corner.window / 2, S.ramp(SLEWS3[-1]) / 2
    return T_PRE + 0.3e-9 + span + half, span, half


def _run_end(corner: Corner) -> float:
    """s: where every run of a search ends: Q_SETTLE after the latest edge a p of the full bracket
    can put has ended with the slowest ramp (tb + span + half + Q_SETTLE). (Runs of a seeded
    bracket ended once its own latest edge was as far behind moved DFFR_1's ss removal by 8 ps
    and EDFF_1's ss DE setup and hold by 8-9 ps: Q near a boundary still moved more than
    Q_SETTLE after the last edge.)"""
    tb, span, half = timeline(corner)
    return tb + span + half + Q_SETTLE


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


def halvings(lo: float, hi: float) -> int:
    """Halvings that take [lo, hi] down to RESOLUTION."""
    return max(1, math.ceil(math.log2((hi - lo) / RESOLUTION)))


def _search_lines(sp: Spec, key: str, lo: float, hi: float, ins: list[str], fl: Flop,
                  corner: Corner, tmax: float) -> list[str]:
    """The control lines of one search over [lo, hi]: every source of the instance set to the
    search's waveforms (each signal's fixed edges on Vp_<pin>, the searched edge alone on the
    searched pin's series source Vs_<pin>, so a pulse narrower than its ramps is still a valid
    waveform, the sum of two ramps, whose 50 % width is p), then a run at the full bracket's
    generous end (it must pass, and it gives the unconstrained CLK->Q delay the push-out
    criterion refers to, whatever the search's own bracket), then the halvings of [lo, hi],
    counting those that pass and fail (a bracket in which none of one kind did may not hold
    the boundary)."""
    vdd, h = corner.vdd, corner.vdd / 2
    fast = S.ramp(S.slews[0])
    pin_s, sign, rs, up = sp.searched
    tb, _, _ = timeline(corner)
    start = {**fl.idle(), **fl.capture(sp.q0)}
    test, fixed = dict(sp.test), sp.fixed(tb)
    f = sweep.fmt
    L = [f"* {key}: {sp.kind} {sp.pin} [{sp.i},{sp.j}] over [{f(lo)}, {f(hi)}]"]
    for p in ins:
        steps = [] if p == fl.clk else [(T_PRE, fast, test.get(p, start.get(p, 0)))]
        steps = sorted(steps + fixed.get(p, []))
        L.append(sweep.alter_pwl(f"vp_{p.lower()}",
                                 levels(start.get(p, 0), [(t - r / 2, r, v) for t, r, v in steps], vdd)))
        if p != pin_s:
            L.append(sweep.alter_pwl(f"vs_{p.lower()}", [(0.0, 0.0), (1.0, 0.0)]))
    cmp_ = "gt" if sp.expect_high else "lt"
    te = _run_end(corner)

    def set_p(p_expr: str) -> list[str]:
        """Set p: the searched edge's 50 % point at tb + sign x p."""
        return [f"let s_p = {p_expr}", f"let s_ta = {f(tb - rs / 2)} + ({sign}) * s_p",
                f"let s_tb = s_ta + {f(rs)}",
                f"alter @vs_{pin_s.lower()}[pwl] = [ 0 0 $&s_ta 0 $&s_tb {f(vdd if up else -vdd)} ]"]

    tran = f"tran {sweep.TSTEP} {f(te)} 0 {f(tmax)}"
    ok_a = f"(va_{key} {cmp_} {f(h)})"
    ok_b = f"(vb_{key} {cmp_} {f(h)})"
    read_a = f"meas tran va_{key} find v(out) at=$&s_chk"
    read_b = f"meas tran vb_{key} find v(out) at={f(te - 1e-12)}"

    # 1: the full bracket's generous end; Q read at the run's end unless the push-out applies
    L += [f"let s_lo = {f(lo)}", f"let s_hi = {f(hi)}", f"let s_chk = {f(te - 1e-12)}"]
    L += set_p(f(sp.hi)) + ["delete all", tran]
    if sp.use_ref:
        L += [f"meas tran ref_{key} when v(out)={f(h)} cross=1 td={f(tb)}",
              f"let s_chk = {f(tb)} + {PUSH} * (ref_{key} - {f(tb)})"]
    L += [read_a, read_b, f"let s_ok = {ok_a} and {ok_b}", f"echo okhi_{key} = $&s_ok", "destroy all"]
    # 2: the halvings of [lo, hi]. Where Q is read at s_chk before the end (the push-out), a
    # run stops there and goes on to the end only if Q passed: one that failed at s_chk fails
    # whatever Q does later, so its verdict is the one a run to the end would give.
    L += ["let s_nf = 0", "let s_np = 0", f"repeat {halvings(lo, hi)}"]
    L += set_p("(s_lo + s_hi) / 2") + ["delete all"]
    if sp.use_ref:
        L += ["stop when time > $&s_chk", tran, read_a, f"let s_ok = {ok_a}", "if s_ok",
              "delete all", "resume", read_b, f"let s_ok = s_ok and {ok_b}", "end"]
    else:
        L += [tran, read_a, read_b, f"let s_ok = {ok_a} and {ok_b}"]
    L += ["let s_hi = s_ok * s_p + (1 - s_ok) * s_hi", "let s_lo = s_ok * s_lo + (1 - s_ok) * s_p",
          "let s_nf = s_nf + 1 - s_ok", "let s_np = s_np + s_ok", "destroy all", "end",
          f"echo nfail_{key} = $&s_nf", f"echo npass_{key} = $&s_np", f"echo res_{key} = $&s_hi"]
    return L


def round_deck(cell: str, corner: Corner, ins: list[str], outs: list[str], fl: Flop,
               loads: dict[str, tuple[float, ...]], jobs: list[tuple[Spec, str, float, float]],
               tmax: float, title: str) -> str:
    """One deck, one instance (Q on its table's middle load), every search of `jobs`
    ((spec, key, lo, hi)) in turn in its control block."""
    q = q_pin(outs)
    head = sweep.header(cell, LIB, corner, title, OPTIONS)
    body = flop_body(cell, corner, ins, outs, loads, cl=loads[q][2], series=True)
    ctl = ["set noaskquit", *(f"let {v} = 0" for v in SCRATCH)]
    for sp, key, lo, hi in jobs:
        ctl += _search_lines(sp, key, lo, hi, ins, fl, corner, tmax)
    return "\n".join(head + body + [".control", *ctl, "quit", ".endc", ".end", ""])


def rounds(specs: list[Spec]) -> list[list[int]]:
    """Indices of `specs` by round: the anti-diagonal i + j of each table (the pulse widths'
    single row: i), so that the left, upper and diagonal neighbours `seed` reads are found in
    earlier rounds."""
    out: dict[int, list[int]] = {}
    for n, sp in enumerate(specs):
        out.setdefault(sp.i + sp.j, []).append(n)
    return [out[d] for d in sorted(out)]


def constraint_searches(cell: str, corner: Corner, ins: list[str], outs: list[str], fl: Flop,
                        loads: dict[str, tuple[float, ...]], work: Path, pin: str,
                        tmax: float = TMAX_SEARCH) -> dict[tuple[str, str], list]:
    """The constraint tables of the flop's pin `pin` ({(kind, pin): 3x3 or 3 values in s}), in
    the rounds of `rounds`, one deck each. A search with neighbours in its table already found
    starts from a bracket around what they predict (`seed`), the first point of a table from
    the full one; every search halves its bracket down to RESOLUTION. Every search whose seeded
    bracket does not hold the boundary (its generous end fails, or no halving ever failed or
    passed) runs again over the full bracket in a last deck; a full bracket that does not hold
    it fails `results`. `seed` reads a search's own table only, and each search sets every
    source of the instance before its runs, so a pin's boundaries do not depend on the other
    pins' searches: each pin is a job of its own."""
    specs = [sp for sp in constraint_specs(corner, fl) if sp.pin == pin]
    if not specs:
        raise ValueError(f"{cell}: pin {pin} has no constraint search")
    found: dict[tuple, float] = {}
    ramps: dict[tuple, tuple[float, float]] = {}
    m_all: dict[str, float] = {}
    runs: dict[str, Search] = {}
    redo: list[int] = []
    for r, group in enumerate(rounds(specs)):
        jobs = []
        for n in group:
            sp = specs[n]
            lo, hi = seed(found, ramps, sp) or (sp.lo, sp.hi)
            jobs.append((sp, f"k{n}", lo, hi))
        m = ngspice.simulate(round_deck(cell, corner, ins, outs, fl, loads, jobs, tmax,
                                        f"flop constraints round {r}"),
                             work / f"{cell}_flop_constraints_r{r}")
        for sp, key, lo, hi in jobs:
            n = int(key[1:])
            mine = {x: v for x, v in m.items() if x.endswith(f"_{key}")}
            if holds(m, key, (lo, hi) == (sp.lo, sp.hi)) or (lo, hi) == (sp.lo, sp.hi):
                m_all.update(mine)
                runs[key] = Search(key, sp.kind, sp.pin, sp.i, sp.j, lo, hi)
                if f"res_{key}" in m:
                    found[sp.kind, sp.pin, sp.i, sp.j] = m[f"res_{key}"]
                    ramps[sp.kind, sp.pin, sp.i, sp.j] = (sp.rc, sp.searched[2])
            else:
                redo.append(n)
    if redo:
        print(f"[liberty] {cell} {corner.name}: {len(redo)} seeded brackets did not hold their "
              f"boundary, searched again over the full bracket", flush=True)
        jobs = [(specs[n], f"k{n}", specs[n].lo, specs[n].hi) for n in redo]
        m = ngspice.simulate(round_deck(cell, corner, ins, outs, fl, loads, jobs, tmax,
                                        "flop constraints full brackets"),
                             work / f"{cell}_flop_constraints_full")
        for sp, key, lo, hi in jobs:
            m_all.update({x: v for x, v in m.items() if x.endswith(f"_{key}")})
            runs[key] = Search(key, sp.kind, sp.pin, sp.i, sp.j, lo, hi)
    return results(m_all, [runs[f"k{n}"] for n in range(len(specs))],
                   f"{cell} {corner.name} constraints")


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
        v = need(m, f"res_{s.key}", title)
        if s.kind.startswith("mpw"):
            out.setdefault((s.kind, s.pin), [None] * 3)[s.i] = v
        else:
            out.setdefault((s.kind, s.pin), [[None] * 3 for _ in range(3)])[s.i][s.j] = v
    return out


def search_reference(cell: str, corner: Corner, ins: list[str], outs: list[str], fl: Flop,
                     loads: dict[str, tuple[float, ...]], kind: str, pin: str, i: int, j: int,
                     tmax: float, work: Path, bracket: tuple[float, float] | None = None) -> float:
    """s: the boundary of one search (kind, pin, table entry i, j; j = 0 for a pulse width)
    with the largest step `tmax`, the same stimulus, timeline and pass test as
    `constraint_searches` (a converged-step reference for its figures), over `bracket` (default
    the full one). A bracket around the characterised value keeps the reference on the boundary
    the table holds: over the full bracket, a slow searched ramp at a large p overlaps the
    edge that sets the test's levels, and the pass test is then no longer one-sided (DFF_1 tt
    D setup rising at the slowest slews passed at 0.88 ns and failed from 1.09 to 1.31 ns).
    Raises if the bracket does not hold the boundary (`holds`)."""
    specs = [sp for sp in constraint_specs(corner, fl)
             if (sp.kind, sp.pin, sp.i, sp.j) == (kind, pin, i, j)]
    if len(specs) != 1:
        raise ValueError(f"{cell}: no single search {kind} {pin}[{i},{j}]")
    (sp,) = specs
    lo, hi = bracket or (sp.lo, sp.hi)
    key = "k0"
    tag = f"{kind}_{pin.lower()}_{i}{j}_t{round(tmax * 1e15)}"
    m = ngspice.simulate(round_deck(cell, corner, ins, outs, fl, loads, [(sp, key, lo, hi)],
                                    tmax, f"flop search reference {tag}"),
                         work / f"{cell}_flop_searchref_{tag}")
    if not holds(m, key, bracket is None):
        raise RuntimeError(f"{cell} {corner.name} search reference {kind} {pin}[{i},{j}]: the "
                           f"bracket [{lo:.4g}, {hi:.4g}] s does not hold the boundary (okhi "
                           f"{m.get(f'okhi_{key}')}, nfail {m.get(f'nfail_{key}')}, npass "
                           f"{m.get(f'npass_{key}')})")
    return m[f"res_{key}"]
