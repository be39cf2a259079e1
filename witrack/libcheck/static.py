"""Static and per-pin entries: leakage_power per `when` state and cell_leakage_power, the pin
capacitances (capacitance, rise_capacitance, fall_capacitance) and the internal_power groups of
input pins.

Every state comes from the Liberty strings alone (logic.py): a `when` names the inputs and, in a
flop, the stored value through an output pin whose function is the flop variable (`Q`) or the
variable itself (`IQ`). A flop state is reached by a preamble that clocks the stored value in
(`prepare`): the inputs first take a vector whose next_state is the wanted value whatever the
flop held (clear and preset inactive), the clock makes its active edge, and only then the inputs
move to the state's own vector; a clock held at its active level stays there from that edge on,
so no data change races it. Each instance has its own sources and supply sense source
(bench.place), so the states are independent of each other.

Leakage (deck kind "leak"): our header's convention, which the Liberty format leaves open:
each state is held 100 us with gmin 1e-15 (floating stack nodes and a released output reach
their leakage level only over microseconds) and VDD x the supply current (VPWR and VPB, below)
is averaged over the last tenth (Gear integration, see LEAK_STEPS). cell_leakage_power is
compared with the mean over the `when` states of the leakage_power groups, as our header states
it (the kit's hd files hold the same mean).

Pin capacitance: the charge the pin's own source delivers over one full edge (the ramp and the
window after it, so the Miller charge of an output that switches is in) / VDD, rising and
falling separately, at the smallest input slew of the cell's tables with every output on the
smallest load of its tables, in every state of the other inputs (flops: and both stored
values). `capacitance` is the mean of a state's rise and fall figures (both the kit's and our
Liberty hold the mean there). The Liberty does not say which state a capacitance is taken in,
so its value must lie within the states' span ("range").

The supply: each instance's sense source feeds VPWR and the nwell pg pin (VPB; bench.place),
so leakage and energies are what the cell draws from VDD, as the characteriser measures them.
In an extracted netlist part of that flows into the nwell (the off p devices' drain junction
leakage, the p gates' charge to the bulk): with VPB on the
unsensed rail, NAND2_1 A&B reads 2.1e-5 nW against the Liberty's 5.19e-3 and its input-pin
energies 20 % low; with it both agree within 0.3 %.

Input-pin internal_power: energy drawn from the primary supply over the pin's rising and its
falling edge (each in its own window) in the group's `when` state, at the two points of the
1-D table, outputs on their smallest load. A group without `when` (the kit's) is read for the
states in which the pin's edges switch no output: an edge that switches one is an output
arc's, whose internal_power holds its energy; their span is then the check ("range").
"""
from __future__ import annotations

from dataclasses import dataclass, field

from witrack import liberty as L
from witrack.libcheck import logic
from witrack.libcheck.bench import (Edge, Found, Inst, avg, integ, pending, place, ramp_start,
                                    tables, window)
from witrack.libcheck.model import Cell, Library, coords, gwhen, points
from witrack.libcheck.spice import Deck, Netlist

T0 = 0.3e-9             # the first edge of an instance without a preamble starts here
T_CLK = 1.0e-9          # preamble: the clock's active edge ...
T_BACK = 2.5e-9         # ... its return to the inactive level (if the state holds it there) ...
T_SET = 4.0e-9          # ... the inputs take the state's vector ...
T_READY = 6.0e-9        # ... and the state is settled
HOLD = 100e-6           # leakage: each state held this long (our header) ...
LEAK_GMIN = 1e-15       # ... with this gmin ...
LEAK_TAIL = 0.1         # ... and averaged over this last fraction of the hold
LEAK_STEPS = 2000       # the leak deck's largest step: HOLD / LEAK_STEPS, with Gear
                        # integration: the trapezoidal rule's ringing on the slowly decaying
                        # capacitor currents of these long steps read DFF_1 D&CLK&Q at ss
                        # 0.0374 nW (Gear, and the Liberty: 0.02297; Gear over 1 ms: 0.0231)
R_SETTLE = 80e3         # ohm: bench.window's load term here (a longer first window than comb.py's)
TAIL = 0.02             # an energy window has settled when its last quarter draws <= 2 % of the
                        # instance's energy (rise and fall windows together). Our header says
                        # 1 %; DLY_TRIM's T0 / T1 edges leave a switched capacitor charging
                        # through an off device for tens of ns, 1.2 % per last quarter at every
                        # window length (17 to 64 ns, the energy 8 % up over the 4x), so no
                        # window meets 1 %; 2 % takes the first, as the Liberty does.
POWER_KINDS = ("rise_power", "fall_power")
CAPS = ("capacitance", "rise_capacitance", "fall_capacitance")
SLEW_VARS = ("input_net_transition", "input_transition_time", "related_pin_transition",
             "constrained_pin_transition")


# ---- states -----------------------------------------------------------------------------------
@dataclass(frozen=True)
class State:
    """An assignment of the inputs and, in a flop, the stored value q (None otherwise)."""
    ins: tuple[tuple[str, int], ...]
    q: int | None = None

    @property
    def values(self) -> dict[str, int]:
        return dict(self.ins)

    def label(self, cell: Cell, skip: str = "") -> str:
        parts = [f"{p}={v}" for p, v in self.ins if p != skip]
        if self.q is not None:
            parts.append(f"{cell.flop.var}={self.q}")
        return " ".join(parts) or "-"


def env(cell: Cell, ins: dict[str, int], q: int | None) -> dict[str, int]:
    """Every name a `when` may read: the inputs, the flop variables and the outputs whose
    function can be evaluated (`Q` of a flop: its stored value)."""
    e = dict(ins)
    if cell.flop and q is not None:
        e[cell.flop.var] = q
        if cell.flop.var_n:
            e[cell.flop.var_n] = 1 - q
    for o, f in cell.function.items():
        try:
            e[o] = logic.evaluate(f, e)
        except logic.FunctionError:
            pass
    return e


def active(expr: str | None, e: dict[str, int]) -> bool:
    return bool(expr) and bool(logic.evaluate(expr, e))


def possible(cell: Cell, ins: dict[str, int], q: int | None) -> bool:
    """False for a flop state the asynchronous controls contradict (clear active, q = 1)."""
    if not cell.flop or q is None:
        return True
    e = env(cell, ins, q)
    if active(cell.flop.clear, e) and q != 0:
        return False
    if active(cell.flop.preset, e) and q != 1 and not active(cell.flop.clear, e):
        return False
    return True


def states(cell: Cell, when: str = "", fixed: dict[str, int] | None = None) -> list[State]:
    """Every state (inputs, and q in a flop) in which `when` holds and the pins of `fixed`
    have those values, the asynchronous controls permitting."""
    fixed = fixed or {}
    free = [p for p in cell.inputs if p not in fixed]
    qs: list[int | None] = [0, 1] if cell.flop else [None]
    out = []
    for a in logic.assignments(free):
        ins = {p: ({**a, **fixed})[p] for p in cell.inputs}
        for q in qs:
            if not possible(cell, ins, q):
                continue
            if when and not logic.evaluate(when, env(cell, ins, q)):
                continue
            out.append(State(tuple(ins.items()), q))
    return out


def clock_of(cell: Cell) -> tuple[str, int] | None:
    """The clock pin of a flop and the level at which clocked_on is true."""
    if not cell.flop:
        return None
    sup = logic.support(cell.flop.clocked_on)
    if len(sup) != 1:
        return None
    c = sup[0]
    return c, 1 if logic.evaluate(cell.flop.clocked_on, {c: 1}) else 0


def after_edge(cell: Cell, before: dict[str, int], after: dict[str, int], q: int | None) -> int | None:
    """The stored value after the inputs go from `before` to `after`."""
    if not cell.flop or q is None:
        return q
    e = env(cell, after, q)
    if active(cell.flop.clear, e):
        return 0
    if active(cell.flop.preset, e):
        return 1
    ck = clock_of(cell)
    if ck and before[ck[0]] != ck[1] and after[ck[0]] == ck[1]:
        return logic.evaluate(cell.flop.next_state, env(cell, before | {ck[0]: ck[1]}, q))
    return q


def switches(cell: Cell, st: State, pin: str) -> bool:
    """Whether the pin's rising or falling edge (from 0, the others as in st) changes an output
    that is driven (a released three-state output does not switch)."""
    v0 = st.values | {pin: 0}
    v1 = v0 | {pin: 1}
    q1 = after_edge(cell, v0, v1, st.q)
    q2 = after_edge(cell, v1, v0, q1)
    seq = [(v0, st.q), (v1, q1), (v0, q2)]
    for o, f in cell.function.items():
        t = cell.three_state.get(o)
        outs = []
        for v, q in seq:
            e = env(cell, v, q)
            outs.append(None if t and logic.evaluate(t, e) else logic.evaluate(f, e))
        if any(a is not None and b is not None and a != b for a, b in zip(outs, outs[1:])):
            return True
    return False


# ---- waveforms --------------------------------------------------------------------------------
def prepare(cell: Cell, st: State) -> tuple[Plan, float]:
    """Each input's level changes [(time, level)] that bring the cell into `st`, and the time
    the state is settled. A flop is clocked: the inputs take a vector whose next_state is st.q
    whatever the flop held (the one nearest st), the clock makes its active edge at T_CLK and
    returns at T_BACK unless st holds it active, the other inputs take st's values at T_SET."""
    target = st.values
    ck = clock_of(cell)
    if st.q is None or ck is None:
        return {p: [(0.0, v, None)] for p, v in target.items()}, T0
    c, lvl = ck
    best = None
    others = [p for p in cell.inputs if p != c]
    for a in logic.assignments(others):
        v = a | {c: lvl}
        ok = all(not active(cell.flop.clear, env(cell, v, q)) and
                 not active(cell.flop.preset, env(cell, v, q)) and
                 logic.evaluate(cell.flop.next_state, env(cell, v, q)) == st.q for q in (0, 1))
        if ok:
            d = sum(a[p] != target[p] for p in others)
            if best is None or d < best[0]:
                best = (d, a)
    if best is None:
        raise ValueError(f"{cell.name}: no input vector clocks {cell.flop.var}={st.q} in")
    load = best[1]
    plan: Plan = {p: [(0.0, load[p], None)] for p in others}
    plan[c] = [(0.0, 1 - lvl, None), (T_CLK, lvl, None)]
    if target[c] != lvl:
        plan[c].append((T_BACK, target[c], None))
    for p in others:
        if target[p] != load[p]:
            plan[p].append((T_SET, target[p], None))
    return plan, T_READY


Plan = dict[str, list[tuple[float, int, float | None]]]
"""Each input's level changes: (time its threshold is crossed, new level, slew or None for
the preamble's)."""


def sources(plan: Plan, slew: float) -> dict[str, tuple[int, list[Edge]]]:
    """bench.place inputs from level changes (an edge without a slew of its own at `slew`)."""
    out = {}
    for p, ch in plan.items():
        level0 = ch[0][1]
        edges, v = [], level0
        for t, lv, sl in ch[1:]:
            if lv != v:
                edges.append(Edge(t, lv == 1, sl if sl is not None else slew))
                v = lv
        out[p] = (level0, edges)
    return out


def with_pulse(lib: Library, plan: Plan, pin: str, start: float, slew: float,
               w: float) -> tuple[Edge, Edge]:
    """Add to the plan a rising edge of `pin` (at 0 before) whose ramp starts at `start` and a
    falling one a window w later. Returns the two edges."""
    c = lib.corner
    r = Edge(0.0, True, slew)
    e1 = Edge(start + (r.t - ramp_start(c, r)), True, slew)
    e2 = Edge(e1.t + w, False, slew)
    plan[pin] = [*plan.get(pin, [(0.0, 0, None)]), (e1.t, 1, slew), (e2.t, 0, slew)]
    return e1, e2


# ---- what the cell's tables say about slews and loads ----------------------------------------
def _all_tables(lib: Library, cell: Cell):
    for pg in cell.group.all("pin"):
        for g in [*pg.all("timing"), *pg.all("internal_power")]:
            for t in g.groups:
                if "values" in t.attrs:
                    try:
                        yield pg.name, lib.table(t)
                    except (KeyError, ValueError):
                        continue


def smallest_slew(lib: Library, cell: Cell) -> float:
    """The smallest input slew index of the cell's tables (Liberty units; 0.01 ns if none)."""
    xs = [x for _, t in _all_tables(lib, cell) for v, idx in zip(t.variables, t.index)
          if v in SLEW_VARS for x in idx]
    return min(xs) if xs else 0.01e-9 / lib.corner.time


def smallest_loads(lib: Library, cell: Cell) -> dict[str, float]:
    """Each output's smallest load index of its tables (farads; 0 if it has none)."""
    out = {o: 0.0 for o in cell.outputs}
    for pin, t in _all_tables(lib, cell):
        if pin in cell.outputs:
            for v, idx in zip(t.variables, t.index):
                if v == "total_output_net_capacitance":
                    cl = min(idx) * lib.corner.cap
                    out[pin] = cl if not out[pin] else min(out[pin], cl)
    return out


# ---- leakage ----------------------------------------------------------------------------------
class LeakCheck:
    """leakage_power per `when` group and cell_leakage_power (the states' mean)."""
    kind = "leak"

    def __init__(self, lib: Library, cell: Cell, net: Netlist, tag: str) -> None:
        self.lib, self.cell, self.net, self.tag = lib, cell, net, tag
        self.groups = [(gwhen(g), states(cell, gwhen(g))) for g in cell.group.all("leakage_power")]
        self.all: list[State] = list(dict.fromkeys(s for _, ss in self.groups for s in ss))
        if not self.groups and "cell_leakage_power" in cell.group.attrs:
            self.all = states(cell)
        self.found: dict[State, float] = {}
        self.tags: dict[State, str] = {}
        self.cost = 5 * len(self.all)   # a long, stiff transient per state

    def build(self, deck: Deck, rnd: int) -> bool:
        if rnd > 0 or not self.all:
            return False
        c = self.lib.corner
        deck.options = f"gmin={LEAK_GMIN:g} method=gear"
        deck.step = max(deck.step, HOLD / LEAK_STEPS)
        slew = smallest_slew(self.lib, self.cell)
        for n, st in enumerate(self.all):
            tag = f"{self.tag}l{n}"
            plan, ready = prepare(self.cell, st)
            inst = place(deck, self.cell, self.net, tag, sources(plan, slew))
            t1 = ready + HOLD
            deck.meas.append(avg(f"{inst.tag}i", inst.supply, t1 - LEAK_TAIL * HOLD, t1))
            deck.stop(inst.tag, t1)
            self.tags[st] = inst.tag
        return True

    def absorb(self, m: dict[str, float], rnd: int) -> None:
        c = self.lib.corner
        for st, tag in self.tags.items():
            i = m.get(f"{tag}i")
            if i is not None:
                self.found[st] = i * c.vdd / c.leak

    def results(self) -> list[Found]:
        cell = self.cell
        out, means = [], []
        for w, ss in self.groups:
            f = Found(cell.name, "leakage", "", "", "leakage", w,
                      combine="one" if len(ss) == 1 else "range")
            if not ss:
                f.note = f"when {w!r}: no state of the inputs satisfies it"
            for st in ss:
                if st in self.found:
                    f.states[st.label(cell)] = self.found[st]
                else:
                    f.note = f"{st.label(cell)}: the supply current was not measured"
            if f.states:
                means.append(sum(f.states.values()) / len(f.states))
            out.append(f)
        if "cell_leakage_power" in cell.group.attrs:
            f = Found(cell.name, "cell_leakage_power", "", "", "leakage", "", combine="one")
            if self.groups:
                vals = means if len(means) == len(self.groups) else []
                what = f"mean over {len(self.groups)} when states"
            else:
                vals = [self.found[s] for s in self.all if s in self.found]
                vals = vals if len(vals) == len(self.all) else []
                what = f"mean over {len(self.all)} input states"
            if vals:
                f.states[what] = sum(vals) / len(vals)
            else:
                f.note = "a state's supply current was not measured"
            out.append(f)
        return out


# ---- pin capacitance and input-pin internal_power ---------------------------------------------
@dataclass
class Sim:
    """One instance: `pin` rises and falls in state `st` at `slew`."""
    pin: str
    st: State
    slew: float
    w: float
    tag: str = ""
    edges: tuple[Edge, Edge] | None = None
    found: dict[str, float] = field(default_factory=dict)   # q0/q1 pin charge, e0/e1 energy
    settled: bool = False
    rnd: int = -1


class PinCheck:
    """Pin capacitances (every input, a three-state output while released) and the
    internal_power groups of input pins."""
    kind = "tran"

    @property
    def cost(self) -> int:
        return len(self.sims)

    def __init__(self, lib: Library, cell: Cell, net: Netlist, tag: str) -> None:
        self.lib, self.cell, self.net, self.tag = lib, cell, net, tag
        self.loads = smallest_loads(lib, cell)
        self.cslew = smallest_slew(lib, cell)
        self.sims: dict[tuple[str, State, float], Sim] = {}
        self.caps: list[tuple[str, list[State]]] = []            # (pin, states)
        self.powers: list[tuple[str, L.Group, str, list[State]]] = []   # (pin, group, why, states)
        self._plan()

    def _plan(self) -> None:
        c = self.cell
        for pg in c.group.all("pin"):
            p = pg.name
            if not any(k in pg.attrs for k in CAPS):
                continue
            if p in c.inputs:
                ss = states(c, fixed={p: 0})
            elif p in c.three_state:
                ss = [s for s in states(c) if logic.evaluate(c.three_state[p], env(c, s.values, s.q))]
            else:
                continue
            self.caps.append((p, ss))
            for s in ss:
                self._sim(p, s, self.cslew)
        for p in c.inputs:
            for g in c.pin(p).all("internal_power"):
                w = gwhen(g)
                if w:
                    ss, why = states(c, w, fixed={p: 0}), ""
                else:
                    every = states(c, fixed={p: 0})
                    ss = [s for s in every if not switches(c, s, p)]
                    why = "" if ss else "every edge of the pin switches an output"
                self.powers.append((p, g, why, ss))
                for kind, t in tables(g, POWER_KINDS).items():
                    tab = self.lib.table(t)
                    for at in points(tab):
                        slew = _slew(tab, at)
                        if slew is None:
                            continue
                        for s in ss:
                            self._sim(p, s, slew)

    def _sim(self, pin: str, st: State, slew: float) -> None:
        w = window(self.lib.corner, slew, max(self.loads.values(), default=0.0), R_SETTLE)
        self.sims.setdefault((pin, st, slew), Sim(pin, st, slew, w))

    def build(self, deck: Deck, rnd: int) -> bool:
        todo = pending(self.sims.values(), rnd)
        if not todo:
            return False
        c = self.lib.corner
        for n, s in enumerate(todo):
            s.tag, s.rnd = f"{self.tag}p{rnd}i{n}", rnd
            plan, ready = prepare(self.cell, s.st)
            s.edges = with_pulse(self.lib, plan, s.pin, ready, s.slew, s.w)
            loads = {o: cl for o, cl in self.loads.items() if o != s.pin}
            inst = place(deck, self.cell, self.net, s.tag, sources(plan, self.cslew), loads)
            self._measure(deck, s, inst)
            deck.stop(s.tag, ramp_start(c, s.edges[1]) + s.w)
        return True

    def _measure(self, deck: Deck, s: Sim, inst: Inst) -> None:
        c = self.lib.corner
        src = f"v{s.tag}_{s.pin}".lower()
        for e, edge in enumerate(s.edges):
            t0 = ramp_start(c, edge) - 20e-12
            t1 = t0 + s.w
            deck.meas += [integ(f"{s.tag}q{e}", src, t0, t1),
                          integ(f"{s.tag}e{e}", inst.supply, t0, t1),
                          integ(f"{s.tag}t{e}", inst.supply, t1 - s.w / 4, t1)]

    def absorb(self, m: dict[str, float], rnd: int) -> None:
        for s in self.sims.values():
            if s.rnd != rnd:
                continue
            s.found = {k: m[f"{s.tag}{k}"] for k in ("q0", "q1", "e0", "e1", "t0", "t1")
                       if f"{s.tag}{k}" in m}
            if len(s.found) < 6:
                s.settled = True          # a failed measurement is not retried: it is reported
                continue
            scale = abs(s.found["e0"]) + abs(s.found["e1"])
            s.settled = all(abs(s.found[t]) <= TAIL * scale + 1e-18 for t in ("t0", "t1"))

    def results(self) -> list[Found]:
        c = self.lib.corner
        cell = self.cell
        out = []
        for p, ss in self.caps:
            pg = cell.pin(p)
            for kind in CAPS:
                if kind not in pg.attrs:
                    continue
                f = Found(cell.name, kind, p, "", "capacitance", "", combine="range")
                for st in ss:
                    sim = self.sims[(p, st, self.cslew)]
                    q0, q1 = sim.found.get("q0"), sim.found.get("q1")
                    if q0 is None or q1 is None:
                        f.note = f"{st.label(cell, p)}: the pin charge was not measured"
                        continue
                    rise, fall = -q0 / c.vdd / c.cap, q1 / c.vdd / c.cap
                    v = {"rise_capacitance": rise, "fall_capacitance": fall}.get(kind, (rise + fall) / 2)
                    f.states[st.label(cell, p)] = v
                if not ss:
                    f.note = "no state in which the pin can be driven"
                out.append(f)
        for p, g, why, ss in self.powers:
            rel = str(g.attrs.get("related_pin", "")).strip('"')
            for kind, t in tables(g, POWER_KINDS).items():
                tab = self.lib.table(t)
                e = 0 if kind == "rise_power" else 1
                for at in points(tab):
                    slew = _slew(tab, at)
                    f = Found(cell.name, kind, p, rel, "internal_power", gwhen(g), at,
                              tuple(coords(tab, at).values()),
                              combine="one" if len(ss) == 1 else "range", note=why)
                    if slew is None:
                        f.note = f"table variables {tab.variables}: no input_transition_time"
                    elif not ss and not why:
                        f.note = f"when {gwhen(g)!r}: no state satisfies it"
                    for st in ss if slew is not None else []:
                        sim = self.sims[(p, st, slew)]
                        v = sim.found.get(f"e{e}")
                        if v is None:
                            f.note = f"{st.label(cell, p)}: the supply energy was not measured"
                        elif not sim.settled:
                            f.note = f"{st.label(cell, p)}: the edge did not settle"
                        else:
                            f.states[st.label(cell, p)] = v * c.vdd / c.energy
                    out.append(f)
        return out


def _slew(tab: L.Table, at: tuple[int, ...]) -> float | None:
    x = coords(tab, at)
    return x.get("input_transition_time", x.get("input_net_transition"))


def checks(lib: Library, cell: Cell, net: Netlist, tag: str) -> list:
    out: list = []
    lk = LeakCheck(lib, cell, net, f"{tag}s")
    if lk.groups or lk.all:
        out.append(lk)
    pc = PinCheck(lib, cell, net, f"{tag}s")
    if pc.caps or pc.powers:
        out.append(pc)
    return out
