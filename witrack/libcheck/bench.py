"""Instances and measurements: how a check puts a cell into a deck and reads it back.

An instance is one copy of the cell with its own input sources, its own 0 V source in series
with its supply pins at VDD (primary power and nwell bias: in a row both sit on the VDD net, and
the charge of the pfet drain junctions to the nwell is supply energy too), so its energy is its
own, and its own loads. Inputs are linear
ramps placed by the time their input threshold is crossed; a ramp's 0-100 % time follows from
the table's slew, the header's slew thresholds and derate (model.Corner.ramp).

Every check records its figures as `Found` records: one per Liberty entry point and state, the
unit the Liberty uses, so that the comparison (checks.py) needs no simulator.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from witrack import liberty as L
from witrack.libcheck.model import Cell, Corner, LibcheckError
from witrack.libcheck.spice import Deck, Netlist, fmt, pwl


@dataclass(frozen=True)
class Edge:
    """An input edge: the time (s) its input threshold is crossed, its direction, its slew
    (Liberty units)."""
    t: float
    rising: bool
    slew: float


def wave(c: Corner, level0: int, edges: list[Edge]) -> list[tuple[float, float]]:
    """PWL points of a pin starting at level0 and making the given edges in order."""
    v = level0 * c.vdd
    pts = [(0.0, v)]
    for e in edges:
        tr = c.ramp(e.slew, e.rising)
        th = c.in_th[0] if e.rising else c.in_th[1]
        start = e.t - tr * (th if e.rising else 1 - th)
        if start <= pts[-1][0]:
            raise LibcheckError(f"edges overlap or start before 0 s: {edges}")
        end_v = c.vdd if e.rising else 0.0
        pts += [(start, v), (start + tr, end_v)]
        v = end_v
    return pts


def ramp_start(c: Corner, e: Edge) -> float:
    """When the edge's ramp leaves its rail."""
    tr = c.ramp(e.slew, e.rising)
    th = c.in_th[0] if e.rising else c.in_th[1]
    return e.t - tr * (th if e.rising else 1 - th)


def window(c: Corner, slew: float, load: float, r_settle: float) -> float:
    """The first window (s) an edge gets: 2 ns + 3 full ramps (the slower direction's) +
    r_settle x load (F). A check doubles it where the edge had not settled (`pending`)."""
    return 2e-9 + 3 * max(c.ramp(slew, True), c.ramp(slew, False)) + r_settle * load


def power_pins(cell: Cell) -> dict[str, str]:
    """pg_pin -> node: the primary power and the nwell bias through the instance's sense source
    (both are the VDD net in a row), ground and pwell to 0 (pg_type of the Liberty's pg_pin
    groups)."""
    out = {}
    for g in cell.group.all("pg_pin"):
        t = str(g.attrs.get("pg_type", "")).strip('"')
        out[g.name] = {"primary_power": "SENSE", "nwell": "SENSE", "primary_ground": "0",
                       "pwell": "0"}.get(t, "")
        if not out[g.name]:
            raise LibcheckError(f"{cell.name}: pg_pin {g.name} of pg_type {t!r} not understood")
    if [g for g in cell.group.all("pg_pin") if "primary_power" in str(g.attrs.get("pg_type"))] == []:
        raise LibcheckError(f"{cell.name}: no primary_power pg_pin")
    return out


@dataclass
class Inst:
    """One cell copy in a deck: `nodes` maps every port to the node it is on."""
    tag: str
    nodes: dict[str, str]

    @property
    def supply(self) -> str:
        """The sense source in series with the supply pins (current into the cell > 0)."""
        return f"v{self.tag}_p"


def place(deck: Deck, cell: Cell, net: Netlist, tag: str,
          inputs: dict[str, tuple[int, list[Edge]]], loads: dict[str, float] | None = None,
          tie: dict[str, str] | None = None) -> Inst:
    """Put one instance into `deck`: each input its own PWL source (level0 and edges), each
    output its load capacitor (F) or none, `tie` connects pins to given nodes instead (a
    pull-up network, a sense source); power pins from the pg_pin groups."""
    tag = tag.lower()
    c = deck.corner
    loads, tie = loads or {}, tie or {}
    pg = power_pins(cell)
    nodes = {}
    for p in net.ports:
        if p in tie:
            nodes[p] = tie[p]
        elif p in pg:
            nodes[p] = f"{tag}_vpwr" if pg[p] == "SENSE" else pg[p]
        elif p in inputs or p in cell.outputs:
            nodes[p] = f"{tag}_{p}".lower()
        else:
            raise LibcheckError(f"{net.subckt}: port {p} is no pin of the Liberty cell {cell.name}")
    missing = [p for p in [*cell.inputs, *cell.outputs] if p not in nodes]
    if missing:
        raise LibcheckError(f"{net.subckt} ({net.path}) has no port for Liberty pins {missing}")
    deck.includes.append(net.path)
    deck.body.append(f"V{tag}_p vdd {tag}_vpwr 0")
    for p, (level0, edges) in inputs.items():
        if p in tie:
            continue
        deck.body.append(f"V{tag}_{p} {nodes[p]} 0 {pwl(wave(c, level0, edges))}")
    for o, cl in loads.items():
        if cl > 0 and o not in tie:
            deck.body.append(f"C{tag}_{o} {nodes[o]} 0 {fmt(cl)}")
    deck.body.append(f"X{tag} {' '.join(nodes[p] for p in net.ports)} {net.subckt}")
    deck.tags[tag] = net.size
    deck.devices |= net.devices
    return Inst(tag, nodes)


# ---- measurements (ngspice `meas` lines); the names are lower case, as ngspice prints them ----
def cross(name: str, node: str, level: float, rising: bool, after: float) -> str:
    """The first time after `after` that v(node) crosses `level` in the given direction."""
    return (f"meas tran {name} when v({node})={fmt(level)} {'rise' if rising else 'fall'}=1 "
            f"td={fmt(after)}")


def integ(name: str, source: str, t0: float, t1: float) -> str:
    """The charge through a voltage source from t0 to t1 (C)."""
    return f"meas tran {name} integ i({source}) from={fmt(t0)} to={fmt(t1)}"


def find(name: str, node: str, t: float) -> str:
    return f"meas tran {name} find v({node}) at={fmt(t)}"


def avg(name: str, source: str, t0: float, t1: float) -> str:
    return f"meas tran {name} avg i({source}) from={fmt(t0)} to={fmt(t1)}"


# ---- what a check found -----------------------------------------------------------------------
@dataclass
class Found:
    """One Liberty entry point as re-simulated: the figure per sensitising state (Liberty
    units), and how the states combine into the figure the entry must hold (`worst`: the
    largest; `range`: any value within the states' span; `one`: a single state)."""
    cell: str
    kind: str               # cell_rise, rise_transition, rise_power, rise_constraint, ...
    pin: str                # the pin whose group holds the entry
    related: str = ""       # related_pin ('' for pin capacitance and leakage)
    ttype: str = ""         # timing_type, or 'internal_power', 'capacitance', 'leakage', 'sense'
    when: str = ""
    at: tuple[int, ...] = ()
    x: tuple[float, ...] = ()
    states: dict[str, float] = field(default_factory=dict)
    combine: str = "worst"
    note: str = ""          # why a figure is missing (a measurement failed, never settled)

    def key(self) -> tuple:
        return (self.cell, self.pin, self.related, self.ttype, self.when, self.kind, self.at)


def state_label(values: dict[str, int]) -> str:
    return " ".join(f"{k}={v}" for k, v in values.items()) or "-"


def tables(g: L.Group, kinds: tuple[str, ...]) -> dict[str, L.Group]:
    """The table subgroups of a timing or internal_power group, by kind."""
    return {t.kind: t for t in g.groups if t.kind in kinds}


RETRIES = 3
"""Rounds an unsettled instance is simulated again, its window doubled each time."""


def pending(sims, rnd: int) -> list:
    """The instances a check runs this round: all at round 0, later those that ran but had not
    settled, their window (`w`) doubled; none after RETRIES. Each sim has .w, .found, .settled."""
    todo = [s for s in sims if not s.settled and (rnd == 0 or s.found)]
    if rnd > RETRIES:
        return []
    if rnd > 0:
        for s in todo:
            s.w *= 2
    return todo
