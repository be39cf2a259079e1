"""ngspice benches for the Liberty characterisation of one wt333 cell at one corner.

Every bench holds many instances of the extracted cell (build/wt333/pex/, parasitic C): one
instance per table point and sensitising condition, each with its own supply source (VPWR and
VPB on it) so its energy is measured alone, its own input source and its own lumped load. It
runs as ngspice decks of at most CHUNK instances (a transient's cost grows faster than its
instance count); each deck's `.control` block runs one transient and prints `meas` results,
which `run_deck` parses. The constraint searches (setup, hold, ...) live in
`witrack.characterise.liberty.seqbench`; this module holds the shared pieces and the combinational,
tri-state, input-capacitance and leakage benches.

Conventions (written into the Liberty header by `witrack.characterise.liberty`):
- input ramps are linear, 0-100 % in slew / 0.6, so the 20-80 % time equals the table slew;
- delays 50 % in to 50 % out; transitions 20-80 % of VDD;
- internal energy of an output edge = energy drawn from VPWR in the edge's window minus
  C_load * VDD^2 / 2 on every output edge, rising or falling (the kit's convention: the STA
  tool adds C * VDD^2 / 2 per output transition back, so a rise and a fall together count the
  load's C * VDD^2 once); a rising output's entry is therefore about +C VDD^2 / 2, a falling
  one's about -C VDD^2 / 2;
- every energy window ends only after the edge has settled (`settle_meas`, `settled`): an
  output not within S.settle x VDD of its rail at the window's end, or a VPWR energy over the
  window's last quarter above S.settle x the point's (the sum over its edges; an internal node
  or the output still charging), raises MissingMeasurement; an arc's edge is then rerun with its
  window doubled (`comb_sweep`, `windows`), the other benches' whole cell with longer windows;
- an arc's two edges at a table point are instances of their own, each starting in the DC
  state of its input vector (`_comb_run`): the table point's input held before its edge;
- input-pin energy (`inpower_deck`): per input pin and per state of the other inputs in which
  the pin's edges switch no output, the energy drawn from VPWR over each edge;
- input capacitance = charge drawn from the input source over the edge / VDD (Miller included).
"""
from __future__ import annotations

import hashlib
import itertools
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from witrack import WitrackError
from witrack.characterise.engine import ngspice
from witrack.characterise.engine.corners import Corner
from witrack.characterise.engine.expr import evaluate, when
from witrack.characterise.engine.floors import energy_floor, leak_floor
from witrack.characterise.engine.models import spice_setup
from witrack.characterise.engine.ports import pex_netlist, pex_ports
from witrack.characterise.engine.settings import LIBERTY as S
from witrack.characterise.liberty import windows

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
TSTEP, TMAX = "2p", "5p"  # print step, largest internal step (accuracy check in the report)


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
cheaper. The arc sweep sizes its runs itself (one per load and slew, `windows.runs`)."""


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
    control: Callable[[list[str]], list[str]] | None = None
    """Control lines for the given part keys instead of one transient + meas (seqbench)."""

    @property
    def where(self) -> str:
        """Cell, corner and bench, for messages: a figure that fails a check must say whose
        it is."""
        return f"{LIB}__{self.cell} {self.corner.name} {self.title}"

    def part(self, key: str, body: list[str], meas: list[str] = ()) -> None:
        self.parts.append(Part(key, list(body), list(meas)))

    def text(self, parts: list[Part]) -> str:
        c = self.corner
        net = pex_netlist(LIB, self.cell)
        # the netlist's hash in the text: run_deck reuses a log only for the same deck on
        # the same extraction
        head = [f"* {self.title}: {LIB}__{self.cell}, {c.name}",
                spice_setup(c.section), f".temp {c.temp}", self.options,
                f"* {net.name} sha256 {hashlib.sha256(net.read_bytes()).hexdigest()}",
                f".include {net}", f"Vhi vhi 0 {c.vdd}"]
        if self.control:
            ctl = self.control([p.key for p in parts])
        else:
            ctl = ["set noaskquit", f"tran {TSTEP} {fmt(self.tstop)} 0 {self.tmax or TMAX}",
                   *(m for p in parts for m in p.meas)]
        body = self.body + [l for p in parts for l in p.body]
        return "\n".join(head + body + [".control", *ctl, "quit", ".endc", ".end", ""])

    def chunks(self) -> list[list[Part]]:
        return [self.parts[i:i + self.chunk] for i in range(0, len(self.parts), self.chunk)]


def merge(decks: list[Deck], title: str = "all") -> Deck:
    """One bench holding the parts of several (run together, as long as the longest)."""
    if len({(d.cell, d.corner, d.options) for d in decks}) != 1:
        raise ValueError("merge: decks of different cells, corners or simulator options")
    out = Deck(decks[0].cell, decks[0].corner, title, tmax=decks[0].tmax,
               chunk=min(d.chunk for d in decks), options=decks[0].options)
    for d in decks:
        if d.control:
            raise ValueError("merge: a deck with its own control block cannot be merged")
        out.body += [l for l in d.body if l not in out.body]
        out.parts += d.parts
        out.tstop = max(out.tstop, d.tstop)
    return out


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


def settle_meas(k: str, nth: int, out: str | None, t_from: float, t_to: float,
                supply: str | None = None) -> list[str]:
    """The output's voltage (if any) at the end of window nth [t_from, t_to] of point k, and
    the energy drawn from VPWR (`supply`, default vdd<k>) over the window's last quarter
    (`settled` checks them)."""
    t_end = t_to - 1e-12          # inside the window: the next edge starts at t_to
    t_q = t_from + windows.QUARTER * (t_to - t_from)
    return ([f"meas tran so{nth}_{k} find v({out}) at={fmt(t_end)}"] if out else []) + \
        [f"meas tran sq{nth}_{k} integ i({supply or f'vdd{k}'}) from={fmt(t_q)} to={fmt(t_to)}"]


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
def edge_meas(k: str, vin: str, vout: str, rise_in: bool, rise_out: bool, nth: int,
              vdd: float, t_from: float, t_to: float, supply: str) -> list[str]:
    """Delay, transition and VPWR energy of input edge nth of point k, an edge that starts at
    t_from and whose window ends at t_to; `supply` is the instance's VPWR source."""
    ei, eo = ("rise" if rise_in else "fall"), ("rise" if rise_out else "fall")
    lo, hi = S.slew_lo_pct / 100 * vdd, S.slew_hi_pct / 100 * vdd
    a, b = (lo, hi) if rise_out else (hi, lo)
    mid = fmt(S.delay_pct / 100 * vdd)
    return [f"meas tran d{nth}_{k} trig v({vin}) val={mid} {ei}=1 td={fmt(t_from)} "
            f"targ v({vout}) val={mid} {eo}=1 td={fmt(t_from)}",
            f"meas tran t{nth}_{k} trig v({vout}) val={fmt(a)} {eo}=1 td={fmt(t_from)} "
            f"targ v({vout}) val={fmt(b)} {eo}=1 td={fmt(t_from)}",
            f"meas tran e{nth}_{k} integ i({supply}) from={fmt(t_from)} to={fmt(t_to)}"]


def settle_time_meas(k: str, nth: int, vout: str, rise_out: bool, vdd: float, t_from: float) -> str:
    """When the output of edge nth of point k comes within S.settle x VDD of its rail
    (windows.predict seeds the next load's windows from it)."""
    eo = "rise" if rise_out else "fall"
    return (f"meas tran ts{nth}_{k} when v({vout})={fmt(windows.settle_level(vdd, rise_out))} "
            f"{eo}=1 td={fmt(t_from)}")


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


@dataclass
class Sweep:
    """What a comb sweep measured: every value, and per point key its windows {nth: s}."""
    m: dict[str, float]
    windows: dict[str, dict[int, float]]
    where: str


def comb_sweep(cell: str, corner: Corner, arc_list: list[Arc], loads: dict[str, tuple[float, ...]],
               work: Path) -> tuple[Sweep, dict]:
    """Every point of every arc condition's tables.

    Each edge of a point is an instance of its own that starts in the DC state before the edge
    (the input held at its level, as a table point assumes; `_comb_run`), with a window of its
    own (`windows`). One ngspice run per load and slew (windows.runs), every condition and both
    edges in it; the loads run from the largest down and each run's windows are predicted from
    the settling times the larger loads measured (windows.predict); an edge that did not settle
    (`settled`, or a delay or transition not measured) doubles its window and runs again, at
    most windows.RETRIES times. Returns the sweep and {(ai, ci, si, li): point key}."""
    conds = [(ai, ci, arc, cond) for ai, arc in enumerate(arc_list) for ci, cond in enumerate(arc.conds)]
    keys = {(ai, ci, si, li): f"a{ai}c{ci}s{si}l{li}" for ai, ci, _, _ in conds
            for si in range(len(S.slews)) for li in range(len(S.loads_1x))}
    done: dict[tuple[int, int, int, int], list[float]] = {}   # (ai, ci, si, nth) -> ts, as run
    sweep = Sweep({}, {}, f"{LIB}__{cell} {corner.name} comb")
    order = list(reversed(range(len(S.loads_1x))))
    for n, li in enumerate(order):
        win = {}
        for si, s in enumerate(S.slews):
            r = S.ramp(s)
            for nth in (1, 2):
                win[si, nth] = windows.first(corner) if n == 0 else max(
                    windows.window(windows.predict([loads[arc.out][j] for j in order[:n]],
                                                   done[ai, ci, si, nth], loads[arc.out][li]), r)
                    for ai, ci, arc, _ in conds)
        m = _settled_load(cell, corner, conds, loads, li, win, keys, work)
        sweep.m.update(m)
        for ai, ci, arc, cond in conds:
            for si in range(len(S.slews)):
                k = keys[ai, ci, si, li]
                sweep.windows[k] = {nth: win[si, nth] for nth in (1, 2)}
                for nth in (1, 2):
                    ts = m.get(f"ts{nth}_{k}")
                    done.setdefault((ai, ci, si, nth), []).append(
                        windows.settled_time(None if ts is None else ts - T0, win[si, nth]))
    return sweep, keys


def _settled_load(cell: str, corner: Corner, conds: list, loads: dict[str, tuple[float, ...]],
                  li: int, win: dict[tuple[int, int], float], keys: dict, work: Path
                  ) -> dict[str, float]:
    """Every edge at load index li, in the runs windows.runs groups them into, until each has
    settled (`settled` on the point's two edges, as one instance with both would be checked,
    and its delay and transition measured). The edges that did not settle run again with their
    windows doubled, at most windows.RETRIES times; `win` is updated in place."""
    vdd, m, todo = corner.vdd, {}, dict(win)
    for attempt in range(windows.RETRIES + 1):
        for run in windows.runs(todo):
            d = _comb_run(cell, corner, conds, loads, li, run, win, keys)
            m.update(run_deck(d, work))
        failed = set()
        for ai, ci, arc, cond in conds:
            for si, nth in todo:
                k = keys[ai, ci, si, li]
                try:
                    settled(m, d, k, nth, vdd if cond.positive == (nth == 1) else 0.0,
                            [f"e1_{k}", f"e2_{k}"], win[si, nth])
                    need(m, f"d{nth}_{k}", d.where), need(m, f"t{nth}_{k}", d.where)
                except MissingMeasurement:
                    failed.add((si, nth))
        if not failed:
            return m
        print(f"[liberty] {d.where}: edges (slew, edge) {sorted(failed)} not settled, windows "
              f"doubled", flush=True)
        for x in failed:
            win[x] *= 2
        todo = {x: win[x] for x in failed}
    raise MissingMeasurement(f"{d.where}: edges (slew, edge) {sorted(failed)} do not settle in "
                             f"windows doubled {windows.RETRIES} times")


def _comb_run(cell: str, corner: Corner, conds: list, loads: dict[str, tuple[float, ...]], li: int,
              edges_: list[tuple[int, int]], win: dict[tuple[int, int], float], keys: dict) -> Deck:
    """The deck of one load index: per (arc, condition) and (slew, edge) of `edges_` an
    instance that starts in the DC state before the edge (the input held at its level since
    forever, as a table point assumes: a series stack's inner node, which only leakage moves
    once it is cut off, sits where the held state leaves it, not where the opposite edge left
    it moments before), the edge at T0 and its window win[slew, edge]."""
    vdd = corner.vdd
    d = Deck(cell, corner, f"comb l{li}w{edges_[0][0]}{edges_[0][1]}", chunk=len(conds) * len(edges_))
    d.tstop = T0 + max(win[e] for e in edges_)
    for ai, ci, arc, cond in conds:
        side = {p: ("vhi" if v else "0") for p, v in cond.side}
        cl = loads[arc.out][li]
        for si, nth in edges_:
            k = keys[ai, ci, si, li]
            rise_in = nth == 1
            x = f"{k}e{nth}"
            up = cond.positive == rise_in
            v0 = 0.0 if rise_in else vdd
            d.part(x, [f"Vdd{x} vdd{x} 0 {vdd}",
                       f"Vin{x} in{x} 0 {pwl(edges(v0, [(T0, S.ramp(S.slews[si]))], vdd))}",
                       instance(cell, x, {arc.pin: f"in{x}", arc.out: f"out{x}", **side}),
                       f"C{x} out{x} 0 {fmt(cl * 1e-12)}"],
                   edge_meas(k, f"in{x}", f"out{x}", rise_in, up, nth, vdd, T0, T0 + win[si, nth],
                             f"vdd{x}")
                   + settle_meas(k, nth, f"out{x}", T0, T0 + win[si, nth], f"vdd{x}")
                   + [settle_time_meas(k, nth, f"out{x}", up, vdd, T0)])
    return d


SCREEN = (3, 3)   # (slew, load) index where sensitising vectors are compared


def screen_deck(cell: str, corner: Corner, arc_list: list[Arc], loads: dict[str, tuple[float, ...]]
                ) -> Deck:
    """Every arc x sensitising condition at one mid table point (SCREEN), to find the slowest
    condition of each sense before the full tables are simulated."""
    w, vdd = corner.window, corner.vdd
    d = Deck(cell, corner, "screen")
    si, li = SCREEN
    r = S.ramp(S.slews[si])
    for ai, arc in enumerate(arc_list):
        for ci, cond in enumerate(arc.conds):
            k = f"x{ai}c{ci}"
            side = {p: ("vhi" if v else "0") for p, v in cond.side}
            d.part(k, [f"Vdd{k} vdd{k} 0 {vdd}",
                       f"Vin{k} in{k} 0 {pwl(edges(0, [(T0, r), (T0 + w, r)], vdd))}",
                       instance(cell, k, {arc.pin: f"in{k}", arc.out: f"out{k}", **side}),
                       f"C{k} out{k} 0 {fmt(loads[arc.out][li] * 1e-12)}"],
                   edge_meas(k, f"in{k}", f"out{k}", True, cond.positive, 1, vdd, T0, T0 + w,
                             f"vdd{k}")[:1]
                   + edge_meas(k, f"in{k}", f"out{k}", False, not cond.positive, 2, vdd,
                               T0 + w, T0 + 2 * w, f"vdd{k}")[:1])
    d.tstop = T0 + 2 * w
    return d


def slowest(m: dict[str, float], deck: Deck, arc_list: list[Arc]) -> list[Arc]:
    """The arcs with, per sense, only the condition whose rise + fall delay is largest at the
    screening point (`deck`: the screen bench that measured them)."""
    out = []
    for ai, arc in enumerate(arc_list):
        keep = []
        for pos in (True, False):
            cs = [(ci, c) for ci, c in enumerate(arc.conds) if c.positive == pos]
            if cs:
                keep.append(max(cs, key=lambda x: need(m, f"d1_x{ai}c{x[0]}", deck.where)
                                + need(m, f"d2_x{ai}c{x[0]}", deck.where))[1])
        out.append(Arc(arc.pin, arc.out, keep, arc.kind))
    return out


def comb_tables(sweep: Sweep, arc: Arc, ai: int, keys: dict, loads: tuple[float, ...],
                vdd: float) -> dict[str, Table]:
    """{'rise': Table, 'fall': Table} of the output edge: delay and transition the worst
    (largest) value over the arc's sensitising conditions at every point; internal energy
    (`internal_energy`) their mean, the expected energy of an edge with the conditions equally
    likely (a pointwise worst of two energy curves has a corner where they cross: FA_1's SUM
    with and without COUT switching crossed at 26 fF). A condition under which several outputs
    switch gives each its share of the internal energy (Cond.outputs). Every window has
    settled (comb_sweep checked it)."""
    m, where = sweep.m, sweep.where
    out = {}
    for edge in ("rise", "fall"):
        tab = Table([], [], [])
        for si in range(len(S.slews)):
            rd, rt, re_ = [], [], []
            for li, cl in enumerate(loads):
                vals = []
                for ci, cond in enumerate(arc.conds):
                    k = keys[ai, ci, si, li]
                    nth = 1 if (cond.positive == (edge == "rise")) else 2
                    e = internal_energy(-vdd * need(m, f"e{nth}_{k}", where), cl, vdd)
                    e /= cond.outputs
                    vals.append((need(m, f"d{nth}_{k}", where), need(m, f"t{nth}_{k}", where), e))
                rd.append(max(v[0] for v in vals))
                rt.append(max(v[1] for v in vals))
                re_.append(sum(v[2] for v in vals) / len(vals))
            tab.delay.append(rd)
            tab.trans.append(rt)
            tab.energy.append(re_)
        out[edge] = tab
    return out


# ---- EINV tri-state enable / disable ----------------------------------------------------------
R_PULL = 10e3      # disable bench: pull resistor from Z to VDD/2 (sets the on current)
I_FRAC = 0.1       # disable delay: TE 50 % until |I(Z)| falls to this fraction of its on value


def tristate_deck(cell: str, corner: Corner, data: str, en: str, out: str,
                  loads: tuple[float, ...]) -> Deck:
    """Enable instances (e*): DATA and EN toggle so that enabling drives OUT up, then down,
    from a held opposite value: EN 1->0 at T0, DATA 1->0, EN 0->1 (Z rises), EN 1->0,
    DATA 0->1, EN 0->1 (Z falls).
    Disable instances (z*, one per EN slew): OUT loaded only by R_PULL to VDD/2 through a 0 V
    sense source (no load C: the driver turning off is a gate event, and with a load C the
    figure fell with load as the held Z voltage starved the driver's current; the Liberty
    repeats it along the load index);
    DATA=0, EN 1->0 at T0 (1->Z), EN 0->1, DATA 0->1, EN 1->0 (0->Z). Delay = EN 50 % until
    the current out of Z has fallen to I_FRAC of its value at EN 50 %. (Referred to the
    steady on current instead, the delay went negative at ss with slow EN: the weak series
    driver is below 10 % of the pull's current before EN reaches 50 %.) Referred to the current
    at EN 50 %, the figure is positive by construction and grows with the EN slew."""
    d = Deck(cell, corner, "tristate")
    w, vdd = corner.window, corner.vdd
    fast = S.ramp(S.slews[0])
    d.body.append(f"Vmid vmid 0 {vdd / 2}")
    for si, s in enumerate(S.slews):
        r = S.ramp(s)
        t = [T0 + i * w for i in range(6)]
        for li, cl in enumerate(loads):
            k = f"e{si}l{li}"
            d.part(k, [f"Vdd{k} vdd{k} 0 {vdd}",
                       f"Ven{k} en{k} 0 {pwl(edges(vdd, [(t[0], r), (t[2], r), (t[3], r), (t[5], r)], vdd))}",
                       f"Vd{k} d{k} 0 {pwl(edges(vdd, [(t[1], fast), (t[4], fast)], vdd))}",
                       instance(cell, k, {data: f"d{k}", en: f"en{k}", out: f"out{k}"}),
                       f"C{k} out{k} 0 {fmt(cl * 1e-12)}"],
                   edge_meas(k, f"en{k}", f"out{k}", True, True, 1, vdd, t[2], t[3], f"vdd{k}")
                   + edge_meas(k, f"en{k}", f"out{k}", True, False, 3, vdd, t[5], t[5] + w, f"vdd{k}")
                   + settle_meas(k, 1, f"out{k}", t[2], t[3])
                   + settle_meas(k, 3, f"out{k}", t[5], t[5] + w))
        k = f"z{si}"
        ctl = []
        for nth, tdis in enumerate((t[0], t[3])):
            ctl += [f"meas tran ion{nth}_{k} find i(vz{k}) when v(en{k})={fmt(vdd / 2)} "
                    f"fall={nth + 1}",
                    f"let thr{nth}_{k} = {I_FRAC} * ion{nth}_{k}",
                    f"meas tran z{nth}_{k} trig v(en{k}) val={fmt(vdd / 2)} fall={nth + 1} "
                    f"targ i(vz{k}) val=$&thr{nth}_{k} {'fall' if nth == 0 else 'rise'}=1 "
                    f"td={fmt(tdis)}"]
        d.part(k, [f"Vdd{k} vdd{k} 0 {vdd}",
                   f"Ven{k} en{k} 0 {pwl(edges(vdd, [(t[0], r), (t[1], r), (t[3], r)], vdd))}",
                   f"Vd{k} d{k} 0 {pwl(edges(0, [(t[2], fast)], vdd))}",
                   instance(cell, k, {data: f"d{k}", en: f"en{k}", out: f"zc{k}"}),
                   f"Vz{k} zc{k} out{k} 0",
                   f"R{k} out{k} vmid {fmt(R_PULL)}"], ctl)
    d.tstop = T0 + 6 * w
    return d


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


def inpower_deck(cell: str, corner: Corner, states: dict[str, list[dict[str, int]]],
                 outputs: list[str], loads: dict[str, tuple[float, ...]]) -> Deck:
    """One instance per (pin, quiet state, input slew): the pin rises at T0 and falls one window
    later, the other inputs at the state, every output on its smallest load; energy drawn from
    VPWR over each edge's window, which must settle like the arcs' (settle_meas; the scale of
    the check includes the charge the pin's own source moves, pin_charge_meas)."""
    d = Deck(cell, corner, "input power")
    w, vdd = corner.window, corner.vdd
    for pi, (p, sts) in enumerate(states.items()):
        for st_i, st in enumerate(sts):
            for si, s in enumerate(S.slews):
                k = f"q{pi}t{st_i}s{si}"
                r = S.ramp(s)
                side = {q: ("vhi" if v else "0") for q, v in st.items()}
                d.part(k, [f"Vdd{k} vdd{k} 0 {vdd}",
                           f"Vin{k} in{k} 0 {pwl(edges(0, [(T0, r), (T0 + w, r)], vdd))}",
                           instance(cell, k, {p: f"in{k}", **side, **{o: f"o{k}_{o}" for o in outputs}}),
                           *(f"C{k}_{o} o{k}_{o} 0 {fmt(loads[o][0] * 1e-12)}" for o in outputs)],
                       [f"meas tran e1_{k} integ i(vdd{k}) from={fmt(T0)} to={fmt(T0 + w)}",
                        f"meas tran e2_{k} integ i(vdd{k}) from={fmt(T0 + w)} to={fmt(T0 + 2 * w)}"]
                       + pin_charge_meas(k, f"vin{k}", T0, w)
                       + settle_meas(k, 1, None, T0, T0 + w)
                       + settle_meas(k, 2, None, T0 + w, T0 + 2 * w))
    d.tstop = T0 + 2 * w
    return d


def pin_charge_meas(k: str, source: str, t0: float, w: float) -> list[str]:
    """Charge drawn from the toggled pin's source over each of its two windows: with the
    VPWR energies it sets the scale of the settling check of an input-pin bench (`settled`),
    whose VPWR energy alone can be next to nothing (a trim pin's edge moves a few aC through
    VPWR while its driver charges fF)."""
    return [f"meas tran qi{nth}_{k} integ i({source}) from={fmt(t0 + (nth - 1) * w)} "
            f"to={fmt(t0 + nth * w)}" for nth in (1, 2)]


def inpower_tables(m: dict[str, float], deck: Deck, states: dict[str, list[dict[str, int]]],
                   rail: str | None = None) -> dict[str, list[dict]]:
    """{pin: [{"when": state, "rise": [J per slew], "fall": [...]}]}: the energy drawn from VPWR
    over the pin's rising and falling edge in each quiet state (nothing to subtract: no output
    switches). Every window must have settled (`settled`); `rail` names the state's pin whose
    level the output sits at when the bench reads one (a flop's Q)."""
    vdd = deck.corner.vdd
    out: dict[str, list[dict]] = {}
    for pi, (p, sts) in enumerate(states.items()):
        for st_i, st in enumerate(sts):
            row = {"when": st, "rise": [], "fall": []}
            for si in range(len(S.slews)):
                k = f"q{pi}t{st_i}s{si}"
                for nth in (1, 2):
                    settled(m, deck, k, nth, None if rail is None else st[rail] * vdd,
                            [f"e1_{k}", f"e2_{k}", f"qi1_{k}", f"qi2_{k}"], deck.corner.window)
                row["rise"].append(-vdd * need(m, f"e1_{k}", deck.where))
                row["fall"].append(-vdd * need(m, f"e2_{k}", deck.where))
            out.setdefault(p, []).append(row)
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
