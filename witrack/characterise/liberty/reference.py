"""The Liberty against a converged reference: a fixed set of entries re-simulated at a step fine
enough that halving it moves nothing that matters, so the characteriser's own steps (each point's
step from its predicted transition, windows ended in the run) are held to an accuracy, not assumed.

Each reference point is the characteriser's own point (the same circuit, stimulus and
measurements, built by the same bench code) run with a fixed step REF_TMAX over the window the
characterisation ended with (read from the job's result.json), without the in-run window,
predictions or checks (`engine.sweep.converged`). What it checks is therefore the numerical error
of the production steps and windows ending in the run, not the stimulus; the independent
verifier (witrack/libcheck/) checks the stimulus and definitions with code of its own.
REF_TMAX = 0.5 ps: ../shared/studies/ngspice-parse-once.md measured 0.5 against 0.25 ps on NAND2_1,
FA_1 and DFF_1 at ten points each: delay <= 0.037 %, transition <= 0.028 %, energy <= 5.4e-18 J.

The fixed set (`entries`), at every corner of use `liberty`: the smallest and largest input slew
and load of
- NAND2_1 A -> Y and FA_1 A -> SUM (a non-unate arc: two conditions per table): cell_rise,
  cell_fall, rise/fall_transition, rise/fall_power;
- EINV_1 TE -> Z three_state_enable: the same six entry types;
- EINV_1 A's input-pin rise_power and fall_power in its quiet state (TE low), smallest and
  largest slew;
- DFF_1 CLK -> Q (the flop's timing points, `seqbench`): the same six entry types, and its
  setup and hold constraints (D rising and falling) at the smallest and largest CLK and D
  slews, each searched over the characterised value +- searches.SEED (`search_reference`:
  over the full bracket the slowest ramps leave the pass test two-sided).
Tolerances (`TOL`): delay and transition 1 % of the reference; an arc's energy 2 % of the
energy the point's two output edges draw from VPWR in the reference (the study's measure, and
the scale of the settle test: a falling output draws next to nothing from VPWR, and the
internal energy the Liberty gives is the drawn energy less C x VDD^2 / 2, a constant with no
numerical error, which can bring an entry near zero); an input pin's energy 2 % of itself;
constraints 1 % of the reference plus the searches' resolution (searches.RESOLUTION: a
bisection stops there). Leakage is a held state's current, not a transient's: it has no step
to converge and is not in the set; capacitance is not in it either (today's capacitance bench
runs at a fixed 5 ps step over a whole corner window).
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from witrack import ROOT, WitrackError
from witrack import cells as cells_mod
from witrack import liberty as L
from witrack.committed import gen_path
from witrack.characterise.engine import ngspice, sweep
from witrack.characterise.engine.corners import corner as corner_of
from witrack.characterise.engine.expr import evaluate, when
from witrack.characterise.engine.settings import LIBERTY as S
from witrack.characterise.engine.flop import parse
from witrack.characterise.liberty import arcsweep, pinsweep, searches, seqbench, trisweep
from witrack.characterise.liberty import bench as B
from witrack.characterise.liberty.characterise import LIB, loads_for, pins

REF_TMAX = 0.5e-12
"""s: the reference's fixed step (the module docstring)."""
TOL = {"delay": 0.01, "transition": 0.01, "energy": 0.02, "constraint": 0.01}
"""The largest difference of a Liberty entry from its reference, as a fraction of the scale
(`Entry.scale`)."""
SLEWS = (0, len(S.slews) - 1)
LOADS = (0, len(S.loads_1x) - 1)
COMB = (("nand2_1", "A", "Y"), ("fa_1", "A", "SUM"))
TRI = ("einv_1", "TE", "Z")
INPOWER = ("einv_1", "A")
FLOP = "dff_1"
CONSTRAINTS = ((0, 0), (2, 2))
"""(CLK slew, D slew) indices of the 3 x 3 constraint tables held to the reference."""
CHAR = ROOT / "build" / LIB / "char"
WORK = ROOT / "build" / "reference"


class ReferenceError(WitrackError, RuntimeError):
    """A reference that could not be made: a missing result or Liberty entry, a failed run."""


@dataclass(frozen=True)
class Entry:
    """One Liberty entry beside its reference."""
    where: str
    """Cell, corner, arc, table and index, for messages."""
    kind: str
    """delay, transition, energy or constraint (`TOL`)."""
    lib: float
    ref: float
    scale: float
    """What the tolerance is a fraction of: the reference itself, or for an arc's energy the
    energy the point's two output edges drew from VPWR."""
    floor: float = 0.0
    """An absolute allowance added to the tolerance (a constraint search's resolution)."""

    @property
    def ok(self) -> bool:
        return within(self.kind, self.lib, self.ref, self.scale, self.floor)

    def __str__(self) -> str:
        return (f"{self.where}: Liberty {self.lib:.6g}, reference {self.ref:.6g} "
                f"({(self.lib - self.ref) / self.scale:+.3%} of {self.scale:.4g}; "
                f"limit {TOL[self.kind]:.0%}{f' + {self.floor:.3g}' if self.floor else ''})")


def within(kind: str, lib: float, ref: float, scale: float, floor: float = 0.0) -> bool:
    """Whether a Liberty entry is within its kind's tolerance of the reference."""
    return abs(lib - ref) <= TOL[kind] * abs(scale) + floor


# ---- what the characterisation left --------------------------------------------------------------
def result(corner: str, cell: str, char: Path = CHAR) -> dict:
    """The job's result (build/wt333/char/<corner>/<cell>/result.json)."""
    f = char / corner / cell / "result.json"
    if not f.exists():
        raise ReferenceError(f"{f} missing: the Liberty of {corner} was not characterised here "
                             f"(make liberty)")
    return json.loads(f.read_text())["result"]


def _strip(v: object) -> str:
    return str(v).strip('"')


def lib_table(lib: L.Group, cell: str, pin: str, group: str, kind: str, related: str,
              ttype: str | None = None, when_: str | None = None) -> list[list[float]]:
    """The values of table `kind` (cell_rise, rise_power, ...) of pin `pin` of cell `cell` in a
    `group` (timing or internal_power) related to `related` (of type `ttype`, or in state
    `when_`); a ReferenceError naming it if the Liberty has none or several."""
    c = lib.all("cell", f"{LIB}__{cell}")
    found = [t for g in c for p in g.all("pin", pin) for t in p.all(group)
             if _strip(t.attrs.get("related_pin", "")) == related
             and (ttype is None or _strip(t.attrs.get("timing_type")) == ttype)
             and (when_ is None or _strip(t.attrs.get("when", "")) == when_)]
    if len(found) != 1:
        raise ReferenceError(f"{LIB}__{cell} pin {pin}: {len(found)} {group} groups related to "
                             f"{related} ({ttype or when_ or ''}), not one")
    tabs = [g for g in found[0].groups if g.kind == kind]
    if len(tabs) != 1:
        raise ReferenceError(f"{LIB}__{cell} pin {pin} {group} {related}: no table {kind}")
    return L.table(tabs[0], lib).values


# ---- the references ---------------------------------------------------------------------------------
def _comb(corner: str, cell: str, pin: str, out: str, lib: L.Group, work: Path, char: Path) -> list[Entry]:
    c = corner_of(corner)
    res = result(corner, cell, char)
    logic = cells_mod.logic(cell)
    ins, outs, _ = pins(cell)
    loads = loads_for(cell, outs)[out]
    (arc_res,) = [a for a in res["arcs"] if (a["pin"], a["out"], a["type"]) == (pin, out, "combinational")]
    (full,) = [a for a in B.arcs(logic["function"], ins, logic["three_state"]) if (a.pin, a.out) == (pin, out)]
    conds = [next(x for x in full.conds if dict(x.side) == side) for side in arc_res["conds"]]
    arc = B.Arc(pin, out, conds)
    cond4, keys = arcsweep.keys_of([arc])
    _, pts = arcsweep.points(c, cond4, loads, keys)
    wins = {}
    for ci, cond in enumerate(conds):
        for nth in (1, 2):
            edge = "rise" if cond.positive == (nth == 1) else "fall"
            for si in SLEWS:
                for li in LOADS:
                    wins[f"{nth}_{keys[0, ci, si, li]}"] = arc_res["windows"][edge][ci][si][li]
    m = ngspice.simulate(arcsweep.deck_text(cell, c, out, arcsweep.inputs(cell, set(outs)), [],
                                            sweep.converged(pts, wins, REF_TMAX)),
                         work / corner / f"{cell}_{pin}_{out}")
    got = {}
    for edge in ("rise", "fall"):
        for si in SLEWS:
            for li in LOADS:
                vals = [arcsweep.edge_values(lambda x: _need(m, x), keys[0, ci, si, li], edge, cond,
                                             loads[li], c.vdd) for ci, cond in enumerate(conds)]
                d, t, e = arcsweep.combine(vals)
                # the energy each condition's edge drew: its internal energy and its share of C VDD^2 / 2
                drawn = [abs(v[2] + loads[li] * 1e-12 * c.vdd ** 2 / 2 / cond.outputs)
                         for v, cond in zip(vals, conds)]
                got[edge, si, li] = (d, t, sum(drawn) / len(drawn), e)
    out_entries = []
    for edge in ("rise", "fall"):
        tabs = {k: lib_table(lib, cell, out, "timing", t, pin, "combinational")
                for k, t in (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition"))}
        tabs["energy"] = lib_table(lib, cell, out, "internal_power", f"{edge}_power", pin)
        for si in SLEWS:
            for li in LOADS:
                d, t, _, e = got[edge, si, li]
                pair = got["rise", si, li][2] + got["fall", si, li][2]
                where = f"{LIB}__{cell} {corner} {pin}->{out} {edge} [{si},{li}]"
                out_entries += [
                    Entry(f"{where} delay", "delay", tabs["delay"][si][li] * 1e-9, d, d),
                    Entry(f"{where} transition", "transition", tabs["transition"][si][li] * 1e-9, t, t),
                    Entry(f"{where} energy", "energy", tabs["energy"][si][li] * 1e-12, e, pair)]
    return out_entries


def _tristate(corner: str, lib: L.Group, work: Path, char: Path) -> list[Entry]:
    cell, en, out = TRI
    c = corner_of(corner)
    res = result(corner, cell, char)
    logic = cells_mod.logic(cell)
    ins, outs, _ = pins(cell)
    loads = loads_for(cell, outs)[out]
    (data,) = [p for p in ins if p != en]
    (arc_res,) = [a for a in res["arcs"] if (a["pin"], a["out"], a["type"]) == (en, out, "three_state_enable")]
    declare, pts = trisweep.enable_points(c, loads, bool(evaluate(logic["function"][out], {data: 0, en: 1})))
    wins = {f"{nth}_e{si}l{li}": arc_res["windows"][edge][0][si][li]
            for edge, nth in (("rise", 1), ("fall", 3)) for si in SLEWS for li in LOADS}
    m = trisweep.run_enable(cell, c, data, en, out, [], sweep.converged(pts, wins, REF_TMAX),
                            work / corner / f"{cell}_enable")
    entries = []
    for edge, nth in (("rise", 1), ("fall", 3)):
        tabs = {k: lib_table(lib, cell, out, "timing", t, en, "three_state_enable")
                for k, t in (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition"))}
        tabs["energy"] = lib_table(lib, cell, out, "internal_power", f"{edge}_power", en)
        for si in SLEWS:
            for li in LOADS:
                k = f"e{si}l{li}"
                where = f"{LIB}__{cell} {corner} {en}->{out} three_state_enable {edge} [{si},{li}]"
                e_vpwr = -c.vdd * _need(m, f"e{nth}_{k}")
                pair = c.vdd * (abs(_need(m, f"e1_{k}")) + abs(_need(m, f"e3_{k}")))
                entries += [
                    Entry(f"{where} delay", "delay", tabs["delay"][si][li] * 1e-9, _need(m, f"d{nth}_{k}"),
                          _need(m, f"d{nth}_{k}")),
                    Entry(f"{where} transition", "transition", tabs["transition"][si][li] * 1e-9,
                          _need(m, f"t{nth}_{k}"), _need(m, f"t{nth}_{k}")),
                    Entry(f"{where} energy", "energy", tabs["energy"][si][li] * 1e-12,
                          B.internal_energy(e_vpwr, loads[li], c.vdd), pair)]
    return entries


def _inpower(corner: str, lib: L.Group, work: Path, char: Path) -> list[Entry]:
    cell, pin = INPOWER
    c = corner_of(corner)
    res = result(corner, cell, char)
    logic = cells_mod.logic(cell)
    ins, outs, _ = pins(cell)
    states = B.quiet_states(logic["function"], ins, logic["three_state"])
    rows = res["inpower"][pin]
    pi = list(states).index(pin)
    pts = pinsweep.points(c, states)
    wins = {pinsweep.key(nth, pi, ti, si): row["windows"][edge][si]
            for ti, row in enumerate(rows) for edge, nth in (("rise", 1), ("fall", 2)) for si in SLEWS}
    m = pinsweep.run(cell, c, outs, loads_for(cell, outs), sweep.converged(pts, wins, REF_TMAX),
                     work / corner / f"{cell}_{pin}_power")
    entries = []
    for ti, row in enumerate(rows):
        for edge, nth in (("rise", 1), ("fall", 2)):
            tab = lib_table(lib, cell, pin, "internal_power", f"{edge}_power", "", when_=when(row["when"]))
            for si in SLEWS:
                k = pinsweep.key(nth, pi, ti, si)
                ref = -c.vdd * pinsweep.net_charge(m, k, pinsweep.T0, f"{cell} {corner} reference")[0]
                entries.append(Entry(f"{LIB}__{cell} {corner} {pin} when {when(row['when'])} "
                                     f"{edge}_power [{si}]", "energy", tab[0][si] * 1e-12, ref, ref))
    return entries


def _flop(corner: str, lib: L.Group, work: Path, char: Path) -> list[Entry]:
    cell = FLOP
    c = corner_of(corner)
    res = result(corner, cell, char)
    logic = cells_mod.logic(cell)
    ins, outs, _ = pins(cell)
    fl = parse(logic["flop"], ins)
    loads = loads_for(cell, outs)
    q = searches.q_pin(outs)
    (arc,) = [a for a in res["arcs"] if (a["pin"], a["out"], a["type"]) == (fl.clk, q, "rising_edge")]
    got = {}
    for edge, kind in (("rise", "r"), ("fall", "f")):
        for si in SLEWS:
            for li in LOADS:
                r = seqbench.timing_reference(cell, c, ins, outs, fl, loads, kind, si, li,
                                              arc["windows"][edge][0][si][li], REF_TMAX, work / corner)
                got[edge, si, li] = r | {"vpwr": r["energy"] + loads[q][li] * 1e-12 * c.vdd ** 2 / 2}
    entries = []
    for edge in ("rise", "fall"):
        tabs = {"delay": lib_table(lib, cell, q, "timing", f"cell_{edge}", fl.clk, "rising_edge"),
                "transition": lib_table(lib, cell, q, "timing", f"{edge}_transition", fl.clk, "rising_edge"),
                "energy": lib_table(lib, cell, q, "internal_power", f"{edge}_power", fl.clk)}
        for si in SLEWS:
            for li in LOADS:
                r = got[edge, si, li]
                pair = abs(got["rise", si, li]["vpwr"]) + abs(got["fall", si, li]["vpwr"])
                where = f"{LIB}__{cell} {corner} {fl.clk}->{q} {edge} [{si},{li}]"
                entries += [Entry(f"{where} delay", "delay", tabs["delay"][si][li] * 1e-9, r["delay"], r["delay"]),
                            Entry(f"{where} transition", "transition", tabs["transition"][si][li] * 1e-9,
                                  r["trans"], r["trans"]),
                            Entry(f"{where} energy", "energy", tabs["energy"][si][li] * 1e-12, r["energy"], pair)]
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            tab = lib_table(lib, cell, fl.data, "timing", f"{edge}_constraint", fl.clk, f"{kind}_rising")
            for i, j in CONSTRAINTS:
                lib_s = tab[i][j] * 1e-9
                ref = searches.search_reference(cell, c, ins, outs, fl, loads, f"{kind}_{edge}", fl.data,
                                                i, j, REF_TMAX, work / corner,
                                                (lib_s - searches.SEED, lib_s + searches.SEED))
                entries.append(Entry(f"{LIB}__{cell} {corner} {fl.data} {kind}_rising {edge}_constraint "
                                     f"[{i},{j}]", "constraint", tab[i][j] * 1e-9, ref, ref,
                                     searches.RESOLUTION))
    return entries


def failures(entries: list[Entry]) -> list[str]:
    """One line per entry out of its tolerance."""
    return [str(e) for e in entries if not e.ok]


def _need(m: dict[str, float], key: str) -> float:
    if key.lower() not in m:
        raise ReferenceError(f"reference measurement {key} missing (see the reference deck's log)")
    return m[key.lower()]


def entries(corner: str, work: Path = WORK, char: Path = CHAR, lib_path: Path | None = None) -> list[Entry]:
    """Every entry of the fixed set at `corner` beside its reference (the module docstring)."""
    lib_path = lib_path or gen_path(f"lib/{LIB}__{corner}.lib")
    if not lib_path.exists():
        raise ReferenceError(f"{lib_path} missing (make liberty)")
    lib = L.read(lib_path)
    out = []
    for cell, pin, o in COMB:
        out += _comb(corner, cell, pin, o, lib, work, char)
    out += _tristate(corner, lib, work, char)
    out += _inpower(corner, lib, work, char)
    out += _flop(corner, lib, work, char)
    return out


def main(argv: list[str] | None = None) -> int:
    """Write every entry of the fixed set at one corner beside its reference as JSON (what
    tests/test_reference.py judges); `--work` holds the reference decks."""
    import argparse
    ap = argparse.ArgumentParser(prog="witrack.characterise.liberty.reference",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True, type=Path)
    a = ap.parse_args(argv)
    got = entries(a.corner)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    tmp = a.out.with_name(a.out.name + ".part")
    tmp.write_text(json.dumps([vars(e) for e in got], indent=0))
    tmp.replace(a.out)
    print(f"[reference] {a.corner}: {len(got)} entries, {len(failures(got))} out of tolerance -> {a.out}")
    return 0


if __name__ == "__main__":
    from witrack import cli
    cli.run(main)
