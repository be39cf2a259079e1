"""Three-state arcs: three_state_enable and three_state_disable of an enable pin -> a
three-state output (EINV_1 TE->Z, the kit's einvp), their timing_sense, and the output's
internal_power related to the enable pin.

The arcs come from the three_state expression alone (logic.py): pin P enables output O in a
state of the other inputs where three_state is true (O released) at one level of P and false
at the other; the enabling edge is the one towards the driving level (rising: positive_unate,
the disable then negative_unate), and the value O takes is its function in that state.

Enable (our header's convention and the Liberty reference's meaning): O is held at the opposite
of the value it will take, on its load, by an ideal switch that opens 1 ns before P's enabling
edge; delays 50 % -> 50 %, transitions between the slew thresholds, at the two points of each
table; the delay and transition entries hold the worst state ("worst"). Energy: from the
primary supply (and the nwell, as in static.py) over the edge's window - C_load * VDD^2 / 2,
the output arcs' convention. The switch holds O at the rail with P's side inputs already at
their values, the state a bus held by another driver is in. (Our characteriser instead drives
O with the cell, releases it and then switches the data input: that edge's coupling and the
charge it leaves on the stack node move O and the stack off their held levels, and at light
loads its EINV_1 enable delays differ from this bench's by up to 10 %.)

Disable (our header's convention; the Liberty leaves the bench open): O loaded by 10 kOhm to
VDD/2 through a 0 V sense source, no load C; delay = P's 50 % until the current out of O has
fallen to 10 % of its value at P's 50 % (cell_rise: 0->Z, cell_fall: 1->Z), the same at every
load index (a disable is a gate event). Its energy (where a group's `when` fixes a state whose
table direction is not the enable's: the kit's einvp holds the disabling edge there, 1->Z as
fall, 0->Z as rise) is the supply energy over P's disabling edge with O on its load and no
C V^2 term: no output voltage swings.

The disable arcs' scalar rise_transition / fall_transition: a released output has no
transition the cell drives (its waveform is the external network's), so the figure is
bounded by two physical ends: 0 (an ideal release) and the time the cell's drive current takes
to die, between the slew thresholds (80 % -> 20 % of its value at P's 50 %, x slew derate) in
the disable bench, at every checked point of the arc's delay tables. The Liberty value must
lie within that span ("range"); both the kit and our Liberty write 0 there.

Output internal_power related to P: a group without `when` (ours) is read for the enabling
edges only (rise_power: the states the enable drives to 1, fall_power: to 0), a group with a
`when` (the kit's) for its states, enable or disable by the table's direction; the Liberty does
not say which state, so "range".
"""
from __future__ import annotations

from dataclasses import dataclass, field

from witrack import liberty as L
from witrack.libcheck import logic
from witrack.libcheck.bench import (Edge, Found, cross, find, integ, pending, place, ramp_start,
                                    state_label, tables, window)
from witrack.libcheck.model import Cell, Library, coords, points, unquote
from witrack.libcheck.spice import Deck, Netlist, fmt
from witrack.libcheck.static import smallest_slew

T_OPEN = 1.0e-9         # the holding switch opens here ...
T_EDGE = 2.0e-9         # ... and the enabling ramp starts here (the disable bench's ramp too)
R_SETTLE = 80e3         # ohm: bench.window's load term here (a longer first window than comb.py's)
SETTLED = 0.02          # an enabled output has settled this close to its rail (x VDD)
R_DISABLE = 10e3        # ohm, the disable bench's pull to VDD/2 (our header)
I_END = 0.10            # the disable delay ends when the drive current is down to this fraction
DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")
TYPES = ("three_state_enable", "three_state_disable")


@dataclass
class Arc:
    """P enables / releases O: per state of the other inputs, the value O is driven to."""
    pin: str
    out: str
    level: list[int]                 # P's driving level per state
    states: list[dict[str, int]]     # the other inputs
    value: list[int]                 # O's driven value per state

    def sense(self, enable: bool) -> str:
        ups = {lv == 1 for lv in self.level}
        if len(ups) != 1:
            return "non_unate"
        up = ups.pop() if enable else not ups.pop()
        return "positive_unate" if up else "negative_unate"


def arcs(cell: Cell) -> list[Arc]:
    """Every enable pin -> three-state output of the cell (flop outputs have none here)."""
    out = []
    fv = {cell.flop.var, cell.flop.var_n} if cell.flop else set()
    for o, t in cell.three_state.items():
        f = cell.function.get(o)
        if f is None or set(logic.support(f)) & fv:
            continue
        for p in logic.support(t):
            if p not in cell.inputs:
                continue
            others = [q for q in cell.inputs if q != p]
            a = Arc(p, o, [], [], [])
            for s in logic.assignments(others):
                r0, r1 = logic.evaluate(t, {**s, p: 0}), logic.evaluate(t, {**s, p: 1})
                if r0 == r1:
                    continue
                lv = 1 if r0 else 0
                a.level.append(lv)
                a.states.append(dict(s))
                a.value.append(logic.evaluate(f, {**s, p: lv}))
            if a.states:
                out.append(a)
    return out


@dataclass
class Sim:
    """One enable instance (O held at the opposite value, P enables, later releases) or one
    disable instance (P releases O in the 10 kOhm bench)."""
    arc: Arc
    k: int
    slew: float
    load: float              # F (0 in the disable bench)
    w: float
    disable: bool = False
    tag: str = ""
    edges: tuple[Edge, ...] = ()
    found: dict[str, float] = field(default_factory=dict)
    settled: bool = False
    rnd: int = -1


class TristateCheck:
    kind = "tran"

    @property
    def cost(self) -> int:
        return len(self.sims)

    def __init__(self, lib: Library, cell: Cell, net: Netlist, tag: str) -> None:
        self.lib, self.cell, self.net, self.tag = lib, cell, net, tag
        self.arcs = {(a.out, a.pin): a for a in arcs(cell)}
        self.pslew = smallest_slew(lib, cell)
        self.groups: list[tuple[Arc | None, str, str, L.Group, str]] = []   # (arc, out, pin, group, what)
        self.sims: dict[tuple, Sim] = {}
        self._plan()

    # -- plan ----------------------------------------------------------------------------------
    def _plan(self) -> None:
        cap = self.lib.corner.cap
        for o in self.cell.three_state:
            pg = self.cell.pin(o)
            for g in pg.all("timing"):
                tt = unquote(g.attrs.get("timing_type", ""))
                if tt not in TYPES:
                    continue
                for p in unquote(g.attrs.get("related_pin", "")).split():
                    a = self.arcs.get((o, p))
                    self.groups.append((a, o, p, g, tt))
                    if a is None:
                        continue
                    for kind, t in tables(g, DELAY_KINDS).items():
                        tab = self.lib.table(t)
                        if not tab.index:
                            continue          # the disable arc's scalar transitions
                        for at in points(tab):
                            slew, load = self._xy(tab, at)
                            for k in range(len(a.states)):
                                if tt == "three_state_enable":
                                    self._sim(a, k, slew, load * cap, False)
                                else:
                                    self._sim(a, k, slew, 0.0, True)
            for g in pg.all("internal_power"):
                for p in unquote(g.attrs.get("related_pin", "")).split():
                    a = self.arcs.get((o, p))
                    if a is None:
                        continue
                    self.groups.append((a, o, p, g, "power"))
                    for kind, t in tables(g, POWER_KINDS).items():
                        tab = self.lib.table(t)
                        for at in points(tab):
                            slew, load = self._xy(tab, at)
                            for k, _ in self._power_states(a, g, kind):
                                self._sim(a, k, slew, load * cap, False)

    def _xy(self, tab: L.Table, at: tuple[int, ...]) -> tuple[float, float]:
        x = coords(tab, at)
        return (x.get("input_net_transition", x.get("input_transition_time", self.pslew)),
                x.get("total_output_net_capacitance", 0.0))

    def _power_states(self, a: Arc, g: L.Group, kind: str) -> list[tuple[int, str]]:
        """(state index, 'enable' or 'disable') whose edge a power table of `kind` holds."""
        w = unquote(g.attrs.get("when", ""))
        rise = kind == "rise_power"
        out = []
        for k, s in enumerate(a.states):
            if w:
                try:
                    if not logic.evaluate(w, {**s, a.pin: a.level[k]}):
                        continue
                except logic.FunctionError:
                    continue
            if (a.value[k] == 1) == rise:
                out.append((k, "enable"))
            elif w:
                out.append((k, "disable"))      # 0->Z is a rise, 1->Z a fall
        return out

    def _sim(self, a: Arc, k: int, slew: float, load: float, disable: bool) -> None:
        w = window(self.lib.corner, slew, load, R_SETTLE)
        key = (a.out, a.pin, k, slew, load, disable)
        self.sims.setdefault(key, Sim(a, k, slew, load, w, disable))

    # -- decks ---------------------------------------------------------------------------------
    def build(self, deck: Deck, rnd: int) -> bool:
        todo = pending(self.sims.values(), rnd)
        if not todo:
            return False
        for n, s in enumerate(todo):
            s.tag, s.rnd = f"{self.tag}r{rnd}i{n}", rnd
            if s.disable:
                self._disable(deck, s)
            else:
                self._enable(deck, s)
        return True

    def _edge(self, start: float, rising: bool, slew: float) -> Edge:
        """An edge of P whose ramp starts at `start`."""
        c = self.lib.corner
        e = Edge(1.0, rising, slew)
        return Edge(start + e.t - ramp_start(c, e), rising, slew)

    def _enable(self, deck: Deck, s: Sim) -> None:
        c, a = self.lib.corner, s.arc
        lv, v = a.level[s.k], a.value[s.k]
        e1 = self._edge(T_EDGE, lv == 1, s.slew)
        e2 = Edge(e1.t + s.w, lv != 1, s.slew)
        s.edges = (e1, e2)
        ins = {q: (x, []) for q, x in a.states[s.k].items()}
        ins[a.pin] = (1 - lv, [e1, e2])
        inst = place(deck, self.cell, self.net, s.tag, ins, {a.out: s.load})
        z = inst.nodes[a.out]
        t = s.tag
        deck.body += [f".model {t}sw sw vt={fmt(c.vdd / 2)} vh=0 ron=10 roff=1e15",
                      f"S{t} {z} {t}_hold {t}_ctl 0 {t}sw",
                      f"V{t}_hold {t}_hold 0 {fmt((1 - v) * c.vdd)}",
                      f"V{t}_ctl {t}_ctl 0 PWL(0 {fmt(c.vdd)} {fmt(T_OPEN)} {fmt(c.vdd)} "
                      f"{fmt(T_OPEN + 20e-12)} 0)"]
        up = v == 1
        lo, hi = (c.slew_th[0], c.slew_th[1]) if up else (c.slew_th[3], c.slew_th[2])
        th = c.out_th[0] if up else c.out_th[1]
        t0 = ramp_start(c, e1)
        t1 = t0 + s.w
        t2 = ramp_start(c, e2) + s.w
        deck.meas += [cross(f"{t}d", z, th * c.vdd, up, t0),
                      cross(f"{t}a", z, lo * c.vdd, up, t0),
                      cross(f"{t}b", z, hi * c.vdd, up, t0),
                      integ(f"{t}q", inst.supply, t0 - 20e-12, t1 - 20e-12),
                      find(f"{t}v", z, t1 - 20e-12),
                      integ(f"{t}r", inst.supply, t1 - 20e-12, t2 - 20e-12)]
        deck.stop(t, t2)

    def _disable(self, deck: Deck, s: Sim) -> None:
        c, a = self.lib.corner, s.arc
        lv = a.level[s.k]
        e = self._edge(T_EDGE, lv != 1, s.slew)
        s.edges = (e,)
        ins = {q: (x, []) for q, x in a.states[s.k].items()}
        ins[a.pin] = (lv, [e])
        inst = place(deck, self.cell, self.net, s.tag, ins)
        z = inst.nodes[a.out]
        t = s.tag
        deck.body += [f"V{t}_zs {z} {t}_zm 0",
                      f"R{t}_z {t}_zm {t}_half {fmt(R_DISABLE)}",
                      f"V{t}_half {t}_half 0 {fmt(c.vdd / 2)}"]
        lo, hi = c.slew_th[2], c.slew_th[3]       # a dying current: the fall thresholds
        src = f"v{t}_zs"
        deck.meas += [f"meas tran {t}i0 find i({src}) at={fmt(e.t)}",
                      f"let {t}l0 = {I_END}*{t}i0",
                      f"let {t}l1 = {hi}*{t}i0",
                      f"let {t}l2 = {lo}*{t}i0",
                      f"meas tran {t}d when i({src})=$&{t}l0 cross=1 td={fmt(ramp_start(c, e))}",
                      f"meas tran {t}a when i({src})=$&{t}l1 cross=1 td={fmt(ramp_start(c, e))}",
                      f"meas tran {t}b when i({src})=$&{t}l2 cross=1 td={fmt(ramp_start(c, e))}",
                      f"meas tran {t}e find i({src}) at={fmt(ramp_start(c, e) + s.w - 20e-12)}"]
        deck.stop(t, ramp_start(c, e) + s.w)

    def absorb(self, m: dict[str, float], rnd: int) -> None:
        vdd = self.lib.corner.vdd
        for s in self.sims.values():
            if s.rnd != rnd:
                continue
            keys = ("i0", "d", "a", "b", "e") if s.disable else ("d", "a", "b", "q", "v", "r")
            s.found = {k: m[f"{s.tag}{k}"] for k in keys if f"{s.tag}{k}" in m}
            if s.disable:
                i0, ie = s.found.get("i0"), s.found.get("e")
                s.settled = i0 is None or ie is None or abs(ie) <= 0.01 * abs(i0)
            else:
                v = s.found.get("v")
                target = s.arc.value[s.k] * vdd
                s.settled = v is None or abs(v - target) <= SETTLED * vdd

    # -- figures -------------------------------------------------------------------------------
    def _label(self, a: Arc, k: int) -> str:
        return state_label(a.states[k])

    def results(self) -> list[Found]:
        c = self.lib.corner
        out: list[Found] = []
        senses: dict[tuple[str, str, str, str], Found] = {}
        for a, o, p, g, what in self.groups:
            w = unquote(g.attrs.get("when", ""))
            if a is None:
                out.append(Found(self.cell.name, "arc", o, p, what, w,
                                 note=f"the three_state expression gives {p} no enable of {o}"))
                continue
            if what == "power":
                out += self._power(a, g, w)
                continue
            disable = what == "three_state_disable"
            for kind, t in tables(g, DELAY_KINDS).items():
                tab = self.lib.table(t)
                if not tab.index:
                    out.append(self._scalar(a, what, w, kind, g))
                    continue
                for at in points(tab):
                    slew, load = self._xy(tab, at)
                    f = Found(self.cell.name, kind, o, p, what, w, at,
                              tuple(coords(tab, at).values()), combine="worst")
                    col = "d" if kind.startswith("cell") else "t"
                    rise = "rise" in kind
                    for k in range(len(a.states)):
                        # enable: the state drives O to 1 for rise; disable: O was 0 for rise
                        if (a.value[k] == 1) != (rise if not disable else not rise):
                            continue
                        v = self._figure(a, k, slew, 0.0 if disable else load * c.cap,
                                         disable, col)
                        if isinstance(v, str):
                            f.note = f"{self._label(a, k)}: {v}"
                        else:
                            f.states[self._label(a, k)] = v
                    if not f.states and not f.note:
                        f.note = "no state of the other inputs makes this edge"
                    out.append(f)
            key = (o, p, what, w)
            if key not in senses:
                sf = Found(self.cell.name, "timing_sense", o, p, what, w, combine="sense",
                           note=a.sense(not disable))
                for k in range(len(a.states)):
                    # +1: the arc happens on P's rising edge (and was measured there)
                    on_rise = (a.level[k] == 1) != disable
                    sims = [s for key2, s in self.sims.items()
                            if key2[:3] == (o, p, k) and key2[5] == disable and s.found]
                    if sims and sims[0].found.get("d") is not None:
                        sf.states[self._label(a, k)] = 1.0 if on_rise else -1.0
                senses[key] = sf
        return out + list(senses.values())

    def _figure(self, a: Arc, k: int, slew: float, load: float, disable: bool,
                col: str) -> float | str:
        """A delay ('d') or transition ('t') in Liberty units, or why it is missing."""
        c = self.lib.corner
        s = self.sims.get((a.out, a.pin, k, slew, load, disable))
        if s is None or not s.found:
            return "not simulated"
        if not s.settled:
            return "the edge did not settle"
        e = s.edges[0]
        if col == "d":
            d = s.found.get("d")
            return "the delay was not measured" if d is None else (d - e.t) / c.time
        x, y = s.found.get("a"), s.found.get("b")
        if x is None or y is None:
            return "the transition was not measured"
        return abs(y - x) * c.derate / c.time

    def _scalar(self, a: Arc, what: str, w: str, kind: str, g: L.Group) -> Found:
        """The disable arc's scalar transition: the span from 0 (an ideal release) to the drive
        current's 80 -> 20 % time in the disable bench at every checked point of the arc's
        delay tables (see the module docstring). An enable arc's scalar is not checked."""
        f = Found(self.cell.name, kind, a.out, a.pin, what, w, combine="range")
        if what != "three_state_disable":
            f.note = "a scalar enable transition is not checked"
            return f
        rise = kind == "rise_transition"
        f.states["released: no driven transition"] = 0.0
        for key, s in self.sims.items():
            if key[:2] != (a.out, a.pin) or not s.disable or (a.value[s.k] == 0) != rise:
                continue
            v = self._figure(a, s.k, s.slew, 0.0, True, "t")
            label = f"{self._label(a, s.k)} slew {s.slew:g}: drive current 80->20 %"
            if isinstance(v, str):
                f.note = f"{label}: {v}"
            else:
                f.states[label] = v
        return f

    def _power(self, a: Arc, g: L.Group, w: str) -> list[Found]:
        c = self.lib.corner
        out = []
        for kind, t in tables(g, POWER_KINDS).items():
            tab = self.lib.table(t)
            for at in points(tab):
                slew, load = self._xy(tab, at)
                f = Found(self.cell.name, kind, a.out, a.pin, "internal_power", w, at,
                          tuple(coords(tab, at).values()), combine="range")
                for k, edge in self._power_states(a, g, kind):
                    s = self.sims.get((a.out, a.pin, k, slew, load * c.cap, False))
                    label = f"{self._label(a, k)} {edge}"
                    col = "q" if edge == "enable" else "r"
                    if s is None or s.found.get(col) is None:
                        f.note = f"{label}: the supply energy was not measured"
                    elif not s.settled:
                        f.note = f"{label}: the edge did not settle"
                    else:
                        e = s.found[col] * c.vdd
                        if edge == "enable":
                            e -= load * c.cap * c.vdd ** 2 / 2
                        f.states[label] = e / c.energy
                if not f.states and not f.note:
                    f.note = "no state of the other inputs makes this edge"
                out.append(f)
        return out


def checks(lib: Library, cell: Cell, net: Netlist, tag: str) -> list[TristateCheck]:
    if not cell.three_state:
        return []
    ch = TristateCheck(lib, cell, net, f"{tag}t")
    return [ch] if ch.groups else []
