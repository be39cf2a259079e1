"""Energy per transition and leakage of one extracted cell at one corner (ngspice).

`python -m witrack.characterise.proofs.energy run --lib wt333 --cell inv_1 --corner tt_025C_1v80 --out X.json`

The bench drives the Magic-extracted netlist with parasitic C (build/<lib>/pex/) the way a
Liberty characteriser does: an ideal ramp on one input (20-80 % time SLEW), the other inputs
held at a value that makes the output follow that input, every output loaded with LOAD, VPWR
and VPB on one supply source whose current is integrated.  Which input and which side values
are derived from the cell's logic (witrack.cells.logic), so the arc of a new cell needs no
table here:

- combinational cells: the first input (CDL port order) of the first output, side inputs at
  the first assignment (binary order) that sensitises it; tri-state outputs enabled. Other
  outputs that switch on the same input edge (HA_1's and FA_1's SUM with COUT) are recorded
  with the arc: their edges fall in the same windows, so the supply energy is the whole
  event's, and the internal energy takes every switching output's load off.
- flops (FLOP): CLK -> Q, the data input set up before each clock edge, other synchronous inputs
  (an enable) at capturing values; a clear pulsed at the start, or without one a first clock
  pulse that stores 0 (witrack.characterise.engine.flop gives the roles).

One ngspice process per cell x library x corner (the corners of use `energy` in the corner table,
witrack.characterise.engine.corners): leakage operating points (combinational:
every input vector by `alter`, then `op`) and one transient with a rising and a falling
output edge, each in its own energy window.  Flops have no unambiguous DC state, so their
leakage is the mean supply power at the end of six (data, CLK, Q) states, each held LEAK_HOLD
in a transient of its own.
"""
from __future__ import annotations

import argparse
import itertools
import json
import re
import time
from dataclasses import dataclass, asdict, field
from pathlib import Path

from witrack import cli
from witrack.cells import logic
from witrack.characterise.engine import corners, ngspice
from witrack.characterise.engine.corners import Corner
from witrack.characterise.engine.expr import evaluate
from witrack.characterise.engine.flop import parse
from witrack.characterise.engine.models import spice_setup
from witrack.characterise.engine.ports import GROUNDS, POWER, SUPPLIES, cdl_ports, pex_netlist, subckt_ports

SLEW = 100e-12            # input transition, 20-80 % (the kit Liberty slew thresholds)
RAMP = SLEW / 0.6         # 0-100 % time of the linear ramp that has that 20-80 % time
LOAD = 5e-15              # lumped capacitor on every output
# gear integration: trapezoidal ringing made the flops' quiet-window supply current swing by
# +-1 uA; gmin 1e-15 S: at ngspice's default 1e-12 S the junction gmin conductances carry more
# current than the devices leak (measured on inv_1, output high, tt 25 C: 3.3 pW at 1e-12,
# 0.059 pW at 1e-15, 0.055 pW at 1e-18)
OPTIONS = ".option nomod klu method=gear gmin=1e-15"

# combinational timing (s): ramp on the input at T1 and T2, windows [T - LEAD, T + WIN)
T1, WIN, LEAD = 0.5e-9, 4e-9, 50e-12
T2 = T1 + WIN
# flop timing (s): a clear released at T_RB (without one, a CLK pulse from T_RB to HOLD / 2
# stores 0), then one stimulus edge every HOLD; the energy windows are [edge - LEAD, edge + WIN)
# as for combinational cells.
T_RB, HOLD = 0.2e-9, 50e-9
D_R, CLK_R1, CLK_F1, D_F, CLK_R2, CLK_F2, T_FSTOP = (k * HOLD for k in range(1, 8))
# flop leakage: a transient of its own plays the same sequence with every state held LEAK_HOLD
# (steps up to a thousandth of it, so it costs about a second) and averages the supply power
# over the last tenth of each hold. Internal nodes settle through subthreshold current for
# microseconds (dffr_1: 35 nA 1 ns after D rises, 1.3 nA after 20 ns, pA after 100 us): over
# 45-49.5 ns after each edge, as this bench measured before, wt333 DFFR_1 read 335 pW.
LEAK_HOLD = 100e-6


@dataclass
class Arc:
    """The measured arc: input `pin` switches, `side` inputs held, `out` follows."""
    pin: str
    out: str
    side: dict[str, int]
    inverting: bool
    flop: bool = False
    others: dict[str, bool] = field(default_factory=dict)
    """Other outputs that switch with `out` on the input edge: True if in the same direction."""


@dataclass
class Result:
    lib: str
    cell: str
    corner: str
    vdd: float
    temp: float
    slew: float
    load: float
    arc: dict
    e_rise: float            # J from the supply over the output-rising window
    e_fall: float            # J over the output-falling window
    leak_states: dict[str, float] = field(default_factory=dict)   # W per input state

    @property
    def e_mean(self) -> float:
        return (self.e_rise + self.e_fall) / 2

    def internal(self) -> tuple[float, float, float]:
        """(rise, fall, mean) internal energy, the kit Liberty convention: each edge minus
        half the load's C V^2 (the rising edge draws C V^2 from the supply, half of it is the
        load's stored energy; the kit's fall tables go to -C V^2 / 2 at large loads), for
        every output that switches in the window (the arc's and its `others`)."""
        h = 0.5 * self.load * self.vdd ** 2 * (1 + len(self.arc.get("others", {})))
        r, f = self.e_rise - h, self.e_fall - h
        return r, f, (r + f) / 2

    @property
    def leakage(self) -> float:
        return sum(self.leak_states.values()) / len(self.leak_states)

    def to_json(self) -> dict:
        return asdict(self)


def signal_pins(cell: str, ports: list[str]) -> tuple[list[str], list[str]]:
    """(inputs, outputs) of a cell: outputs are the FUNCTION keys, inputs the other signals,
    in the hand CDL's port order (the extracted netlist's order is Magic's, not the designer's:
    the arc must not depend on it)."""
    outs = list(logic(cell)["function"])
    cdl = cdl_ports(cell)
    ins = [p for p in cdl if p not in outs and p not in POWER]
    if sorted(ins + outs) != sorted(p for p in ports if p not in POWER):
        raise ValueError(f"{cell}: extracted ports {ports} do not match the CDL pins {cdl}")
    return ins, outs


def is_logic(cell: str) -> bool:
    """A cell with an output that depends on an input (not TAP, FILL, TIEHI, TIELO)."""
    lg = logic(cell)
    return bool(lg["flop"]) or any(re.search(r"[A-Za-z_]", e) for e in lg["function"].values())


def find_arc(cell: str, ins: list[str]) -> Arc:
    lg = logic(cell)
    if lg["flop"]:
        fl = parse(lg["flop"], ins)
        out = next(o for o, e in lg["function"].items() if e == "IQ")
        return Arc(fl.clk, out, {**fl.idle(), **dict(fl.side)}, False, True)
    out, expr = next(iter(lg["function"].items()))
    for pin in ins:
        others = [p for p in ins if p != pin]
        for vals in itertools.product((0, 1), repeat=len(others)):
            v = dict(zip(others, vals))
            if out in lg["three_state"] and evaluate(lg["three_state"][out], v | {pin: 0}):
                continue                              # output in high impedance
            lo, hi = evaluate(expr, v | {pin: 0}), evaluate(expr, v | {pin: 1})
            if lo != hi:
                also = {}
                for o, e in lg["function"].items():
                    if o == out or (o in lg["three_state"] and
                                    any(evaluate(lg["three_state"][o], v | {pin: b}) for b in (0, 1))):
                        continue
                    a, b = evaluate(e, v | {pin: 0}), evaluate(e, v | {pin: 1})
                    if a != b:
                        also[o] = a == lo
                return Arc(pin, out, v, bool(lo), others=also)
    raise ValueError(f"{cell}: no input sensitises output {out}")


def pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in points) + ")"


def ramp_points(edges: list[tuple[float, int]], vdd: float, init: int = 0) -> list[tuple[float, float]]:
    """PWL points: starts at `init`, each (t, level) edge a linear RAMP starting at t."""
    pts, lvl = [(0.0, init * vdd)], init
    for t, new in edges:
        pts += [(t, lvl * vdd), (t + RAMP, new * vdd)]
        lvl = new
    return pts


def ramp(edges: list[tuple[float, int]], vdd: float, init: int = 0) -> str:
    """A PWL source of `ramp_points`."""
    return pwl(ramp_points(edges, vdd, init))


def energy_meas(win_r: tuple[float, float], win_f: tuple[float, float]) -> list[str]:
    return [f"meas tran erise integ p from={win_r[0]:.4g} to={win_r[1]:.4g}",
            f"meas tran efall integ p from={win_f[0]:.4g} to={win_f[1]:.4g}"]


def flop_edges(is_clk: bool, first: bool = False) -> list[tuple[float, int]]:
    """(time, level) edges of CLK or of the data input in the flop sequence (energy and leakage
    transients); first: CLK starts with a pulse that stores 0 (a flop without a clear)."""
    if not is_clk:
        return [(D_R, 1), (D_F, 0)]
    return ([(T_RB, 1), (HOLD / 2, 0)] if first else []) + [(CLK_R1, 1), (CLK_F1, 0), (CLK_R2, 1), (CLK_F2, 0)]


def deck(netlist: Path, lib: str, cell: str, corner: Corner) -> tuple[str, Arc, list[str], tuple]:
    """The ngspice deck; returns (text, arc, leakage state labels, (rise window, fall window))."""
    sub = f"{lib}__{cell}"
    ports = subckt_ports(netlist, sub)
    ins, outs = signal_pins(cell, ports)
    arc = find_arc(cell, ins)
    v = corner.vdd
    L = [f"* energy bench {sub}, corner {corner.name} ({corner.label})",
         f"* arc {arc.pin} -> {arc.out}, side {arc.side}, slew {SLEW * 1e12:.0f} ps 20-80 %, "
         f"load {LOAD * 1e15:.1f} fF",
         spice_setup(corner.section), f".temp {corner.temp:g}", OPTIONS,
         f".include {netlist}", f"Vdd vdd 0 {v}"]
    conn = {p: "vdd" for p in SUPPLIES} | {p: "0" for p in GROUNDS}
    conn |= {p: f"n_{p}" for p in ins} | {o: f"y_{o}" for o in outs}
    L.append(f"Xdut {' '.join(conn[p] for p in ports)} {sub}")
    L += [f"Cl_{o} y_{o} 0 {LOAD}" for o in outs]
    ctl = [".control", "set noaskquit", f"save i(vdd) v(y_{arc.out})"]
    labels: list[str] = []
    y, mid = f"v(y_{arc.out})", v / 2
    if arc.flop:
        fl = parse(logic(cell)["flop"], ins)
        clear = [a for a in fl.asyncs if a.kind == "clear"][:1]
        for p in ins:
            if p in (fl.clk, fl.data):
                src = ramp(flop_edges(p == fl.clk, not clear), v)
            elif clear and p == clear[0].pin:   # active during the first T_RB, then inactive
                src = ramp([(T_RB, arc.side[p])], v, init=1 - arc.side[p])
            else:                               # a preset inactive, an enable on
                src = f"DC {arc.side[p] * v}"
            L.append(f"V_{p} n_{p} 0 {src}")
        ctl.append(f"tran 1p {T_FSTOP} 0 100p")
        win_r, win_f = (CLK_R1 - LEAD, CLK_R1 + WIN), (CLK_R2 - LEAD, CLK_R2 + WIN)
        ctl += [f"meas tran tq_r when {y}={mid} rise=1 td={CLK_R1 - LEAD}",
                f"meas tran tq_f when {y}={mid} fall=1 td={CLK_R1 + WIN}"]
        ctl.append(f"let p = -{v}*i(vdd)")
        ctl += energy_meas(win_r, win_f)
        # leakage: the same edges again, every state held LEAK_HOLD
        scale = LEAK_HOLD / HOLD
        for p in (fl.clk, fl.data):
            edges = [(t * scale, lvl) for t, lvl in flop_edges(p == fl.clk, not clear)]
            # 10 digits: a ramp of ps at 100 us keeps its length (6 digits made it a step)
            pts = " ".join(f"{x:.10g}" for pt in ramp_points(edges, v) for x in pt)
            ctl.append(f"alter @v_{p.lower()}[pwl] = [ {pts} ]")
        ctl += [f"tran 1n {T_FSTOP * scale:.6g} 0 {LEAK_HOLD / 1000:.6g}", f"let p = -{v}*i(vdd)"]
        d, c = fl.data, fl.clk
        states = {f"{d}1_{c}0_Q0": CLK_R1, f"{d}1_{c}1_Q1": CLK_F1, f"{d}1_{c}0_Q1": D_F,
                  f"{d}0_{c}0_Q1": CLK_R2, f"{d}0_{c}1_Q0": CLK_F2, f"{d}0_{c}0_Q0": D_R}
        for k, (lab, t) in enumerate(states.items()):
            t = t * scale
            ctl.append(f"meas tran leak_{k} avg p from={t - LEAK_HOLD / 10:.6g} to={t:.6g}")
            labels.append(lab)
    else:
        # every input: a DC offset source (leakage vectors) in series with its stimulus
        for p in ins:
            if p == arc.pin:
                src = ramp([(T1, 1), (T2, 0)], v)
            else:
                src = f"DC {arc.side[p] * v}"
            L += [f"Voff_{p} n_{p} s_{p} 0", f"V_{p} s_{p} 0 {src}"]
        base = {p: (0 if p == arc.pin else arc.side[p]) for p in ins}
        for k, vec in enumerate(itertools.product((0, 1), repeat=len(ins))):
            for p, b in zip(ins, vec):
                ctl.append(f"alter voff_{p} dc={(b - base[p]) * v}")
            ctl += ["op", f"let leak_{k} = -{v}*i(vdd)", f"print leak_{k}"]
            labels.append(" ".join(f"{p}={b}" for p, b in zip(ins, vec)))
        ctl += [f"alter voff_{p} dc=0" for p in ins]
        ctl.append(f"tran 1p {T2 + WIN}")
        first, second = (T1 - LEAD, T2 - LEAD), (T2 - LEAD, T2 + WIN - LEAD)
        win_f, win_r = (first, second) if arc.inverting else (second, first)
        ctl += [f"meas tran tq_r when {y}={mid} rise=1", f"meas tran tq_f when {y}={mid} fall=1"]
        ctl.append(f"let p = -{v}*i(vdd)")
        ctl += energy_meas(win_r, win_f)
    ctl += ["quit", ".endc", ".end", ""]
    # the output edges must fall inside their windows (checked after the run)
    return "\n".join(L + ctl), arc, labels, (win_r, win_f)


def measure(netlist: Path, lib: str, cell: str, corner: str, workdir: Path) -> Result:
    """Run the bench on `netlist` (normally the cell's extracted netlist) at the table's corner
    named `corner`, in `workdir` (this job's own folder), and check its measurements."""
    c = corners.corner(corner)
    text, arc, labels, (win_r, win_f) = deck(netlist, lib, cell, c)
    stem = workdir / f"{lib}__{cell}.{corner}"
    log = ngspice.files(stem)[1]
    m = ngspice.simulate(text, stem, f"energy {lib}__{cell} {corner}")
    need = ["erise", "efall", "tq_r", "tq_f"] + [f"leak_{k}" for k in range(len(labels))]
    missing = [k for k in need if k not in m]
    if missing:
        raise RuntimeError(f"ngspice {lib}__{cell} {corner}: missing {missing} (see {log})")
    for name, t, (a, b) in (("rising", m["tq_r"], win_r), ("falling", m["tq_f"], win_f)):
        if not a <= t < b:
            raise RuntimeError(f"{lib}__{cell} {corner} arc {arc.pin}->{arc.out} (side {arc.side}): "
                               f"{name} output edge at {t:.3g} s outside its energy window "
                               f"[{a:.3g}, {b:.3g}) (see {log})")
    return Result(lib, cell, corner, c.vdd, c.temp, SLEW, LOAD, asdict(arc), m["erise"],
                  m["efall"], {lab: m[f"leak_{k}"] for k, lab in enumerate(labels)})


def load(path: Path) -> Result:
    d = json.loads(path.read_text())
    return Result(**d)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="witrack.characterise.proofs.energy", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="measure one cell of one library at one corner")
    r.add_argument("--lib", required=True)
    r.add_argument("--cell", required=True)
    r.add_argument("--corner", required=True, choices=corners.used_for("energy"))
    r.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    if not is_logic(a.cell):
        raise SystemExit(f"{a.cell}: no logic (no input reaches an output): nothing to measure")
    out = Path(a.out)
    # the deck and log in a folder of this job's own (make runs the cells side by side)
    res = measure(pex_netlist(a.lib, a.cell).resolve(), a.lib, a.cell, a.corner, out.parent / a.cell)
    out.write_text(json.dumps(res.to_json(), indent=1) + "\n")
    print(f"energy: {a.lib}__{a.cell} {a.corner}: E rise {res.e_rise * 1e15:.2f} fJ, "
          f"E fall {res.e_fall * 1e15:.2f} fJ, leakage {res.leakage * 1e12:.1f} pW "
          f"({time.monotonic() - t0:.1f} s)", flush=True)
    return 0


if __name__ == "__main__":
    cli.run(main)
