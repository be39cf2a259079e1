"""Extracted-vs-Verilog logic check: every wt333 logic cell's extracted netlist (Magic, parasitic C)
simulated in ngspice against the cell's Verilog model simulated in Icarus, on the same vectors.

`python -m witrack.characterise.proofs.logic run --cell mux2_1 --corner tt_025C_1v80`   (one cell, one corner)
`python -m witrack.characterise.proofs.logic report --out reports/logic.md`   (summary of build/logic/)

- Vectors, one input change per step of T_STEP: combinational cells walk every input vector in
  Gray-code order (inputs in CDL order, the first one the fastest bit); flops (FLOP in the cell
  script) get `flop_sequence`: a clear (preset) with a clock edge in it and its release with
  CLK low (a flop without one: a first capture, its power-up step not compared), capture of 1
  and of 0, the data input changing while CLK is low and while it is high, an asynchronous
  clear while CLK is high and a second release, clock edges with an enable off. EINV_1's Gray
  walk covers drive of 0/1 and Z at both A values.
- ngspice (one run per cell and corner of use `logic` in witrack/characterise/engine/corners.py):
  inputs are PWL ramps of T_EDGE, each output is loaded by C_LOAD; a tri-state output also by
  R_DIV to VDD and to ground, so that a floating Z sits at mid-rail and 'z' is a measurable
  voltage. Outputs are sampled at T_SAMPLE after each step starts; 0 below 20 % VDD, 1 above
  80 % VDD, z (tri-state outputs only) within 40-60 % VDD, else x, which never matches.
- Icarus runs verilog/wt333.v (zero delay, no power pins) with a generated testbench that sets the
  same inputs and prints the outputs at the same sample times.
- The trim cells' switched load nodes (internal nets of the extracted DLY_TRIM1/2: the gate of a
  load transistor whose source and drain are VGND) are recorded: their swing while their switch
  is on must be at least SWING_MIN of VDD (the load really follows the internal node).
- The antenna cell (DIODE: inputs, no function): its extracted netlist is one
  sky130_fd_pr__diode_pw2nd_05v5 from VNB (anode) to the pin (cathode) and no other device, and
  in ngspice (DC) it clamps: at least I_FWD_MIN forward with the pin V_FWD below VNB, at most
  I_REV_MAX reverse with the pin at VDD.
- Cells with no logic: TIEHI/TIELO output in a DC operating point loaded by I_TIE (drawn out of
  HI, pushed into LO) within 1 % of its rail; TAP/FILL: the extracted netlist has no devices and
  every power port of the CDL is a port of its own (no power nets shorted together).
Results: build/logic/<corner>/<cell>.json (+ the deck, log, waveforms, testbench).
"""
from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from witrack.committed import gen_path
from witrack import ROOT, WitrackError, cells as cells_mod, cli, kit
from witrack.characterise.engine import corners, ngspice
from witrack.characterise.engine.corners import Corner
from witrack.characterise.engine.flop import Flop, parse
from witrack.characterise.engine.models import spice_setup, pdk_lib
from witrack.characterise.engine.ports import POWER, cdl_ports, pex_netlist, subckt_ports

LIB = "wt333"
VERILOG = gen_path(f"verilog/{LIB}.v")
OUT = ROOT / "build" / "logic"

T_STEP = 2e-9        # one input change per step
T_SAMPLE = 1.5e-9    # outputs sampled this long after the step's input edge starts
T_EDGE = 100e-12     # input ramp 0-100 %
C_LOAD = 5e-15       # on every output
R_DIV = 100e3        # tri-state outputs: to VDD and to ground (50 kOhm to mid-rail)
LO, HI = 0.2, 0.8    # logic thresholds, fraction of VDD: the Liberty's 20/80 % slew thresholds
Z_BAND = (0.4, 0.6)  # a tri-state output in this band (fraction of VDD) reads 'z'
SWING_MIN = 0.4      # trim load node swing with its switch on, fraction of VDD
I_TIE = 100e-9       # DC load on a tie output for the pass criterion (see the report)
I_TIE_SWEEP = (1e-9, 100e-9, 1e-6, 10e-6)  # reported: how stiff the output is (100 uA is
#                                                beyond what the single tie transistor can carry)
TIE_TOL = 0.01       # tie output within 1 % of its rail
TSTEP, TMAX = 5e-12, 20e-12
DIODE_MODEL = "sky130_fd_pr__diode_pw2nd_05v5"
V_FWD = 0.7          # antenna diode: the pin this far below VNB (a discharging net) ...
I_FWD_MIN = 1e-6     # ... conducts at least this (tt 25 C: 2.6 uA for the 0.49 um^2 diode)
I_REV_MAX = 1e-9     # reverse, pin at VDD: at most this. A limit on the clamp, not a floor: the
#                      antenna deck sets no gmin, so ngspice's default 1e-12 S alone gives
#                      gmin x VDD = 1.8 pA, 550 x below it (floors.option)

UNKNOWN = "power-up, state unknown: not compared"


def flop_sequence(fl: Flop) -> list[tuple[dict[str, int], str]]:
    """Input values per step of a flop (one change per step) and what each step shows: a clear
    (preset) with a clock edge in it and its release with CLK low, or without one a first
    capture from an unknown state; captures of both values; the data input changing while CLK
    is low and while it is high; an asynchronous clear (preset) with CLK high, a second
    release and capture; for every other synchronous input (an enable), clock edges while it
    disables the capture."""
    a = fl.asyncs[0] if fl.asyncs else None
    v = 1 - a.q if a else 1           # the data value the clear (preset) does not force
    cur = {fl.clk: 0, **dict(fl.side), fl.data: v, **fl.idle()}
    seq: list[tuple[dict[str, int], str]] = []

    def step(pin: str | None, val: int, note: str) -> None:
        if pin is not None:
            cur[pin] = val
        seq.append((dict(cur), note))

    if a:
        cur[a.pin] = a.active
        step(None, 0, f"{a.kind}, {fl.data} = {v}")
        step(fl.clk, 1, f"clock edge in {a.kind}: Q stays {a.q}")
        step(fl.clk, 0, "CLK low")
        step(a.pin, 1 - a.active, f"{a.kind} release with CLK low")
    else:
        step(None, 0, UNKNOWN)
        step(fl.clk, 1, f"capture {v}")
        step(fl.clk, 0, "CLK falls: hold")
    step(fl.data, 1 - v, f"{fl.data} changes, CLK low: hold")
    step(fl.data, v, f"{fl.data} changes, CLK low: hold")
    step(fl.clk, 1, f"capture {v}")
    step(fl.data, 1 - v, f"{fl.data} changes, CLK high: hold")
    step(fl.clk, 0, "CLK falls: hold")
    step(fl.clk, 1, f"capture {1 - v}")
    step(fl.data, v, f"{fl.data} changes, CLK high: hold")
    step(fl.clk, 0, "CLK falls: hold")
    step(fl.clk, 1, f"capture {v}")
    if a:
        step(a.pin, a.active, f"asynchronous {a.kind}, CLK high")
        step(fl.clk, 0, f"CLK falls in {a.kind}")
        step(a.pin, 1 - a.active, f"{a.kind} release")
        step(fl.clk, 1, f"capture {v} after release")
    for pin, on in fl.side:
        step(fl.clk, 0, "CLK falls: hold")
        step(pin, 1 - on, f"{pin} = {1 - on}: capture disabled")
        step(fl.data, 1 - cur[fl.data], f"{fl.data} changes, disabled")
        step(fl.clk, 1, "clock edge, disabled: hold")
        step(fl.clk, 0, "CLK falls: hold")
        step(pin, on, f"{pin} = {on}: capture enabled")
        step(fl.clk, 1, f"capture {cur[fl.data]}")
    return seq


class CheckError(WitrackError, RuntimeError):
    """A tool failed or produced something unreadable (not a logic mismatch)."""


# ---- what a cell is --------------------------------------------------------------------------
def kind(cell: str) -> str:
    """'tie', 'antenna' (inputs, no outputs), 'physical' (no signal pins), 'flop' or 'comb'."""
    lg = cells_mod.logic(cell)
    if not lg["function"]:
        return "antenna" if pins(cell)[0] else "physical"
    if all(f.strip() in ("0", "1") for f in lg["function"].values()):
        return "tie"
    return "flop" if lg["flop"] else "comb"


def pins(cell: str) -> tuple[list[str], list[str]]:
    """(inputs, outputs) in CDL order."""
    outs = cells_mod.logic(cell)["function"]
    sig = [p for p in cdl_ports(cell) if p not in POWER]
    return [p for p in sig if p not in outs], [p for p in sig if p in outs]


def gray(n: int) -> list[int]:
    return [i ^ (i >> 1) for i in range(1 << n)]


def vectors(cell: str) -> list[tuple[dict[str, int], str]]:
    """Input values per step and what the step shows."""
    ins, _ = pins(cell)
    if kind(cell) == "flop":
        seq = flop_sequence(parse(cells_mod.logic(cell)["flop"], ins))
        if any(set(v) != set(ins) for v, _ in seq):
            raise ValueError(f"{cell}: inputs {ins} differ from the flop sequence's")
        return seq
    return [({p: (g >> i) & 1 for i, p in enumerate(ins)}, "") for g in gray(len(ins))]


def one_change_per_step(vecs: list[dict[str, int]]) -> bool:
    return all(sum(a[p] != b[p] for p in a) == 1 for a, b in zip(vecs, vecs[1:]))


# ---- trim load nodes -------------------------------------------------------------------------
DEV_RE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)", re.M)


def load_nodes(cell: str) -> dict[str, str]:
    """Switched load nodes of the extracted netlist: {node: switch gate pin} for every net that
    is the gate of a transistor with source and drain on VGND (a gate capacitor) and the
    source/drain of a switch transistor gated by an input pin."""
    text = pex_netlist(LIB, cell).read_text()
    devs = DEV_RE.findall(text)
    ins, _ = pins(cell)
    caps = {g for d, g, s, b, m in devs if d == "VGND" and s == "VGND"}
    res = {}
    for node in sorted(caps):
        gates = {g for d, g, s, b, m in devs if node in (d, s) and g in ins}
        if len(gates) != 1:
            raise CheckError(f"{cell}: load node {node} switched by {sorted(gates)}")
        res[node] = gates.pop()
    return res


def cdl_load_name(cell: str, gate: str) -> str:
    """The hand CDL's name of the load node switched by input `gate` (the switch transistor's
    source/drain other than the cell's internal node N), so the report names C0/C1."""
    text = (ROOT / "cells" / f"{cell}.cdl").read_text()
    for d, g, s in re.findall(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__nfet", text, re.M):
        if g == gate and "N" in (d, s):
            return s if d == "N" else d
    return "?"


# ---- ngspice ---------------------------------------------------------------------------------
def _pwl(seq: list[int], vdd: float) -> str:
    pts, v = [(0.0, seq[0] * vdd)], seq[0]
    for k, b in enumerate(seq[1:], 1):
        if b != v:
            t = k * T_STEP
            pts += [(t, v * vdd), (t + T_EDGE, b * vdd)]
            v = b
    return "PWL(" + " ".join(f"{t:.4e} {x:g}" for t, x in pts) + ")"


def deck(cell: str, corner: Corner, steps: list[dict[str, int]], netlist: Path,
         probes: list[str]) -> str:
    ins, outs = pins(cell)
    lg = cells_mod.logic(cell)
    conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", **{p: p.lower() for p in ins + outs}}
    ports = subckt_ports(netlist, f"{LIB}__{cell}")
    missing = set(ports) - set(conn)
    if missing:
        raise CheckError(f"{cell}: extracted ports {sorted(missing)} unknown")
    L = [f"* logic check {LIB}__{cell}, {corner.name}: {len(steps)} steps of {T_STEP * 1e9:g} ns",
         spice_setup(corner.section), f".temp {corner.temp:g}", ".option nomod klu",
         f".include {netlist}", f"Vdd vdd 0 {corner.vdd}"]
    L += [f"V{p} {p.lower()} 0 {_pwl([s[p] for s in steps], corner.vdd)}" for p in ins]
    L.append(f"Xdut {' '.join(conn[p] for p in ports)} {LIB}__{cell}")
    for o in outs:
        L.append(f"Cl_{o} {o.lower()} 0 {C_LOAD:g}")
        if o in lg["three_state"]:
            L += [f"Rup_{o} {o.lower()} vdd {R_DIV:g}", f"Rdn_{o} {o.lower()} 0 {R_DIV:g}"]
    vecs = " ".join(f"v({n})" for n in probes)
    L += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
          f"tran {TSTEP:g} {len(steps) * T_STEP:g} 0 {TMAX:g}",
          f"wrdata {cell}.dat {vecs}", "quit", ".endc", ".end", ""]
    return "\n".join(L)


def waveforms(path: Path) -> dict[str, np.ndarray]:
    """wrdata with wr_singlescale and wr_vecnames: a header line, then time and one column per
    vector."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise CheckError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return {n: data[:, i] for i, n in enumerate(names)}


def level(v: float, vdd: float, tri: bool) -> str:
    f = v / vdd
    if f < LO:
        return "0"
    if f > HI:
        return "1"
    if tri and Z_BAND[0] <= f <= Z_BAND[1]:
        return "z"
    return "x"


def spice_samples(cell: str, corner: Corner, steps: list[dict[str, int]], netlist: Path,
                  workdir: Path) -> tuple[dict[str, list[float]], dict[str, dict]]:
    """Sampled output voltages per output, and the swing of each trim load node."""
    _, outs = pins(cell)
    loads = load_nodes(cell) if netlist == pex_netlist(LIB, cell) else {}
    probes = [o.lower() for o in outs] + [f"xdut.{n}" for n in loads]
    # the result is the waveforms, not a `name = value` line: wrdata writes them into the run
    # folder, workdir (the job's own, build/logic/<corner>/<cell>/), where ngspice runs
    ngspice.simulate(deck(cell, corner, steps, netlist, probes), workdir / cell,
                     f"logic {cell} {corner.name}")
    w = waveforms(workdir / f"{cell}.dat")
    t = w["time"]
    ts = [k * T_STEP + T_SAMPLE for k in range(len(steps))]
    volts = {o: [float(x) for x in np.interp(ts, t, w[f"v({o.lower()})"])] for o in outs}
    swings = {}
    for node, gate in loads.items():
        v = w[f"v(xdut.{node})"]
        on = np.zeros_like(t, dtype=bool)
        # steps with the switch on since the step before: the turn-on edge itself couples
        # into the node and says nothing about how far it follows the internal node
        for k, s in enumerate(steps):
            if k and s[gate] and steps[k - 1][gate]:
                on |= (t >= k * T_STEP) & (t < (k + 1) * T_STEP)
        if not on.any():
            raise CheckError(f"{cell}: switch {gate} of {node} never on")
        swings[node] = {"switch": gate, "cdl": cdl_load_name(cell, gate), "min": float(v[on].min()), "max": float(v[on].max()),
                        "swing": float(v[on].max() - v[on].min())}
    return volts, swings


# ---- Icarus ----------------------------------------------------------------------------------
def testbench(cell: str, steps: list[dict[str, int]]) -> str:
    ins, outs = pins(cell)
    ps, sample = round(T_STEP * 1e12), round(T_SAMPLE * 1e12)
    L = ["`timescale 1ps / 1ps", "module tb;"]
    L += [f"    reg {p};" for p in ins] + [f"    wire {o};" for o in outs]
    L.append(f"    {LIB}__{cell} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});")
    L += ["    initial begin"]
    for k, s in enumerate(steps):
        L.append("        " + " ".join(f"{p} = 1'b{s[p]};" for p in ins))
        L.append(f"        #{sample} $display(\"S {k}" + "".join(" %b" for _ in outs) + "\""
                 + "".join(f", {o}" for o in outs) + ");")
        L.append(f"        #{ps - sample};")
    L += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(L)


def icarus_samples(cell: str, steps: list[dict[str, int]], verilog: Path,
                   workdir: Path) -> dict[str, list[str]]:
    _, outs = pins(cell)
    workdir.mkdir(parents=True, exist_ok=True)
    tb = workdir / f"{cell}_tb.v"
    tb.write_text(testbench(cell, steps))
    vvp = workdir / f"{cell}.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), str(verilog), str(tb)],
                       capture_output=True, text=True)
    if r.returncode != 0 or r.stderr.strip():
        raise CheckError(f"iverilog {cell}: rc {r.returncode}: {r.stderr.strip()[:500]}")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    rows = [ln.split()[2:] for ln in r.stdout.splitlines() if ln.startswith("S ")]
    if r.returncode != 0 or len(rows) != len(steps):
        raise CheckError(f"vvp {cell}: rc {r.returncode}, {len(rows)} of {len(steps)} samples")
    return {o: [row[i] for row in rows] for i, o in enumerate(outs)}


# ---- checks ----------------------------------------------------------------------------------
def check_logic(cell: str, corner: Corner, workdir: Path, verilog: Path = VERILOG,
                netlist: Path | None = None) -> dict:
    """Simulate both views on the same vectors and compare every sample."""
    netlist = netlist or pex_netlist(LIB, cell)
    steps_notes = vectors(cell)
    steps = [s for s, _ in steps_notes]
    if not one_change_per_step(steps):
        raise CheckError(f"{cell}: a step changes more than one input")
    lg = cells_mod.logic(cell)
    volts, swings = spice_samples(cell, corner, steps, netlist, workdir)
    want = icarus_samples(cell, steps, verilog, workdir)
    ins, outs = pins(cell)
    rows, mism = [], []
    for k, (s, note) in enumerate(steps_notes):
        got = {o: level(volts[o][k], corner.vdd, o in lg["three_state"]) for o in outs}
        rows.append({"step": k, "in": s, "note": note, "spice_v": {o: volts[o][k] for o in outs},
                     "spice": got, "verilog": {o: want[o][k] for o in outs}})
        for o in outs:
            if got[o] != want[o][k] and note != UNKNOWN:
                mism.append(f"step {k} {''.join(str(s[p]) for p in ins)} {o}: "
                            f"spice {got[o]} ({volts[o][k]:.3f} V), verilog {want[o][k]}")
    low = {n: s for n, s in swings.items() if s["swing"] < SWING_MIN * corner.vdd}
    ok = not mism and not low
    return {"cell": cell, "corner": corner.name, "kind": kind(cell), "pass": ok,
            "steps": len(steps), "inputs": ins, "outputs": outs, "mismatches": mism,
            "swings": swings, "swing_fail": sorted(low), "rows": rows}


def check_tie(cell: str, corner: Corner, workdir: Path) -> dict:
    """DC operating points with each load of I_TIE_SWEEP drawn from HI / pushed into LO; the
    pass criterion is at I_TIE."""
    _, outs = pins(cell)
    (out,) = outs
    high = cells_mod.logic(cell)["function"][out].strip() == "1"
    netlist = pex_netlist(LIB, cell)
    conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", out: "o"}
    ports = subckt_ports(netlist, f"{LIB}__{cell}")
    # a current source from n+ to n- drives its current through itself from n+ to n-
    src = "Il o 0" if high else "Il vdd o"
    L = [f"* tie check {LIB}__{cell}, {corner.name}", spice_setup(corner.section),
         f".temp {corner.temp:g}", ".option nomod", f".include {netlist}",
         f"Vdd vdd 0 {corner.vdd}", f"Xdut {' '.join(conn[p] for p in ports)} {LIB}__{cell}",
         f"{src} 0", ".control", "set noaskquit"]
    for k, i in enumerate(I_TIE_SWEEP):
        L += [f"alter il dc={i:g}", "op", f"let vo_{k} = v(o)", f"print vo_{k}"]
    L += ["quit", ".endc", ".end", ""]
    m = ngspice.simulate("\n".join(L), workdir / cell, f"logic {cell} {corner.name}")
    unprinted = [f"vo_{k}" for k in range(len(I_TIE_SWEEP)) if f"vo_{k}" not in m]
    if unprinted:
        raise CheckError(f"{cell}: operating points {unprinted} not printed ({workdir})")
    vs = [m[f"vo_{k}"] for k in range(len(I_TIE_SWEEP))]
    errs = [(corner.vdd - v if high else v) / corner.vdd for v in vs]
    k = I_TIE_SWEEP.index(I_TIE)
    return {"cell": cell, "corner": corner.name, "kind": "tie", "pass": bool(errs[k] <= TIE_TOL),
            "output": out, "level": int(high), "v": vs[k], "error_frac": errs[k], "load_a": I_TIE,
            "sweep": [{"load_a": i, "v": v, "error_frac": e} for i, v, e in zip(I_TIE_SWEEP, vs, errs)]}


def check_physical(cell: str, corner: Corner, netlist: Path | None = None) -> dict:
    """No devices, and every CDL power port its own extracted port (none shorted together)."""
    netlist = netlist or pex_netlist(LIB, cell)
    text = netlist.read_text()
    devices = [ln for ln in text.splitlines() if re.match(r"^[XMRDQ]", ln, re.I)]
    ports = subckt_ports(netlist, f"{LIB}__{cell}")
    want = cdl_ports(cell)
    missing = sorted(set(want) - set(ports))
    return {"cell": cell, "corner": corner.name, "kind": "physical",
            "pass": not devices and not missing and len(set(ports)) == len(ports),
            "devices": len(devices), "ports": ports, "missing_ports": missing}


def check_antenna(cell: str, corner: Corner, workdir: Path, netlist: Path | None = None) -> dict:
    """One diode from VNB to the input pin and nothing else; in DC it conducts forward and
    blocks reverse (the pin at -V_FWD and at VDD against VNB)."""
    netlist = netlist or pex_netlist(LIB, cell)
    (pin,) = pins(cell)[0]
    devices = [ln.split() for ln in netlist.read_text().splitlines() if re.match(r"^[XMRDQ]", ln, re.I)]
    ports = subckt_ports(netlist, f"{LIB}__{cell}")
    missing = sorted(set(cdl_ports(cell)) - set(ports))
    one_diode = len(devices) == 1 and devices[0][1:4] == ["VNB", pin, DIODE_MODEL]
    conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", pin: "d"}
    L = [f"* antenna check {LIB}__{cell}, {corner.name}", spice_setup(corner.section),
         f".temp {corner.temp:g}", f".include {netlist}", f"Vdd vdd 0 {corner.vdd}", "Vd d 0 0",
         f"Xdut {' '.join(conn[p] for p in ports)} {LIB}__{cell}", ".control", "set noaskquit",
         f"alter vd dc={-V_FWD:g}", "op", "let ipin_0 = -i(vd)", "print ipin_0",
         f"alter vd dc={corner.vdd:g}", "op", "let ipin_1 = -i(vd)", "print ipin_1", "quit",
         ".endc", ".end", ""]
    m = ngspice.simulate("\n".join(L), workdir / cell, f"logic {cell} {corner.name}")
    unprinted = [k for k in ("ipin_0", "ipin_1") if k not in m]
    if unprinted:
        raise CheckError(f"{cell}: operating points {unprinted} not printed ({workdir})")
    # current into the pin: negative forward (out of the diode's cathode), positive reverse
    i_fwd, i_rev = -m["ipin_0"], m["ipin_1"]
    return {"cell": cell, "corner": corner.name, "kind": "antenna",
            "pass": bool(one_diode and not missing and len(set(ports)) == len(ports)
                         and i_fwd >= I_FWD_MIN and abs(i_rev) <= I_REV_MAX),
            "devices": [" ".join(d) for d in devices], "one_diode": one_diode, "ports": ports,
            "missing_ports": missing, "i_fwd_a": i_fwd, "i_rev_a": i_rev}


def check(cell: str, corner_name: str, out: Path = OUT, verilog: Path = VERILOG) -> dict:
    """The check of `kind(cell)` at the table's corner `corner_name`, in the job's own folder."""
    corner = corners.corner(corner_name)
    workdir = out / corner_name / cell
    t0 = time.monotonic()
    k = kind(cell)
    if k == "physical":
        res = check_physical(cell, corner)
    elif k == "antenna":
        res = check_antenna(cell, corner, workdir)
    elif k == "tie":
        res = check_tie(cell, corner, workdir)
    else:
        res = check_logic(cell, corner, workdir, verilog)
    res["seconds"] = round(time.monotonic() - t0, 2)
    return res


# ---- report ----------------------------------------------------------------------------------
def _detail(r: dict, vdd: float) -> str:
    if r["kind"] == "physical":
        return f"{r['devices']} devices; ports {' '.join(r['ports'])}"
    if r["kind"] == "antenna":
        return (f"{'; '.join(r['devices'])}; {r['i_fwd_a'] * 1e6:.2f} uA forward at -{V_FWD:g} V, "
                f"{r['i_rev_a'] * 1e12:.2f} pA reverse at VDD")
    if r["kind"] == "tie":
        return f"{r['output']} = {r['v']:.4f} V ({r['error_frac'] * 100:.3f} % off the rail)"
    s = f"{r['steps']} steps"
    if r["mismatches"]:
        s += f"; {len(r['mismatches'])} mismatches, first: {r['mismatches'][0]}"
    for n, sw in r["swings"].items():
        s += (f"; load node {sw['cdl']} = {n} ({sw['switch']} = 1): {sw['min']:.2f}..{sw['max']:.2f} V, "
              f"swing {sw['swing']:.2f} V = {sw['swing'] / vdd * 100:.0f} % VDD")
    return s


def report(results: list[dict]) -> str:
    """reports/logic.md from the per-check results. Their run times ("seconds", kept in
    build/logic/<corner>/<cell>.json and printed by `report`) stay out: the file is committed
    and changes only when a figure does."""
    cells = sorted({r["cell"] for r in results})
    by = {(r["cell"], r["corner"]): r for r in results}
    cs = [corners.corner(n) for n in corners.used_for("logic") if any(r["corner"] == n for r in results)]
    o = ["# Extracted-vs-Verilog logic check (generated by `python -m witrack.characterise.proofs.logic "
         "report`; do not edit)", "",
         f"Every {LIB} cell's Magic-extracted netlist with parasitic C (build/{LIB}/pex) simulated "
         f"in ngspice against verilog/{LIB}.v in Icarus, on the same vectors.", "",
         "- Corners: " + ", ".join(f"{c.name} (section {c.section}, {c.temp:g} C, {c.vdd:g} V)" for c in cs)
         + f"; models {kit.shown(pdk_lib())}.",
         f"- One input change per step of {T_STEP * 1e9:g} ns, input ramps {T_EDGE * 1e12:g} ps; "
         f"outputs sampled {T_SAMPLE * 1e9:g} ns into each step, loaded by {C_LOAD * 1e15:g} fF. "
         f"Levels: 0 below {LO * 100:g} % VDD, 1 above {HI * 100:g} % VDD; a tri-state output "
         f"(also loaded by {R_DIV / 1e3:g} kOhm to VDD and to ground) reads z within "
         f"{Z_BAND[0] * 100:g}-{Z_BAND[1] * 100:g} % VDD; anything else is x and fails.",
         "- Combinational cells: every input vector in Gray-code order. Flops: clear (with a clock "
         "edge in it), release with CLK low, capture of 1 and 0, D changing while CLK is low "
         "and high, asynchronous clear with CLK high, second release and capture; a flop without "
         "a clear starts with a capture (its power-up step, state unknown, is not compared); an "
         "enable flop also sees clock edges with the enable off.",
         f"- Trim cells: the switched load nodes (internal nets, found in the extracted netlist as "
         f"the gate of a transistor with source and drain on VGND) must swing at least "
         f"{SWING_MIN * 100:g} % VDD while their switch is on; the nfet switch passes a high level "
         "only up to about VDD - Vth, so the swing is reduced by design.",
         f"- Tie cells: DC operating points with a load current drawn from HI / pushed into LO; "
         f"at {I_TIE * 1e9:g} nA (a tie net drives gates, whose DC current is junction and gate "
         f"leakage, pA to nA even at 100 C) the output must be within {TIE_TOL * 100:g} % VDD of "
         "its rail; heavier loads are reported to show the output's stiffness. TAP/FILL: the extracted "
         "netlist has no devices and every CDL power port is a port of its own (nothing shorted).",
         f"- Antenna cell (DIODE): the extracted netlist is one {DIODE_MODEL} from VNB to the pin and "
         f"no other device; DC operating points: at least {I_FWD_MIN * 1e6:g} uA forward with the pin "
         f"{V_FWD:g} V below VNB, at most {I_REV_MAX * 1e9:g} nA reverse with the pin at VDD.",
         ""]
    o += ["| cell | kind | " + " | ".join(c.name for c in cs) + " | detail (" + cs[-1].name + ") |",
          "|---|---|" + "---|" * len(cs) + "---|"]
    for cell in cells:
        rs = [by.get((cell, c.name)) for c in cs]
        k = next(r["kind"] for r in rs if r)
        o.append(f"| {cell} | {k} | " + " | ".join(
            "missing" if r is None else ("pass" if r["pass"] else "**FAIL**") for r in rs)
            + f" | {_detail(rs[-1], cs[-1].vdd) if rs[-1] else ''} |")
    swing_rows = [(cell, c, by[cell, c.name]) for cell in cells for c in cs
                  if (cell, c.name) in by and by[cell, c.name].get("swings")]
    if swing_rows:
        o += ["", "Trim load nodes (switch on):", "", "| cell | corner | node (CDL = extracted) | switch | min V | max V | swing % VDD |",
              "|---|---|---|---|---|---|---|"]
        for cell, c, r in swing_rows:
            for n, sw in r["swings"].items():
                o.append(f"| {cell} | {c.name} | {sw['cdl']} = {n} | {sw['switch']} | {sw['min']:.3f} | "
                         f"{sw['max']:.3f} | {sw['swing'] / c.vdd * 100:.0f} |")
    tie_rows = [by[cell, c.name] for cell in cells for c in cs
                if (cell, c.name) in by and by[cell, c.name]["kind"] == "tie"]
    if tie_rows:
        o += ["", "Tie cells, output off its rail (% VDD) per DC load (criterion at "
              f"{I_TIE * 1e9:g} nA):", "",
              "| cell | corner | " + " | ".join(f"{i * 1e6:g} uA" for i in I_TIE_SWEEP) + " |",
              "|---|---|" + "---|" * len(I_TIE_SWEEP)]
        for r in tie_rows:
            o.append(f"| {r['cell']} | {r['corner']} | "
                     + " | ".join(f"{x['error_frac'] * 100:.3f}" for x in r["sweep"]) + " |")
    n_pass = sum(r["pass"] for r in results)
    o += ["", f"{n_pass} of {len(results)} cell x corner checks pass."]
    return "\n".join(o) + "\n"


def result_path(corner_name: str, cell: str, out: Path = OUT) -> Path:
    return out / corner_name / f"{cell}.json"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m witrack.characterise.proofs.logic",
                                 description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="one cell at one corner -> build/logic/<corner>/<cell>.json")
    r.add_argument("--cell", required=True, choices=cells_mod.names())
    r.add_argument("--corner", required=True, choices=corners.used_for("logic"))
    r.add_argument("--verilog", type=Path, default=VERILOG)
    p = sub.add_parser("report", help="summary of build/logic/ -> reports/logic.md")
    p.add_argument("--out", type=Path, default=gen_path("reports/logic.md"))
    a = ap.parse_args(argv)
    if a.cmd == "run":
        t0 = time.monotonic()
        try:
            res = check(a.cell, a.corner, verilog=a.verilog)
        except (CheckError, FileNotFoundError, ValueError) as e:
            print(f"logic: {a.cell} {a.corner}: error: {e}", file=sys.stderr)
            return 1
        f = result_path(a.corner, a.cell)
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(json.dumps(res, indent=1))
        print(f"logic: {a.cell} {a.corner}: {'PASS' if res['pass'] else 'FAIL'} "
              f"({time.monotonic() - t0:.1f} s)", flush=True)
        for m in res.get("mismatches", [])[:5]:
            print(f"logic:   {m}")
        return 0
    results = []
    for c in corners.used_for("logic"):
        for cell in cells_mod.names():
            f = result_path(c, cell)
            if not f.exists():
                print(f"logic: missing {f}", file=sys.stderr)
                return 1
            results.append(json.loads(f.read_text()))
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(report(results))
    bad = [f"{r['cell']} {r['corner']}" for r in results if not r["pass"]]
    print(f"logic: wrote {a.out}; {len(results) - len(bad)} of {len(results)} pass"
          + (f"; FAIL: {', '.join(bad)}" if bad else ""))
    print("logic: seconds per check summed (each one ngspice run incl. the model load, plus Icarus): "
          + ", ".join(f"{c} {sum(r['seconds'] for r in results if r['corner'] == c):.0f} s"
                      for c in corners.used_for("logic")))
    return 0  # a failing cell is reported here and fails tests/test_logic.py


if __name__ == "__main__":
    cli.run(main)
