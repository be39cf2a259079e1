"""ngspice benches for the Liberty characterisation of one wt333 cell at one corner: what the
benches share, and the benches that keep many instances in one run.

The swept benches (one instance, one transient per point, `engine.sweep`) are modules of their
own: `arcsweep` (combinational arcs and condition screening), `trisweep` (three-state enable
and disable), `pinsweep` (input-pin energy), `seqbench` and `searches` (flops). This module
holds the arcs and conditions of a function (`arcs`), the settle test every window passes
(`settled`), the internal-energy convention, and the capacitance and leakage benches: many
instances of the extracted cell (build/wt333/pex/, parasitic C), each with its own supply
source (VPWR and VPB on it) so its charge is measured alone, run as ngspice decks of at most
CHUNK instances (`Deck`, `run_deck`).

Conventions (written into the Liberty header by `witrack.characterise.liberty`):
- input ramps are linear, 0-100 % in slew / 0.6, so the 20-80 % time equals the table slew;
- delays 50 % in to 50 % out; transitions 20-80 % of VDD;
- internal energy of an output edge = energy drawn from the supply (VPWR and VPB) in the edge's
  window minus C_load * VDD^2 / 2 on every output edge, rising or falling (the kit's convention:
  the STA tool adds C * VDD^2 / 2 per output transition back, so a rise and a fall together count
  the load's C * VDD^2 once); a rising output's entry is therefore about +C VDD^2 / 2, a falling
  one's about -C VDD^2 / 2;
- every energy window ends only after the edge has settled (`settled`): an output not within
  S.settle x VDD of its rail at the window's end, or a supply energy over the window's last
  quarter above S.settle x the point's (the sum over its edges; an internal node or the output
  still charging), raises MissingMeasurement;
- input capacitance = charge drawn from the input source over the edge / VDD (Miller included).
"""
from __future__ import annotations

import itertools
import time
from dataclasses import dataclass, field
from pathlib import Path

from witrack import WitrackError
from witrack.characterise.engine import ngspice, sweep
from witrack.characterise.engine.corners import Corner
from witrack.characterise.engine.expr import evaluate, when
from witrack.characterise.engine.floors import energy_floor, leak_floor
from witrack.characterise.engine.ports import pex_ports
from witrack.characterise.engine.settings import LIBERTY as S

LIB = "wt333"
POWER = ("VGND", "VNB", "VPB", "VPWR")


T0 = 0.2e-9           # first input edge starts here
OPTIONS = ".option nomod klu"
# leakage runs: gmin 1e-15 S, as in the energy bench (energy.OPTIONS): at ngspice's default
# 1e-12 S the junction gmin conductances carry more current than the devices leak (TIEHI/TIELO
# came out a few 1e-8 nW below zero, INV_1 3.3 pW instead of 0.06 pW); gear integration
# keeps the flops' held states from ringing. The leakage floor follows this line's gmin
# (floors.leak_floor).
LEAK_OPTIONS = ".option nomod klu method=gear gmin=1e-15"
TSTEP, TMAX = "2p", "5p"  # print step, largest internal step of the many-instance benches


def fmt(x: float) -> str:
    return f"{x:.6g}"


@dataclass(frozen=True)
class Cond:
    """One sensitising condition of an arc: side-input values and the arc's sense under it.
    `outputs` counts the cell's outputs that switch on the input edge under this condition
    (FA_1's SUM switches with every A edge that switches COUT): the edge's internal energy is
    shared among them (comb_tables), so that an STA tool, which adds the internal_power of
    every output that switches, counts it once."""
    side: tuple[tuple[str, int], ...]
    positive: bool
    outputs: int = 1


@dataclass
class Arc:
    pin: str                  # related (switching) input
    out: str
    conds: list[Cond]
    kind: str = "combinational"

    @property
    def sense(self) -> str:
        s = {c.positive for c in self.conds}
        return "non_unate" if len(s) == 2 else ("positive_unate" if True in s else "negative_unate")


def arcs(function: dict[str, str], inputs: list[str], three_state: dict[str, str]) -> list[Arc]:
    """Every input->output arc of a combinational function with all its sensitising conditions:
    side-input vectors under which the output follows the input (and a tri-state output is
    enabled)."""
    def switching(side: dict[str, int], p: str) -> int:
        """Outputs that change when p toggles under `side` (an output in high impedance at
        either value of p does not drive its change)."""
        n = 0
        for o, e in function.items():
            t = three_state.get(o)
            if t and any(evaluate(t, {**side, p: v}) for v in (0, 1)):
                continue
            n += evaluate(e, {**side, p: 0}) != evaluate(e, {**side, p: 1})
        return n

    out = []
    for o, expr in function.items():
        en = three_state.get(o)
        for p in inputs:
            conds = []
            others = [q for q in inputs if q != p]
            for vec in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, vec))
                if en and any(evaluate(en, {**side, p: v}) for v in (0, 1)):
                    continue
                lo, hi = evaluate(expr, {**side, p: 0}), evaluate(expr, {**side, p: 1})
                if lo != hi:
                    conds.append(Cond(tuple(sorted(side.items())), hi > lo, switching(side, p)))
            if conds:
                out.append(Arc(p, o, conds))
    return out


# ---- instances and decks ----------------------------------------------------------------------
def instance(cell: str, k: str, conn: dict[str, str]) -> str:
    """An extracted-cell instance; unlisted signal ports float on their own node."""
    conn = {"VPWR": f"vdd{k}", "VPB": f"vdd{k}", "VGND": "0", "VNB": "0", **conn}
    nodes = [conn.get(p, f"nc{k}_{p}") for p in pex_ports(LIB, cell)]
    return f"X{k} {' '.join(nodes)} {LIB}__{cell}"


def pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{fmt(t)} {fmt(v)}" for t, v in points) + ")"


def edges(v0: float, times: list[tuple[float, float]], vdd: float) -> list[tuple[float, float]]:
    """PWL points for a signal starting at v0 (0 or vdd) that toggles at each (start, ramp)."""
    pts, v = [(0.0, v0)], v0
    for t, r in times:
        pts.append((t, v))
        v = vdd - v
        pts.append((t + r, v))
    return pts


CHUNK = 8
"""Instances per ngspice run. A transient's cost grows faster than its instance count (every
instance takes the time steps of every other one's edges): measured on the extracted INV_1 at
tt, 52 instances in one run cost 33 ms each, 7 cost 13 ms; DFFR_1 16 cost 0.55 s each, 2 cost
0.13 s. With the FET-only model load (~0.06 s, `engine.models.spice_setup`) small runs are
cheaper."""


@dataclass
class Part:
    """One instance with its own sources and load, and the measurements that read it."""
    key: str
    body: list[str]
    meas: list[str] = field(default_factory=list)


@dataclass
class Deck:
    """A bench: shared lines, one Part per instance, and the transient they all run. It runs
    as several ngspice decks of at most `chunk` parts each (`run_deck`)."""
    cell: str
    corner: Corner
    title: str
    body: list[str] = field(default_factory=list)        # shared by every part (Vmid, ...)
    parts: list[Part] = field(default_factory=list)
    tstop: float = 0.0
    tmax: str = ""                                       # largest step (default TMAX)
    chunk: int = CHUNK
    options: str = OPTIONS

    @property
    def where(self) -> str:
        """Cell, corner and bench, for messages: a figure that fails a check must say whose
        it is."""
        return f"{LIB}__{self.cell} {self.corner.name} {self.title}"

    def part(self, key: str, body: list[str], meas: list[str] = ()) -> None:
        self.parts.append(Part(key, list(body), list(meas)))

    def text(self, parts: list[Part]) -> str:
        head = sweep.header(self.cell, LIB, self.corner, self.title, self.options)
        ctl = ["set noaskquit", f"tran {TSTEP} {fmt(self.tstop)} 0 {self.tmax or TMAX}",
               *(m for p in parts for m in p.meas)]
        body = self.body + [l for p in parts for l in p.body]
        return "\n".join(head + body + [".control", *ctl, "quit", ".endc", ".end", ""])

    def chunks(self) -> list[list[Part]]:
        return [self.parts[i:i + self.chunk] for i in range(0, len(self.parts), self.chunk)]


def run_deck(deck: Deck, workdir: Path) -> dict[str, float]:
    """Run a bench as ngspice decks of at most deck.chunk instances each; return every
    `name = value` they printed. Raises with the log path if ngspice fails."""
    workdir.mkdir(parents=True, exist_ok=True)
    stem = f"{deck.cell}_{deck.title.replace(' ', '_')}"
    out: dict[str, float] = {}
    for i, parts in enumerate(deck.chunks()):
        out.update(ngspice.simulate(deck.text(parts), workdir / f"{stem}_{i}"))
    return out


class MissingMeasurement(WitrackError, RuntimeError):
    """A measurement ngspice did not print: an edge outside the window, or a dead arc."""


def need(m: dict[str, float], key: str, where: str) -> float:
    """A measurement that must exist; `where` names the cell, corner and bench (Deck.where)."""
    key = key.lower()   # ngspice prints measurement names in lower case
    if key not in m:
        raise MissingMeasurement(f"{where}: measurement {key} missing (see the deck's log)")
    return m[key]


def settled(m: dict[str, float], deck: "Deck", k: str, nth: int, out_rail: float | None,
            e_keys: list[str], window: float) -> None:
    """Raise MissingMeasurement unless the output of instance k (out_rail given) ends window
    nth within S.settle x VDD of that rail and the VPWR energy of the window's last quarter is
    at most S.settle x the instance's energy (VDD x the sum of the |charges| `e_keys`: VPWR's
    over each of its edges' windows, and an input bench's pin source's: one edge of a pair can
    draw next to nothing from VPWR, a falling output say, while the pair moves the load's
    charge) plus floors.energy_floor of the quarter (ABSTOL x
    VDD x t: what the simulator's current tolerance alone can add). A node that still draws
    from VPWR at the window's end (an internal node still charging, a slow output) fails it;
    a node left floating that drifts by subthreshold current between two internal nodes draws
    nothing from VPWR and does not change the edge's energy."""
    vdd, where = deck.corner.vdd, deck.where
    if out_rail is not None:
        v = need(m, f"so{nth}_{k}", where)
        if abs(v - out_rail) > S.settle * vdd:
            raise MissingMeasurement(f"{where}: {k} edge {nth}: output at {v:.4g} V at the end "
                                     f"of its window, not within {S.settle:.0%} of VDD of {out_rail:g} V")
    e_all = sum(abs(need(m, e, where)) for e in e_keys)
    e_q = abs(need(m, f"sq{nth}_{k}", where))
    if e_q > S.settle * e_all + energy_floor(deck.options, vdd, window / 4) / vdd:
        raise MissingMeasurement(f"{where}: {k} edge {nth}: {e_q * vdd:.3g} J drawn from VPWR "
                                 f"in the last quarter of the window, more than {S.settle:.0%} of "
                                 f"the instance's {e_all * vdd:.3g} J: not settled")


# ---- combinational arcs -------------------------------------------------------------------------
def internal_energy(e_vpwr: float, load_pf: float, vdd: float) -> float:
    """J: internal energy of an output edge from the energy drawn from VPWR over its window:
    net of C_load x VDD^2 / 2 on every output edge (the kit's convention, stated in the Liberty
    header), so that internal + C VDD^2 / 2 per output transition, as an STA tool adds them,
    is the supply energy of the edge."""
    return e_vpwr - load_pf * 1e-12 * vdd * vdd / 2


@dataclass
class Table:
    """Per-point values of one arc (lists of 7 x 7, slew-major)."""
    delay: list[list[float]]
    trans: list[list[float]]
    energy: list[list[float]]


# ---- input capacitance ------------------------------------------------------------------------
def cap_deck(cell: str, corner: Corner, inputs: list[str], state: dict[str, dict[str, int]],
             outputs: list[str], loads: dict[str, tuple[float, ...]],
             released: dict[str, dict[str, int]] | None = None) -> Deck:
    """One instance per input pin: the pin rises at T0 and falls one window later at
    S.slews[S.cap_slew]; the other inputs sit at state[pin]; outputs carry the smallest load.
    `released` adds one instance per three-state output, driven the same way while the inputs
    hold it in high impedance (EINV_1's Z with TE = 0): the capacitance a bus sees on it."""
    d = Deck(cell, corner, "cap")
    w, vdd, r = corner.window, corner.vdd, S.ramp(S.slews[S.cap_slew])
    pins = [(p, state[p]) for p in inputs] + list((released or {}).items())
    for p, st in pins:
        k = f"p{p}"
        side = {q: ("vhi" if v else "0") for q, v in st.items()}
        rest = [o for o in outputs if o != p]
        d.part(k, [f"Vdd{k} vdd{k} 0 {vdd}",
                   f"Vin{k} in{k} 0 {pwl(edges(0, [(T0, r), (T0 + w, r)], vdd))}",
                   instance(cell, k, {p: f"in{k}", **side, **{o: f"o{k}_{o}" for o in rest}}),
                   *(f"C{k}_{o} o{k}_{o} 0 {fmt(loads[o][0] * 1e-12)}" for o in rest)],
               [f"meas tran qr_{k} integ i(vin{k}) from={fmt(T0)} to={fmt(T0 + w)}",
                f"meas tran qf_{k} integ i(vin{k}) from={fmt(T0 + w)} to={fmt(T0 + 2 * w)}"])
    d.tstop = T0 + 2 * w
    return d


def pin_caps(m: dict[str, float], deck: Deck, inputs: list[str]) -> dict[str, tuple[float, float]]:
    """(rise, fall) capacitance in pF of each input pin."""
    v = deck.corner.vdd
    return {p: (-need(m, f"qr_p{p}", deck.where) / v * 1e12, need(m, f"qf_p{p}", deck.where) / v * 1e12)
            for p in inputs}


def released_state(hiz: str, inputs: list[str]) -> dict[str, int]:
    """The first input vector (all low first) under which a three-state output is released
    (its Liberty three_state expression true): the state of its capacitance bench."""
    for vec in itertools.product((0, 1), repeat=len(inputs)):
        st = dict(zip(inputs, vec))
        if evaluate(hiz, st):
            return st
    raise ValueError(f"three_state {hiz!r} is never true")


# ---- input-pin internal energy ----------------------------------------------------------------
def quiet_states(function: dict[str, str], inputs: list[str], three_state: dict[str, str]
                 ) -> dict[str, list[dict[str, int]]]:
    """{pin: [states of the other inputs]} in which both edges of the pin switch no output: a
    driven output keeps its value, a three-state output is released at both values of the pin
    (EINV_1's A with TE = 0). In these states the pin's energy is in no output arc; in every
    other state it is part of the arc's internal_power. A pin that switches an output in
    every state (INV's A, XOR's inputs, FA_1's) has none."""
    out: dict[str, list[dict[str, int]]] = {}
    for p in inputs:
        others = [q for q in inputs if q != p]
        for vec in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, vec))
            vals = [{**side, p: v} for v in (0, 1)]
            quiet = True
            for o, e in function.items():
                hiz = three_state.get(o)      # Liberty three_state: true while released
                if hiz and all(evaluate(hiz, x) for x in vals):
                    continue          # released at both values: Z is not driven
                if hiz and len({evaluate(hiz, x) for x in vals}) == 2:
                    quiet = False     # the pin enables / disables the output: an arc of its own
                elif evaluate(e, vals[0]) != evaluate(e, vals[1]):
                    quiet = False
            if quiet:
                out.setdefault(p, []).append(side)
    return out


# ---- leakage ----------------------------------------------------------------------------------
LEAK_HOLD = 100e-6
"""Leakage: each state is held this long and its supply current averaged over the last tenth.
Nodes that only leakage drives (a flop's internal nodes, a released tri-state output) settle
in microseconds: DFFR_1 with D=0, CLK=0, Q=1 drew 11 nA 3 ns after its presets, 1.3 nA at
20 ns, 23 pA at 1 us, 6.2 pA at 100 us and 6.0 pA at 1 ms. A quiet transient takes large
steps, so the long hold costs about a second per run."""


def leak_hold(d: Deck) -> None:
    """Run `d` as a leakage bench: held to LEAK_HOLD with steps of up to a thousandth of it."""
    d.tstop, d.tmax = LEAK_HOLD, fmt(LEAK_HOLD / 1000)


def leak_meas(k: str) -> str:
    return f"meas tran l_{k} avg i(vdd{k}) from={fmt(0.9 * LEAK_HOLD)} to={fmt(LEAK_HOLD)}"


def leak_deck(cell: str, corner: Corner, inputs: list[str]) -> tuple[Deck, list[dict[str, int]]]:
    """One instance per input vector, static; leakage = VDD x mean VPWR current."""
    d = Deck(cell, corner, "leak", options=LEAK_OPTIONS)
    vecs = [dict(zip(inputs, v)) for v in itertools.product((0, 1), repeat=len(inputs))]
    for i, vec in enumerate(vecs):
        k = f"v{i}"
        d.part(k, [f"Vdd{k} vdd{k} 0 {corner.vdd}",
                   instance(cell, k, {p: ("vhi" if v else "0") for p, v in vec.items()})],
               [leak_meas(k)])
    leak_hold(d)
    return d, vecs


def leakages(m: dict[str, float], deck: Deck, vecs: list[dict[str, int]], prefix: str = "l_v"
             ) -> list[tuple[str, float]]:
    """(when, leakage nW) per state. The floor is floors.leak_floor at the deck's gmin and the
    corner's VDD (gmin x VDD / 2: 9e-16 A at tt_025C_1v80, 8e-16 A at ss_100C_1v60), the least
    current a state with a channel path between the rails draws. A current below it is
    rounding and is written as 0: the tie cells, whose VPWR has no such path, read up to
    2.08e-17 A of either sign. A current beyond it flowing back into VPWR is no leakage: it
    means a broken bench, and it raises with the cell, corner and state named."""
    floor = leak_floor(deck.options, deck.corner.vdd)
    out = []
    for i, vec in enumerate(vecs):
        i_in = -need(m, f"{prefix}{i}", deck.where)
        if i_in < -floor:
            raise RuntimeError(f"{deck.where}: state {when(vec) or '(no inputs)'} returns "
                               f"{-i_in:.3g} A to VPWR, beyond the leakage floor gmin x VDD / 2 = "
                               f"{floor:.3g} A: not leakage, a broken bench")
        out.append((when(vec), 0.0 if i_in < floor else deck.corner.vdd * i_in * 1e9))
    return out


def timed(label: str, fn, *a, **kw):
    """Run fn and print how long it took (long runs report progress)."""
    t = time.monotonic()
    out = fn(*a, **kw)
    print(f"[liberty] {label} {time.monotonic() - t:.1f} s", flush=True)
    return out
