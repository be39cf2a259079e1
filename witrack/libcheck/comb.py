"""Combinational arcs: cell_rise, cell_fall, rise_transition, fall_transition, the output's
rise_power / fall_power, and timing_sense, of every input -> output arc the cell's function
implies.

The arcs and their sensitising states come from the function strings alone (logic.py): an
input P drives output O in a state of the other inputs where F(P=1) != F(P=0) (and, for a
three-state output, the output is driven). Every state is simulated at an edge point and an
inner point of each table; the delay and transition an entry must hold are the worst over the
states (a table without `when` is read for every state), the energy any value within the
states' span (the Liberty does not say which state an energy is taken in). Each edge is an
instance of its own that starts from the DC state of its inputs (our header's convention: the
energy of an edge then holds no internal node still settling from an edge before it).

Power convention (the kit's, stated in our header): internal energy of an output edge =
energy from the primary supply over the edge's window - C_load * VDD^2 / 2, rise and fall
alike; an edge that switches several outputs (HA_1, FA_1) splits it equally between them, the
other outputs unloaded.
"""
from __future__ import annotations

import copy
from dataclasses import dataclass

from witrack import liberty as L
from witrack.libcheck import logic
from witrack.libcheck.bench import (Edge, Found, Inst, cross, find, integ, pending, place, ramp_start,
                                    state_label, tables, window)
from witrack.libcheck.model import Cell, Library, coords, gwhen, points, related, ttype
from witrack.libcheck.spice import Deck, Netlist

T0 = 0.3e-9             # the first ramp starts no earlier than this
R_SETTLE = 25e3         # ohm: first window per edge = 2 ns + 3 ramps + R_SETTLE x load, doubled
                         # where the edge has not settled (measured: 10 ps steps at most)
SETTLED = 0.02           # an edge has settled when the output is this close to its rail (x VDD)
DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")
COMB_TYPES = ("combinational", "combinational_rise", "combinational_fall")





def flop_vars(cell: Cell) -> set[str]:
    return {cell.flop.var, cell.flop.var_n} if cell.flop else set()


@dataclass
class Arc:
    """Input `pin` -> `out`: its sensitising states (all inputs assigned, pin at 0) and, per
    state, whether the output rises when the pin rises."""
    pin: str
    out: str
    states: list[dict[str, int]]
    up: list[bool]

    @property
    def sense(self) -> str:
        if all(self.up):
            return "positive_unate"
        if not any(self.up):
            return "negative_unate"
        return "non_unate"


def arcs(cell: Cell) -> list[Arc]:
    """Every combinational arc of the cell's functions (flop outputs and constants have none;
    an input that only enables a three-state output is tristate.py's). The side states range
    over every other input, not only the function's support: a table without `when` holds the
    worst of all conditions, and an input outside the function can still slow it (DLY_TRIM's
    trim inputs are no part of X = A)."""
    out = []
    fv = flop_vars(cell)
    for o, f in cell.function.items():
        sup = set(logic.support(f))
        if not sup or sup & fv:
            continue
        t = cell.three_state.get(o)
        tsup = set(logic.support(t)) if t else set()
        for p in cell.inputs:
            if p not in sup or p in tsup:
                continue
            states, up = [], []
            for s in logic.assignments([q for q in cell.inputs if q != p]):
                v0, v1 = {**s, p: 0}, {**s, p: 1}
                if t and (logic.evaluate(t, v0) or logic.evaluate(t, v1)):
                    continue
                a, b = logic.evaluate(f, v0), logic.evaluate(f, v1)
                if a != b:
                    states.append(v0)
                    up.append(b > a)
            if states:
                out.append(Arc(p, o, states, up))
    return out


@dataclass
class Sim:
    """One instance: an arc in one state at one (slew, load), the pin making one edge from
    the DC state before it."""
    arc: Arc
    k: int                   # index of the state in arc.states
    slew: float
    load: float
    rising: bool             # the pin's edge
    w: float                 # window (s)
    tag: str = ""
    edge: Edge | None = None
    found: tuple[float | None, ...] = ()     # delay, transition, energy (Liberty units, J)
    settled: bool = False
    rnd: int = -1            # the round it last ran in

    @property
    def out_up(self) -> bool:
        return self.arc.up[self.k] == self.rising


class CombCheck:
    kind = "tran"

    def __init__(self, lib: Library, cell: Cell, net: Netlist, tag: str) -> None:
        self.lib, self.cell, self.net, self.tag = lib, cell, net, tag
        self.arcs = arcs(cell)
        self.sims: dict[tuple[str, str, int, float, float, bool], Sim] = {}
        self.groups: list[tuple[Arc | None, str, L.Group, str]] = []   # (arc, out, group, kind)
        self.missing: list[Found] = []
        self._plan()

    # -- which groups, points and states ------------------------------------------------------
    def _plan(self) -> None:
        c = self.cell
        by = {(a.out, a.pin): a for a in self.arcs}
        seen = set()
        for o in c.outputs:
            pin = c.pin(o)
            for g in pin.all("timing"):
                if ttype(g) not in COMB_TYPES:
                    continue
                for p in related(g):
                    a = by.get((o, p))
                    seen.add((o, p))
                    self.groups.append((a, o, g, "timing"))
            for g in pin.all("internal_power"):
                for p in related(g):
                    if (o, p) in by:
                        self.groups.append((by[o, p], o, g, "power"))
        for (o, p), a in by.items():
            if (o, p) not in seen:
                self.missing.append(Found(c.name, "arc", o, p, "combinational",
                                          note=f"{p} -> {o} switches {o} ({a.sense}) but the "
                                               f"Liberty has no timing group for it"))
        for a, o, g, what in self.groups:
            if a is None:
                continue
            kinds = DELAY_KINDS if what == "timing" else POWER_KINDS
            for kind, t in tables(g, kinds).items():
                tab = self.lib.table(t)
                for at in points(tab):
                    x = coords(tab, at)
                    slew = x.get("input_net_transition", x.get("input_transition_time"))
                    load = x.get("total_output_net_capacitance")
                    if slew is None or load is None:
                        continue
                    for k, s in enumerate(a.states):
                        if self._in_when(g, a, s):
                            for rising in (True, False):
                                self.sims.setdefault((a.out, a.pin, k, slew, load, rising), Sim(
                                    a, k, slew, load, rising,
                                    window(self.lib.corner, slew, load * self.lib.corner.cap,
                                           R_SETTLE)))

    def _in_when(self, g: L.Group, a: Arc, s: dict[str, int]) -> bool:
        w = gwhen(g)
        return not w or bool(logic.evaluate(w, s))      # s holds the pin too (at 0)

    @property
    def cost(self) -> int:
        return len(self.sims)

    def part(self, key: tuple[str, str], tag: str, first: bool) -> CombCheck:
        """This check narrowed to the arc key = (output, pin); `first` keeps what belongs to no
        simulated arc (missing arcs, groups without one)."""
        ch = copy.copy(self)
        ch.tag = tag
        ch.groups = [g for g in self.groups if (g[0] is None and first) or
                     (g[0] is not None and (g[0].out, g[0].pin) == key)]
        ch.sims = {k: s for k, s in self.sims.items() if k[:2] == key}
        ch.missing = list(self.missing) if first else []
        return ch

    # -- decks ---------------------------------------------------------------------------------
    def build(self, deck: Deck, rnd: int) -> bool:
        todo = pending(self.sims.values(), rnd)
        if not todo:
            return False
        c, cap = self.lib.corner, self.lib.corner.cap
        for n, s in enumerate(todo):
            s.tag, s.rnd = f"{self.tag}r{rnd}i{n}", rnd
            e = Edge(0.0, s.rising, s.slew)
            s.edge = Edge(T0 + (e.t - ramp_start(c, e)), s.rising, s.slew)
            state = s.arc.states[s.k]
            ins = {p: (v, []) for p, v in state.items() if p != s.arc.pin}
            ins[s.arc.pin] = (0 if s.rising else 1, [s.edge])
            inst = place(deck, self.cell, self.net, s.tag, ins, {s.arc.out: s.load * cap})
            self._measure(deck, s, inst)
            deck.stop(s.tag, T0 + s.w)
        return True

    def _measure(self, deck: Deck, s: Sim, inst: Inst) -> None:
        c, vdd = self.lib.corner, self.lib.corner.vdd
        node, up = inst.nodes[s.arc.out], s.out_up
        t0 = ramp_start(c, s.edge)
        lo, hi = (c.slew_th[0], c.slew_th[1]) if up else (c.slew_th[3], c.slew_th[2])
        th = c.out_th[0] if up else c.out_th[1]
        deck.meas += [cross(f"{s.tag}d", node, th * vdd, up, t0),
                      cross(f"{s.tag}a", node, lo * vdd, up, t0),
                      cross(f"{s.tag}b", node, hi * vdd, up, t0),
                      integ(f"{s.tag}q", inst.supply, 0.0, T0 + s.w),
                      find(f"{s.tag}v", node, T0 + s.w)]

    def absorb(self, m: dict[str, float], rnd: int) -> None:
        c, vdd = self.lib.corner, self.lib.corner.vdd
        for s in self.sims.values():
            if s.rnd != rnd:
                continue
            g = lambda n: m.get(f"{s.tag}{n}")
            v = g("v")
            s.settled = v is not None and abs(v - (vdd if s.out_up else 0.0)) <= SETTLED * vdd
            d, a, b, q = g("d"), g("a"), g("b"), g("q")
            s.found = (None if d is None else (d - s.edge.t) / c.time,
                       None if a is None or b is None else abs(b - a) * c.derate / c.time,
                       None if q is None else q * vdd)

    # -- figures -------------------------------------------------------------------------------
    def _switching(self, a: Arc, s: dict[str, int]) -> int:
        """How many outputs the pin's edge switches in this state (the power split)."""
        n = 0
        for o, f in self.cell.function.items():
            try:
                n += logic.evaluate(f, {**s, a.pin: 0}) != logic.evaluate(f, {**s, a.pin: 1})
            except logic.FunctionError:
                pass
        return max(n, 1)

    def results(self) -> list[Found]:
        c = self.lib.corner
        out = list(self.missing)
        senses = {}
        for a, o, g, what in self.groups:
            if a is None:
                out.append(Found(self.cell.name, "arc", o, " ".join(related(g)), ttype(g),
                                 gwhen(g), note="the function implies no such arc"))
                continue
            kinds = DELAY_KINDS if what == "timing" else POWER_KINDS
            for kind, t in tables(g, kinds).items():
                tab = self.lib.table(t)
                edge = "rise" if kind.startswith("rise") or kind == "cell_rise" else "fall"
                col = 0 if kind.startswith("cell") else 1 if kind.endswith("transition") else 2
                for at in points(tab):
                    x = coords(tab, at)
                    slew = x.get("input_net_transition", x.get("input_transition_time"))
                    load = x.get("total_output_net_capacitance")
                    f = Found(self.cell.name, kind, o, a.pin, ttype(g) if what == "timing"
                              else "internal_power", gwhen(g), at, tuple(x.values()),
                              combine="worst" if what == "timing" else "range")
                    for k, s in enumerate(a.states):
                        # the pin edge that moves the output this way in this state
                        sim = self.sims.get((o, a.pin, k, slew, load, a.up[k] == (edge == "rise")))
                        if sim is None or not sim.found:
                            continue
                        if not sim.settled:
                            f.note = f"{state_label(s)}: the edge did not settle"
                            continue
                        v = sim.found[col]
                        if v is None:
                            f.note = f"{state_label(s)}: a measurement failed"
                            continue
                        if col == 2:
                            v = (v - load * c.cap * c.vdd ** 2 / 2) / self._switching(a, s) / c.energy
                        f.states[state_label({q: s[q] for q in s if q != a.pin})] = v
                    if not f.states and not f.note:
                        f.note = "no sensitising state measured"
                    out.append(f)
            if what == "timing" and (o, a.pin) not in senses:
                senses[o, a.pin] = Found(self.cell.name, "timing_sense", o, a.pin, ttype(g), gwhen(g),
                                         combine="sense", note=a.sense)
                # the simulated direction of every state: +1 the output followed the pin, -1 not
                for k, s in enumerate(a.states):
                    sims = [v for key, v in self.sims.items()
                            if key[:3] == (o, a.pin, k) and key[5] and v.found]
                    if sims and sims[0].found[0] is not None:
                        side = state_label({q: v for q, v in s.items() if q != a.pin})
                        senses[o, a.pin].states[side] = 1.0 if a.up[k] else -1.0
        return out + list(senses.values())


def checks(lib: Library, cell: Cell, net: Netlist, tag: str) -> list[CombCheck]:
    """One check per arc (a job each: FA_1's six arcs need not wait on each other); the first
    also reports the arcs the Liberty lacks and the groups the function does not imply."""
    ch = CombCheck(lib, cell, net, tag)
    if not (ch.sims or ch.missing or ch.groups):
        return []
    keys = list(dict.fromkeys((a.out, a.pin) for a, _, _, _ in ch.groups if a is not None))
    return [ch.part(k, f"{tag}a{i}", first=i == 0) for i, k in enumerate(keys)] or [ch]
