"""Flip-flops: the clock -> output arcs (delay, transition, energy), the clear / preset arcs, and
the constraints (setup, hold, recovery, removal, min_pulse_width) of every cell with an ff group.

Everything is derived from the ff group (clocked_on, next_state, clear, preset) and the output
functions (logic.py): which edge is active, which states of the other inputs make a capture
switch the output, which async level clears or presets. The Liberty's own tables are read only
for their index values (the points re-simulated, model.points); a constraint is searched
without its entry, so the measurement cannot lean on the figure it checks.

How a flop is put into a deck: one instance (a "lane") runs a sequence of "slots", each a small
experiment that first loads a known stored value with a clock capture of its own (or with the
async control), then sets the inputs of the state, then makes the events under test relative
to an anchor edge, and judges the output after it. Each lane is one transient of the flop's
session (spice.Session: the circuit read once, each lane's waves set by `alter`); a round
spreads its slots over LANE_DEVICES / (the cell's devices) lanes, as many as one shared deck of
that many devices held before the verifier read each circuit once, so every slot keeps the
place in its lane (and the history before it) that it had then. The flop's checks run in a
deck kind of their own ("flop").

Pulses (min_pulse_width) narrower than their ramps are truncated triangles: both ramps at the
table slew's slope, the pulse turning where they meet, its width taken 50 % to 50 %.

Constraint criterion (the kit header's violation_delay_degrade_pct, 10 %): a slot passes when
the output makes the expected capture edge with a clock -> output delay of at most 1.1 x the
delay with the constrained pin settled long before (a reference slot) and ends at the right
rail; where the right capture is no output edge at all (the cleared value kept after a removal,
an enable that must keep the stored value), it passes when the output never crosses 50 % and
ends right. Every search finds the smallest passing separation by grid sweeps: its first round
puts COARSE separations over the span into the round's lanes, and every later round FINE
separations into the bracket between the last failing and the first passing one, to RES; it
reports the passing end. Each round is a rerun of the circuit the job's session read once.
(Halving the bracket a point a round would take a quarter fewer slots, but a slot's clock ->
output delay moves by a few ps with the slots before it in its lane, and where the delay
grows slowly with the separation that moved edff_1's DE hold by 12-16 ps in a trial on
4364085's tt Liberty; the three-point rounds kept it within 2 ps of today's figure.)

The constraint parts run at CONSTRAINT_STEP, the arcs at the deck's 10 ps: a constraint slot is
judged by its clock -> output delay against a reference slot's in the same lanes, at the same
step, while an arc slot's delay, transition and energy are entries themselves.

Power convention as comb.py: energy from the primary supply over the edge's window minus
C_load * VDD^2 / 2, split equally if several outputs switch.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from witrack import liberty as L
from witrack.libcheck import logic
from witrack.libcheck.bench import Found, Inst, cross, find, integ, place, state_label, tables
from witrack.libcheck.comb import COMB_TYPES, DELAY_KINDS, POWER_KINDS, R_SETTLE
from witrack.libcheck.model import Cell, Corner, Library, coords, gwhen, points, related, ttype
from witrack.libcheck.spice import Deck, Netlist, fmt, pwl

NS = 1e-9
FAST = 50e-12            # s between the slew thresholds of the set-up edges (not under test)
T_LEVEL = 0.05 * NS      # set-up edges to a slot's first levels
T_PREP = 1.0 * NS        # the capture that loads the stored value (past an ss setup time)
T_DATA = 0.3 * NS        # after that capture: the state's inputs (past an ss hold time)
PULSE = 0.6 * NS         # width of the loading clock pulse (> ss min_pulse_width)
SETTLE = 1.0 * NS        # the output settles after the loading capture (plus R_SETTLE x load)
GAP = 1.0 * NS           # before the first ramp under test (at 0.2 ns the ss loading pulse
                         # still moved dff_1 hold by 25 ps; 0.8 and 2.0 ns agree to 2 ps)
ARC_GAP = 2.0 * NS       # the same for an arc slot: ss internal nodes settle from the loading
                         # pulse (at 0.2 ns an ss dffr_1 mid-table fall energy read 12 % high)
TAIL = 0.5 * NS          # after the last edge under test, before the judgement
JUDGE = 1.2 * NS         # after the anchor edge's ramp: a small load has settled (ss)
END_OK = 0.1             # the output ends within this fraction of VDD of its rail
SPAN = (-1.0 * NS, 2.0 * NS)      # separations searched (setup, hold, recovery, removal)
MPW_SPAN = (0.01 * NS, 3.01 * NS)  # pulse widths searched
REF_SEP = 2.5 * NS       # "settled long before": the reference slots' separation / width
COARSE, FINE = 7, 3      # grid points of the first round and of each refinement (5 rounds)
RES = 2e-12              # a search stops when its bracket is this narrow
CONSTRAINT_STEP = 20e-12  # largest time step of a constraint part's lanes (see above)
DEGRADE = 10.0           # % delay degradation allowed (violation_delay_degrade_pct)
EDGE_TYPES = ("rising_edge", "falling_edge")
ASYNC_TYPES = ("clear", "preset")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling",
                    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
                    "min_pulse_width")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")
LANE_DEVICES = 200       # lanes per round: this many devices over the cell's (see above)


# ---- the flop as its ff group states it --------------------------------------------------------
class Ff:
    """The ff group read as logic: clock pin and active edge, synchronous inputs (those
    next_state reads), async pins, the outputs that show the stored value."""

    def __init__(self, cell: Cell) -> None:
        f = cell.flop
        self.cell, self.f = cell, f
        self.vars = {f.var, f.var_n} - {""}
        clk = logic.support(f.clocked_on)
        if len(clk) != 1:
            raise ValueError(f"{cell.name}: clocked_on {f.clocked_on!r} is not one pin")
        self.clk = clk[0]
        self.rising = bool(logic.evaluate(f.clocked_on, {self.clk: 1}))
        self.sync = [p for p in cell.inputs if p in logic.support(f.next_state)]
        self.asyncs = [p for p in cell.inputs
                       if p in set(logic.support(f.clear or "0")) | set(logic.support(f.preset or "0"))]
        self.outputs = {o: fn for o, fn in cell.function.items()
                        if set(logic.support(fn)) and set(logic.support(fn)) <= self.vars}
        self.idle = next((a for a in logic.assignments(self.asyncs)
                          if not self._active(f.clear, a) and not self._active(f.preset, a)), {})

    @staticmethod
    def _active(expr: str | None, values: dict[str, int]) -> bool:
        return bool(expr) and bool(logic.evaluate(expr, values))

    def ns(self, s: dict[str, int], iq: int) -> int:
        """next_state with the sync inputs s and the stored value iq."""
        return logic.evaluate(self.f.next_state, {**s, self.f.var: iq, self.f.var_n: 1 - iq})

    def out(self, o: str, iq: int) -> int:
        return logic.evaluate(self.outputs[o], {self.f.var: iq, self.f.var_n: 1 - iq})

    def loader(self, v: int) -> dict[str, int]:
        """Sync inputs whose capture stores v whatever was stored (EDFF: D=v, DE=1)."""
        for s in logic.assignments(self.sync):
            if self.ns(s, 0) == v and self.ns(s, 1) == v:
                return s
        raise ValueError(f"{self.cell.name}: no input state loads {v}")

    def level(self, active: bool) -> int:
        """The clock level after its active (or inactive) edge."""
        return int(active == self.rising)

    def held(self, extra: dict[str, int]) -> dict[str, int]:
        """Every input's level: the clock inactive, async idle, the rest 0, then `extra`."""
        base = {p: 0 for p in self.cell.inputs}
        base[self.clk] = self.level(False)
        return {**base, **self.idle, **extra}

    def async_of(self, pin: str) -> tuple[str, int, int] | None:
        """(ttype, stored value it forces, active level of the pin) of an async pin."""
        for tt, expr, v in (("clear", self.f.clear, 0), ("preset", self.f.preset, 1)):
            if expr and pin in logic.support(expr):
                for a in (0, 1):
                    if self._active(expr, {**self.idle, pin: a}):
                        return tt, v, a
        return None


# ---- slots and lanes -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Ev:
    """An edge under test: pin, direction, slew (Liberty units), 50 % time relative to the
    slot's anchor (s)."""
    pin: str
    rising: bool
    slew: float
    t: float


@dataclass
class Slot:
    """One experiment on a lane: load `prep` with a capture (or, None, let `pre` set it),
    hold the inputs at `pre`, make `events` (events[anchor] at the anchor time T), judge `out`:
    'edge' expects it to go from v0 to v1, 'stay' expects it to keep v0."""
    prep: int | None
    pre: dict[str, int]
    events: list[Ev]
    anchor: int
    out: str
    v0: int
    v1: int
    judge: str
    load: float                      # F
    after: float                     # s from the anchor's ramp end to the judgement
    arc: bool = False                # measure transition and energy too
    tag: str = ""
    T: float = 0.0
    a0: float = 0.0                  # the anchor's ramp start
    end: float = 0.0
    res: dict[str, float | None] = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        """The output ended right (and, for 'edge', crossed; for 'stay', never crossed)."""
        v = self.res.get("v")
        if v is None or abs(v - self.res["vdd"] * self.v1) > END_OK * self.res["vdd"]:
            return False
        if self.judge == "edge":
            return self.res.get("d") is not None
        x = self.res.get("x")
        return x is not None and (x < 0.5 * self.res["vdd"] if self.v0 == 0 else x > 0.5 * self.res["vdd"])


def _lead(c: Corner, slew: float, rising: bool) -> float:
    """From ramp start to the input threshold (s)."""
    tr = c.ramp(slew, rising)
    return tr * (c.in_th[0] if rising else 1 - c.in_th[1])


def _pwl(c: Corner, level0: int, edges: list[tuple[float, bool, float]]) -> list[tuple[float, float]]:
    """PWL points of a pin from (t50, rising, slew) edges; a pulse narrower than its ramps
    turns where the two ramps meet (a truncated triangle keeps its 50 %-50 % width)."""
    vdd = c.vdd
    pts = [(0.0, level0 * vdd)]
    lvl = level0
    for t, rising, slew in sorted(edges):
        if rising == bool(lvl):
            raise ValueError(f"edge to the level the pin already has at {t}")
        tr = c.ramp(slew, rising)
        start = t - _lead(c, slew, rising)
        v_from, v_to = (0.0, vdd) if rising else (vdd, 0.0)
        if start > pts[-1][0] + 1e-15:
            pts += [(start, pts[-1][1]), (start + tr, v_to)]
        else:
            (ta, va), (tb, vb) = pts[-2], pts[-1]
            sp, sn = (vb - va) / (tb - ta), (v_to - v_from) / tr
            ts = (v_from - sn * start - va + sp * ta) / (sp - sn)
            if ts <= ta:
                raise ValueError(f"pulse too narrow at {t}")
            pts[-1] = (ts, va + sp * (ts - ta))
            pts.append((start + tr, v_to))
        lvl = int(rising)
    return pts


class Lane:
    """One instance: slots one after another, the inputs' levels carried from slot to slot."""

    def __init__(self, ff: Ff, c: Corner, load: float) -> None:
        self.ff, self.c, self.load = ff, c, load
        self.slots: list[Slot] = []
        self.t = 0.0
        self.levels: dict[str, int] | None = None
        self.edges: dict[str, list[tuple[float, bool, float]]] = {p: [] for p in ff.cell.inputs}
        self.first: dict[str, int] = {}

    def _set(self, p: str, v: int, t: float, slew: float) -> None:
        if self.levels[p] != v:
            self.edges[p].append((t, bool(v), slew))
            self.levels[p] = v

    def add(self, s: Slot) -> None:
        ff, c = self.ff, self.c
        fast = FAST / c.time
        t0 = self.t
        lv = ff.held(ff.loader(s.prep)) if s.prep is not None else dict(s.pre)
        if self.levels is None:
            self.levels, self.first = dict(lv), dict(lv)
        for p, v in lv.items():
            self._set(p, v, t0 + T_LEVEL, fast)
        if s.prep is not None:
            tp = t0 + T_PREP
            self._set(ff.clk, ff.level(True), tp, fast)
            for p, v in s.pre.items():
                if p != ff.clk:
                    self._set(p, v, tp + T_DATA, fast)
            self._set(ff.clk, s.pre[ff.clk], tp + PULSE, fast)
            ready = tp + max(SETTLE, PULSE + T_LEVEL) + R_SETTLE * s.load
        else:
            ready = t0 + T_LEVEL + SETTLE + R_SETTLE * s.load
        s.T = ready + (ARC_GAP if s.arc else GAP) + max(_lead(c, e.slew, e.rising) - e.t for e in s.events)
        for e in sorted(s.events, key=lambda e: e.t):
            self._set(e.pin, int(e.rising), s.T + e.t, e.slew)
        a = s.events[s.anchor]
        s.a0 = s.T - _lead(c, a.slew, a.rising)
        last = max(s.T + e.t - _lead(c, e.slew, e.rising) + c.ramp(e.slew, e.rising) for e in s.events)
        s.end = max(s.a0 + c.ramp(a.slew, a.rising) + s.after, last + TAIL)
        self.t = s.end
        self.slots.append(s)

    def place(self, deck: Deck, cell: Cell, net: Netlist, tag: str) -> Inst:
        nodes = {p: f"{tag}_{p}".lower() for p in cell.inputs}
        inst = place(deck, cell, net, tag, {}, {self.slots[0].out: self.load}, tie=nodes)
        for p, node in nodes.items():
            deck.body.append(f"V{tag}_{p} {node} 0 {pwl(_pwl(self.c, self.first[p], self.edges[p]))}")
        return inst


def measure(c: Corner, s: Slot, node: str, supply: str) -> list[str]:
    """The meas lines judging (and, for an arc, measuring) a slot."""
    vdd, up = c.vdd, s.v1 > s.v0
    lines = [find(f"{s.tag}v", node, s.end - 20e-12)]
    if s.judge == "edge":
        lines.append(cross(f"{s.tag}d", node, (c.out_th[0] if up else c.out_th[1]) * vdd, up, s.a0))
    else:
        t0 = min(s.T + e.t - _lead(c, e.slew, e.rising) for e in s.events)
        lines.append(f"meas tran {s.tag}x {'max' if s.v0 == 0 else 'min'} v({node}) "
                     f"from={fmt(t0)} to={fmt(s.end - 20e-12)}")
    if s.arc:
        lo, hi = (c.slew_th[0], c.slew_th[1]) if up else (c.slew_th[3], c.slew_th[2])
        lines += [cross(f"{s.tag}a", node, lo * vdd, up, s.a0),
                  cross(f"{s.tag}b", node, hi * vdd, up, s.a0),
                  integ(f"{s.tag}q", supply, s.a0 - 20e-12, s.end - 20e-12)]
    return lines


def absorb_slot(c: Corner, s: Slot, m: dict[str, float]) -> None:
    g = lambda k: m.get(f"{s.tag}{k}")
    d = g("d")
    s.res = {"vdd": c.vdd, "v": g("v"), "x": g("x"),
             "d": None if d is None or d > s.end else d - s.T}
    if s.arc:
        a, b, q = g("a"), g("b"), g("q")
        s.res["tr"] = None if a is None or b is None else abs(b - a) * c.derate
        s.res["e"] = None if q is None else q * c.vdd


# ---- searches ------------------------------------------------------------------------------------
@dataclass
class Search:
    """The smallest passing separation of one constraint in one state at one table point."""
    entry: tuple                     # key of the Found it feeds
    label: str
    make: object                     # sep (s) -> Slot
    ref: tuple | None                # the reference slot's key ('edge' judgement)
    span: tuple[float, float]
    tried: dict[float, bool] = field(default_factory=dict)
    slots: list[tuple[float, Slot]] = field(default_factory=list)
    value: float | None = None
    note: str = ""
    done: bool = False

    def grid(self, rnd: int) -> list[float]:
        if rnd == 0:
            lo, hi = self.span
            return [lo + (hi - lo) * k / (COARSE - 1) for k in range(COARSE)]
        lo, hi = self.bracket()
        return [lo + (hi - lo) * k / (FINE + 1) for k in range(1, FINE + 1)]

    def bracket(self) -> tuple[float, float]:
        fails = [x for x, ok in self.tried.items() if not ok]
        lo = max(fails)
        return lo, min(x for x, ok in self.tried.items() if ok and x > lo)

    def update(self) -> None:
        fails = [x for x, ok in self.tried.items() if not ok]
        if not fails:
            self.done, self.note = True, (f"{self.label}: passes over the whole span searched "
                                          f"(from {self.span[0] / NS:g} ns)")
            return
        if not any(ok and x > max(fails) for x, ok in self.tried.items()):
            self.done, self.note = True, (f"{self.label}: fails over the whole span searched "
                                          f"(to {self.span[1] / NS:g} ns)")
            return
        lo, hi = self.bracket()
        if hi - lo <= RES + 1e-16:
            self.done, self.value = True, hi


# ---- the check -----------------------------------------------------------------------------------
def _fs(d: dict[str, int]) -> tuple:
    return tuple(sorted(d.items()))


class FlopCheck:
    kind = "flop"       # a deck of its own: its long lanes would lengthen the others' transient

    def __init__(self, lib: Library, cell: Cell, net: Netlist, tag: str, part: str = "arcs") -> None:
        """`part`: "arcs" (the clock and async arcs, and the notes on what the ff implies but
        the Liberty lacks) or an input pin (the constraints whose entries that pin's groups
        hold): a job each, so that a flop is no serial tail."""
        self.lib, self.cell, self.net, self.tag, self.part = lib, cell, net, tag, part
        self.c = lib.corner
        self.ff = Ff(cell)
        self.fast = FAST / self.c.time
        self.found: dict[tuple, Found] = {}
        self.fills: list[tuple[Found, str, Slot, str]] = []   # (Found, state label, slot, what)
        self.refs: dict[tuple, Slot] = {}
        self.searches: list[Search] = []
        self.senses: dict[tuple, tuple[Found, list[tuple[str, Slot, float]]]] = {}
        self.extra: list[Found] = []
        self.round: list[Slot] = []
        self.cload = self._constraint_load()
        self._plan()

    # -- planning ----------------------------------------------------------------------------------
    def _constraint_load(self) -> float:
        """Output load of the constraint slots: the smallest load index of a clock -> output
        table (the constraint barely depends on it under the 10 % criterion)."""
        for o in self.ff.outputs:
            for g in self.cell.timings(o):
                for t in tables(g, DELAY_KINDS).values():
                    x = self.lib.table(t)
                    if "total_output_net_capacitance" in x.variables:
                        return min(x.index[x.variables.index("total_output_net_capacitance")]) * self.c.cap
        return 1e-15

    def _entry(self, kind: str, pin: str, g: L.Group, at: tuple, x: dict, tt: str | None = None,
               combine: str = "worst") -> Found:
        f = Found(self.cell.name, kind, pin, " ".join(related(g)), tt or ttype(g), gwhen(g), at,
                  tuple(x.values()), combine=combine)
        return self.found.setdefault(f.key(), f)

    def _note(self, pin: str, g: L.Group | None, tt: str, rel: str, note: str) -> None:
        self.extra.append(Found(self.cell.name, "arc", pin, rel, tt, gwhen(g) if g else "", note=note))

    def _when_ok(self, g: L.Group, levels: dict[str, int], iq: int) -> bool:
        """The state lies in the group's `when` (pins' levels and the outputs' values)."""
        w = gwhen(g)
        if not w:
            return True
        vals = {**levels, **{o: self.ff.out(o, iq) for o in self.ff.outputs},
                self.ff.f.var: iq, self.ff.f.var_n: 1 - iq}
        try:
            return bool(logic.evaluate(w, vals))
        except logic.FunctionError:
            return True

    @property
    def cost(self) -> int:
        """Slots of the first round and of the searches' later rounds, a flop slot counted as
        ten combinational edges (its lanes are that much longer)."""
        return 10 * (len(self.refs) + len(self.searches) * (COARSE + 4 * FINE))

    def _plan(self) -> None:
        if self.part != "arcs":
            self._plan_constraints()
            return
        ff, cell = self.ff, self.cell
        seen: set[tuple[str, str, str]] = set()
        for o in cell.outputs:
            for g in pin_timings(cell, o):
                tt = ttype(g)
                rel = " ".join(related(g))
                seen.add((o, tt, rel))
                if o not in ff.outputs:
                    self._note(o, g, tt, rel, f"{o} does not show the flop's state")
                elif tt in EDGE_TYPES:
                    if rel != ff.clk or (tt == "rising_edge") != ff.rising:
                        self._note(o, g, tt, rel, f"the ff is clocked on {ff.f.clocked_on!r}")
                    else:
                        self._plan_edge(o, g)
                elif tt in ASYNC_TYPES:
                    a = ff.async_of(rel)
                    if a is None or a[0] != tt:
                        self._note(o, g, tt, rel, f"{rel} is no {tt} control of the ff")
                    else:
                        self._plan_async(o, g, rel, a)
                else:
                    self._note(o, g, tt, rel, f"timing_type {tt} on an output is not checked")
            for g in cell.pin(o).all("internal_power"):
                rel = " ".join(related(g))
                if o not in ff.outputs:
                    continue
                if rel == ff.clk:
                    self._plan_edge(o, g, power=True)
                elif ff.async_of(rel):
                    self._plan_async(o, g, rel, ff.async_of(rel), power=True)
        for o in ff.outputs:
            want = [("rising_edge" if ff.rising else "falling_edge", ff.clk)]
            want += [(a[0], p) for p in ff.asyncs if (a := ff.async_of(p))]
            for tt, rel in want:
                if (o, tt, rel) not in seen:
                    self._note(o, None, tt, rel, f"the ff implies a {tt} arc {rel} -> {o}; "
                                                 f"the Liberty has none")
        self._missing_constraints()

    def _edge_states(self) -> list[tuple[dict[str, int], int]]:
        """(sync inputs, stored value) in which the active clock edge changes the state."""
        return [(s, v) for s in logic.assignments(self.ff.sync) for v in (0, 1)
                if self.ff.ns(s, v) != v]

    def _capture(self, o: str, s: dict[str, int], v0: int, slew: float, load: float,
                 arc: bool = False) -> Slot:
        """Load v0, set s, one active clock edge: the capture edge of o."""
        ff = self.ff
        after = 2 * NS + 2 * self.c.ramp(slew, True) + R_SETTLE * load if arc else JUDGE
        return Slot(v0, ff.held(s), [Ev(ff.clk, ff.rising, slew, 0.0)], 0, o, ff.out(o, v0),
                    ff.out(o, ff.ns(s, v0)), "edge", load, after, arc=arc)

    def _ref(self, o: str, s: dict[str, int], v0: int, slew: float) -> tuple:
        key = ("cap", o, _fs(s), v0, slew)
        if key not in self.refs:
            self.refs[key] = self._capture(o, s, v0, slew, self.cload)
        return key

    def _table_points(self, o: str, g: L.Group, power: bool, tt: str | None):
        """(entry, output rises, figure, slew, load) at each checked point of an output arc's
        delay / transition or power tables; an entry whose table variables are not a slew and a
        load gets a note instead."""
        for kind, t in tables(g, POWER_KINDS if power else DELAY_KINDS).items():
            tab = self.lib.table(t)
            up = kind in ("cell_rise", "rise_transition", "rise_power")
            what = "e" if power else "d" if kind.startswith("cell") else "tr"
            for at in points(tab):
                x = coords(tab, at)
                slew = x.get("input_net_transition", x.get("input_transition_time"))
                load = x.get("total_output_net_capacitance")
                f = self._entry(kind, o, g, at, x, "internal_power" if power else tt,
                                "range" if power else "worst")
                if slew is None or load is None:
                    f.note = f"table variables {tab.variables} not understood"
                    continue
                yield f, up, what, slew, load

    def _plan_edge(self, o: str, g: L.Group, power: bool = False) -> None:
        ff = self.ff
        states = self._edge_states()
        for f, up, what, slew, load in self._table_points(o, g, power, None):
            for s, v in states:
                if (ff.out(o, ff.ns(s, v)) > ff.out(o, v)) != up or not self._when_ok(g, s, v):
                    continue
                key = ("arc", o, _fs(s), v, slew, load)
                if key not in self.refs:
                    self.refs[key] = self._capture(o, s, v, slew, load * self.c.cap, arc=True)
                self.fills.append((f, state_label({**s, ff.f.var: v}), self.refs[key], what))
        if not power and (o, ff.clk) not in self.senses:
            f = Found(self.cell.name, "timing_sense", o, ff.clk, ttype(g), gwhen(g),
                      combine="sense", note="non_unate")
            self.senses[o, ff.clk] = (f, [])
            for key, sl in self.refs.items():
                if key[0] == "arc" and key[1] == o:
                    same = (sl.v1 > sl.v0) == ff.rising
                    lbl = state_label({**dict(key[2]), ff.f.var: key[3]})
                    self.senses[o, ff.clk][1].append((lbl, sl, 1.0 if same else -1.0))

    def _async_states(self) -> list[tuple[dict[str, int], int]]:
        """(sync inputs, clock level): every state, the clock held low and held high."""
        return [(s, k) for k in (0, 1) for s in logic.assignments(self.ff.sync)]

    def _plan_async(self, o: str, g: L.Group, pin: str, a: tuple[str, int, int],
                    power: bool = False) -> None:
        ff = self.ff
        tt, v, act = a
        v0 = 1 - v
        for f, up, what, slew, load in self._table_points(o, g, power, tt):
            if (ff.out(o, v) > ff.out(o, v0)) != up:
                f.note = f"{tt} makes {o} {'rise' if ff.out(o, v) else 'fall'} only"
                continue
            for s, k in self._async_states():
                lv = {**s, ff.clk: k}
                if not self._when_ok(g, lv, v0):
                    continue
                key = ("async", o, pin, _fs(lv), slew, load)
                if key not in self.refs:
                    self.refs[key] = self._assert(o, pin, a, lv, slew, load * self.c.cap, True)
                self.fills.append((f, state_label({**lv, ff.f.var: v0}), self.refs[key], what))
        if not power and (o, pin) not in self.senses:
            # the pin's activating edge and the output's move: same direction = positive_unate
            same = (act == 1) == (ff.out(o, v) > ff.out(o, v0))
            f = Found(self.cell.name, "timing_sense", o, pin, tt, gwhen(g), combine="sense",
                      note="positive_unate" if same else "negative_unate")
            self.senses[o, pin] = (f, [])
            for key, sl in self.refs.items():
                if key[0] == "async" and key[1:3] == (o, pin):
                    same = (sl.v1 > sl.v0) == (act == 1)
                    lbl = state_label({**dict(key[3]), ff.f.var: v0})
                    self.senses[o, pin][1].append((lbl, sl, 1.0 if same else -1.0))

    def _assert(self, o: str, pin: str, a: tuple[str, int, int], lv: dict[str, int], slew: float,
                load: float, arc: bool, width: float | None = None) -> Slot:
        """Load !v, hold lv, the async pin asserts (and releases after `width`)."""
        ff = self.ff
        tt, v, act = a
        ev = [Ev(pin, act == 1, slew, 0.0)]
        if width is not None:
            ev.append(Ev(pin, act != 1, slew, width))
        after = 2 * NS + 2 * self.c.ramp(slew, True) + R_SETTLE * load if arc else JUDGE
        return Slot(1 - v, ff.held(lv), ev, 0, o, ff.out(o, 1 - v), ff.out(o, v), "edge", load,
                    after, arc=arc)

    # -- constraints ---------------------------------------------------------------------------
    def _plan_constraints(self) -> None:
        """The searches of every constraint entry of the part's pin."""
        p = self.part
        for g in pin_timings(self.cell, p):
            tt = ttype(g)
            rel = " ".join(related(g))
            if tt not in CONSTRAINT_TYPES:
                self._note(p, g, tt, rel, f"timing_type {tt} is not checked")
                continue
            for kind, t in tables(g, CONSTRAINT_KINDS).items():
                tab = self.lib.table(t)
                for at in points(tab):
                    x = coords(tab, at)
                    f = self._entry(kind, p, g, at, x)
                    note = self._plan_one(f, p, g, tt, rel, kind, x)
                    if note:
                        f.note = note

    def _missing_constraints(self) -> None:
        """A note for each constraint the ff implies that no timing group of the Liberty holds."""
        ff, cell = self.ff, self.cell
        have = {(p, ttype(g).split("_")[0] if ttype(g) != "min_pulse_width" else ttype(g))
                for p in cell.inputs for g in cell.timings(p) if ttype(g) in CONSTRAINT_TYPES}
        o = next(iter(ff.outputs), None)
        if o is None:
            return
        want = [(p, w) for p in ff.sync for w in ("setup", "hold")]
        want += [(p, w) for p in ff.asyncs for w in ("recovery", "removal")]
        want += [(ff.clk, "min_pulse_width")]
        edge = "rising" if ff.rising else "falling"
        for p, w in want:
            if (p, w) not in have:
                tt = w if w == "min_pulse_width" else f"{w}_{edge}"
                self._note(p, None, tt, ff.clk, f"the ff implies a {tt} constraint on {p}; "
                                                f"the Liberty has none")

    def _plan_one(self, f: Found, p: str, g: L.Group, tt: str, rel: str, kind: str,
                  x: dict[str, float]) -> str:
        """The searches of one constraint entry point; a note if it cannot be searched."""
        ff = self.ff
        o = next(iter(ff.outputs))
        r = kind == "rise_constraint"
        cs = x.get("related_pin_transition", self.fast)
        ds = x.get("constrained_pin_transition", self.fast)
        load = self.cload
        if tt == "min_pulse_width":
            return self._plan_mpw(f, p, g, rel, r, cs, o)
        base, edge = tt.split("_")
        if rel != ff.clk or (edge == "rising") != ff.rising:
            return f"related pin {rel} / {edge} edge: the ff is clocked on {ff.f.clocked_on!r}"
        k_act = Ev(ff.clk, ff.rising, cs, 0.0)
        n = 0
        if base in ("setup", "hold"):
            if p not in ff.sync:
                return f"{p} is no synchronous input of the ff"
            others = [q for q in ff.sync if q != p]
            for s in logic.assignments(others):
                cand = []
                for v0 in (0, 1):
                    new, old = {**s, p: int(r)}, {**s, p: int(not r)}
                    good, bad = (new, old) if base == "setup" else (old, new)
                    v1, wrong = ff.ns(good, v0), ff.ns(bad, v0)
                    if v1 != wrong and self._when_ok(g, {**s, p: int(not r)}, v0):
                        cand.append((v0, v1, good))
                edges = [c for c in cand if c[1] != c[0]]
                for v0, v1, good in edges or cand:
                    lbl = state_label({**s, ff.f.var: v0})
                    judge = "edge" if v1 != v0 else "stay"
                    ref = self._ref(o, good, v0, cs) if judge == "edge" else None
                    pre = ff.held({**s, p: int(not r)})
                    sgn = -1 if base == "setup" else 1

                    def make(sep, pre=pre, v0=v0, v1=v1, judge=judge, sgn=sgn):
                        ev = [k_act, Ev(p, r, ds, sgn * sep)]
                        return Slot(v0, pre, ev, 0, o, ff.out(o, v0), ff.out(o, v1), judge, load, JUDGE)
                    self.searches.append(Search(f.key(), lbl, make, ref, SPAN))
                    n += 1
        else:                                        # recovery / removal
            a = ff.async_of(p)
            if a is None:
                return f"{p} is no async control of the ff"
            _, v, act = a
            if r != (act == 0):
                return f"{p} releases on its {'rising' if act == 0 else 'falling'} edge"
            for s in logic.assignments(ff.sync):
                if ff.ns(s, v) == v or not self._when_ok(g, s, v):
                    continue
                lbl = state_label(s)
                pre = ff.held({**s, p: act})
                v1 = ff.ns(s, v) if base == "recovery" else v
                sgn = -1 if base == "recovery" else 1
                ref = None
                if base == "recovery":
                    key = ("rec", o, p, _fs(s), cs)
                    if key not in self.refs:
                        self.refs[key] = Slot(None, pre, [k_act, Ev(p, r, self.fast, -REF_SEP)], 0, o,
                                              ff.out(o, v), ff.out(o, v1), "edge", load, JUDGE)
                    ref = key

                def make(sep, pre=pre, v1=v1, sgn=sgn, base=base):
                    ev = [k_act, Ev(p, r, ds, sgn * sep)]
                    return Slot(None, pre, ev, 0, o, ff.out(o, v), ff.out(o, v1),
                                "edge" if base == "recovery" else "stay", load, JUDGE)
                self.searches.append(Search(f.key(), lbl, make, ref, SPAN))
                n += 1
        return "" if n else "no state in which the constraint matters"

    def _plan_mpw(self, f: Found, p: str, g: L.Group, rel: str, r: bool, cs: float, o: str) -> str:
        ff = self.ff
        n = 0
        if rel != p:
            return f"min_pulse_width related to {rel}, not to its own pin"
        if p == ff.clk:
            first = r == ff.rising               # the pulse starts with the active edge
            for s, v0 in self._edge_states():
                if not self._when_ok(g, s, v0):
                    continue
                ref = self._ref(o, s, v0, cs)
                pre = ff.held({**s, ff.clk: ff.level(not first)})

                def make(w, pre=pre, s=s, v0=v0, first=first):
                    act, ina = (Ev(ff.clk, ff.rising, cs, 0.0), Ev(ff.clk, not ff.rising, cs,
                                                                  w if first else -w))
                    return Slot(v0, pre, [act, ina], 0, o, ff.out(o, v0), ff.out(o, ff.ns(s, v0)),
                                "edge", self.cload, JUDGE)
                self.searches.append(Search(f.key(), state_label({**s, ff.f.var: v0}), make, ref,
                                            MPW_SPAN))
                n += 1
            return "" if n else "no state in which a capture switches the output"
        a = ff.async_of(p)
        if a is None:
            return f"{p} is neither the clock nor an async control"
        _, v, act = a
        if r != (act == 1):
            return f"a pulse of {p}'s inactive level: no criterion"
        for s in logic.assignments(ff.sync):
            if ff.ns(s, v) == v:
                continue                          # a benign state: nothing would undo the clear
            for k in (0, 1):
                lv = {**s, ff.clk: k}
                if not self._when_ok(g, lv, 1 - v):
                    continue
                key = ("apulse", o, p, _fs(lv), cs)
                if key not in self.refs:
                    self.refs[key] = self._assert(o, p, a, lv, cs, self.cload, False, REF_SEP)

                def make(w, lv=lv):
                    return self._assert(o, p, a, lv, cs, self.cload, False, w)
                self.searches.append(Search(f.key(), state_label({**lv, ff.f.var: 1 - v}), make, key,
                                            MPW_SPAN))
                n += 1
        return "" if n else "no state in which the pulse matters"

    # -- decks ---------------------------------------------------------------------------------
    def build(self, deck: Deck, rnd: int) -> bool:
        slots: list[Slot] = []
        if rnd == 0:
            slots += list(self.refs.values())
        for se in self.searches:
            if se.done:
                continue
            se.slots = [(x, se.make(x)) for x in se.grid(rnd) if x not in se.tried]
            slots += [sl for _, sl in se.slots]
        if not slots:
            return False
        if self.part != "arcs":
            deck.step = CONSTRAINT_STEP
        lanes: list[Lane] = []
        n = max(2, LANE_DEVICES // max(self.net.size, 1))      # lanes of the round
        share = sum(_length(self.c, s) for s in slots)
        for load in sorted({s.load for s in slots}):
            group = [s for s in slots if s.load == load]
            k = min(len(group), max(1, round(n * sum(_length(self.c, s) for s in group) / share)))
            mine = [Lane(self.ff, self.c, load) for _ in range(k)]
            for s in sorted(group, key=lambda s: -_length(self.c, s)):
                min(mine, key=lambda ln: ln.t).add(s)
            lanes += mine
        self.round = slots
        for i, ln in enumerate(lanes):
            tag = f"{self.tag}r{rnd}l{i}"
            for j, s in enumerate(ln.slots):
                s.tag = f"{tag}s{j}"
            inst = ln.place(deck, self.cell, self.net, tag)
            for s in ln.slots:
                deck.meas += measure(self.c, s, inst.nodes[s.out], inst.supply)
            deck.stop(tag, ln.t)
        return True

    def absorb(self, m: dict[str, float], rnd: int) -> None:
        for s in self.round:
            absorb_slot(self.c, s, m)
        for se in self.searches:
            if se.done or not se.slots:
                continue
            ref = self.refs[se.ref] if se.ref else None
            if ref is not None and not (ref.ok and ref.res["d"] and ref.res["d"] > 0):
                se.done, se.note = True, f"{se.label}: the reference capture failed"
                continue
            for x, sl in se.slots:
                ok = sl.ok
                if ok and sl.judge == "edge":
                    ok = sl.res["d"] <= (1 + DEGRADE / 100) * ref.res["d"]
                se.tried[x] = ok
            se.slots = []
            se.update()

    # -- figures ---------------------------------------------------------------------------------
    def results(self) -> list[Found]:
        c = self.c
        for f, lbl, sl, what in self.fills:
            if not sl.res:
                continue
            if not sl.ok:
                f.note = f"{lbl}: the output did not switch and settle"
                continue
            v = sl.res.get(what)
            if v is None:
                f.note = f"{lbl}: a measurement failed"
                continue
            if what == "e":
                v = (v - sl.load * c.vdd ** 2 / 2) / len(self.ff.outputs) / c.energy
            else:
                v /= c.time
            f.states[lbl] = v
        for se in self.searches:
            f = self.found[se.entry]
            if se.value is not None:
                f.states[se.label] = se.value / c.time
            else:
                f.note = "; ".join(x for x in (f.note, se.note or f"{se.label}: search unfinished") if x)
        out = list(self.found.values())
        for f in out:
            if not f.states and not f.note:
                f.note = "no state measured"
        for f, sts in self.senses.values():
            for lbl, sl, sgn in sts:
                if sl.res and sl.ok:
                    f.states[lbl] = sgn
            out.append(f)
        return self.extra + out


def _length(c: Corner, s: Slot) -> float:
    """A slot's rough duration (s), to balance lanes."""
    lead = max(_lead(c, e.slew, e.rising) - e.t for e in s.events)
    tail = max(e.t + c.ramp(e.slew, e.rising) for e in s.events)
    gap = ARC_GAP if s.arc else GAP
    return T_PREP + SETTLE + gap + R_SETTLE * s.load + lead + max(tail + TAIL, s.after)


def pin_timings(cell: Cell, pin: str) -> list[L.Group]:
    """The timing groups of a pin that are this module's (a combinational or three-state arc is
    comb.py's or tristate.py's)."""
    return [g for g in cell.timings(pin)
            if ttype(g) not in COMB_TYPES and not ttype(g).startswith("three_state")]


def checks(lib: Library, cell: Cell, net: Netlist, tag: str) -> list[FlopCheck]:
    """The arcs, then the constraints of each input pin that has any: a check (a job) each."""
    if not cell.flop:
        return []
    pins = [p for p in cell.inputs if pin_timings(cell, p)]
    return [FlopCheck(lib, cell, net, f"{tag}p{i}", part)
            for i, part in enumerate(["arcs", *pins])]
