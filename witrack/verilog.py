"""Verilog view of a library: one module per cell, functional model plus a specify block.

`python -m witrack.verilog --liberty lib/wt333__tt_025C_1v80.lib --out verilog/wt333.v [--lib wt333]`

- Ports in the order of the cell's hand CDL (cells/<cell>.cdl); the power pins (VGND VNB VPB
  VPWR) are `inout` and exist only under `ifdef USE_POWER_PINS` (the convention of the kit's
  Verilog and of OpenLane/OpenROAD flows).
- The model comes from the logic written once in the cell script (witrack.cells.logic): FUNCTION
  (Liberty expressions) -> continuous assigns; THREE_STATE -> bufif1 on the enable; FLOP -> an
  always block with asynchronous clear/preset; constant functions (TIEHI/TIELO) -> assigns of
  1'b1/1'b0; cells without outputs (TAP/FILL) -> empty modules.
- specify: every Liberty timing arc becomes a module path whose delays are the middle point of
  its cell_rise/cell_fall tables (typical slew, typical load); flops get $setuphold, $recrem and
  $width checks from the constraint tables (middle point; rise_constraint for a rising
  constrained pin, fall_constraint for a falling one). $setuphold/$recrem rather than separate
  $setup/$hold/$recovery/$removal because the hold or removal limit may be negative, which
  only the combined checks allow (IEEE 1364-2005, 15.3).
A cell missing from the Liberty is an error: the Verilog never gets numbers from anywhere else.
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from pathlib import Path

from witrack.committed import gen_path, committed_path
from witrack import ROOT, cells as cells_mod, cli
from witrack.characterise.engine.expr import signal
from witrack.characterise.engine.ports import POWER, cdl_ports
from witrack.liberty import Group, LibertyError, mid, read, time_unit_ns


# ---- Liberty boolean expressions -> Verilog ------------------------------------------------
_EXPR_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")


def expr(liberty: str) -> str:
    """A Liberty function expression as a Verilog expression. Understands ! and postfix ',
    & and * (and), | and + (or), ^ (xor), parentheses, 0/1 and juxtaposition as AND; precedence
    ! > & > ^ > | as in Liberty."""
    toks, pos, s = [], 0, liberty.strip()
    while pos < len(s):
        m = _EXPR_TOK.match(s, pos)
        if not m:
            raise ValueError(f"function {liberty!r}: cannot read at {s[pos:]!r}")
        toks.append(m.group(0).strip())
        pos = m.end()
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def atom() -> str:
        nonlocal i
        t = peek()
        if t is None:
            raise ValueError(f"function {liberty!r}: ends early")
        i += 1
        if t == "!":
            out = f"~{atom()}"
        elif t == "(":
            out = f"({orx()})"
            if peek() != ")":
                raise ValueError(f"function {liberty!r}: missing )")
            i += 1
        elif t in ("0", "1"):
            out = f"1'b{t}"
        elif re.fullmatch(r"[A-Za-z_]\w*", t):
            out = t
        else:
            raise ValueError(f"function {liberty!r}: unexpected {t!r}")
        while peek() == "'":
            i += 1
            out = f"~{out}"
        return out

    def andx() -> str:
        nonlocal i
        out = [atom()]
        while peek() is not None and (peek() in "&*" or peek() == "!" or peek() == "("
                                      or re.fullmatch(r"\w+", peek())):
            if peek() in ("&", "*"):
                i += 1
            out.append(atom())
        return " & ".join(out)

    def xorx() -> str:
        nonlocal i
        out = [andx()]
        while peek() == "^":
            i += 1
            out.append(andx())
        return " ^ ".join(out)

    def orx() -> str:
        nonlocal i
        out = [xorx()]
        while peek() in ("|", "+"):
            i += 1
            out.append(xorx())
        return " | ".join(out)

    v = orx()
    if i != len(toks):
        raise ValueError(f"function {liberty!r}: trailing {toks[i:]}")
    return v


def directions(cell: str, logic: dict, ports: list[str]) -> dict[str, str]:
    outs = set(logic["function"])
    unknown = outs - set(ports)
    if unknown:
        raise ValueError(f"{cell}: FUNCTION outputs {sorted(unknown)} are not CDL ports")
    return {p: "inout" if p in POWER else "output" if p in outs else "input" for p in ports}


# ---- timing from the Liberty ---------------------------------------------------------------
def _ps(ns: float) -> str:
    """A delay in whole ps: the file's time unit, and Yosys takes specify delays as integers."""
    return str(round(ns * 1000))


class CellTiming:
    """The specify values of one cell, read from its Liberty cell group."""

    def __init__(self, lib: Group, libname: str, cell: str):
        full = f"{libname}__{cell}"
        gs = lib.all("cell", full)
        if not gs:
            raise LibertyError(f"Liberty {lib.name} has no cell {full}: the Verilog takes its "
                               "specify values from the Liberty only")
        self.g, self.unit = gs[0], time_unit_ns(lib)

    def arcs(self, out: str) -> list[tuple[str, str, dict[str, float]]]:
        """(related pin, timing_type, {rise|fall: delay ns}) of each delay arc ending at out."""
        res = []
        for pin in self.g.all("pin", out):
            for t in pin.all("timing"):
                d = {e: mid(t.all(f"cell_{e}")[0]) * self.unit for e in ("rise", "fall")
                     if t.all(f"cell_{e}")}
                if d:
                    res.append((str(t.attrs.get("related_pin")), str(t.attrs.get("timing_type", "combinational")), d))
        return res

    def constraints(self, pin: str) -> list[tuple[str, str, dict[str, float]]]:
        """(related pin, timing_type, {rise|fall: limit ns}) of each constraint on an input."""
        res = []
        for p in self.g.all("pin", pin):
            for t in p.all("timing"):
                d = {e: mid(t.all(f"{e}_constraint")[0]) * self.unit for e in ("rise", "fall")
                     if t.all(f"{e}_constraint")}
                if d:
                    res.append((str(t.attrs.get("related_pin")), str(t.attrs.get("timing_type")), d))
        return res


# ---- one module ----------------------------------------------------------------------------
def _module_header(name: str, ports: list[str]) -> list[str]:
    sig = [p for p in ports if p not in POWER]
    pwr = [p for p in ports if p in POWER]
    L = [f"module {name} ("]
    if sig:
        L.append("    " + ", ".join(sig))
    if pwr:
        L += ["`ifdef USE_POWER_PINS", "    " + (", " if sig else "") + ", ".join(pwr), "`endif"]
    L.append(");")
    return L


def _decls(dirs: dict[str, str]) -> list[str]:
    L = []
    for p, d in dirs.items():
        if d != "inout":
            L.append(f"    {d} {p};")
    pwr = [p for p, d in dirs.items() if d == "inout"]
    if pwr:
        L += ["`ifdef USE_POWER_PINS"] + [f"    inout {p};" for p in pwr] + ["`endif"]
    return L


def _model(cell: str, logic: dict) -> list[str]:
    L: list[str] = []
    flop = logic["flop"]
    if flop:
        extra = set(flop) - {"clocked_on", "next_state", "clear", "preset"}
        if extra:
            raise ValueError(f"{cell}: FLOP keys {sorted(extra)} not supported")
        clk, clk_low = signal(flop["clocked_on"])
        sens = [f"{'negedge' if clk_low else 'posedge'} {clk}"]
        body = []
        for key, val in (("clear", "1'b0"), ("preset", "1'b1")):
            if key in flop:
                pin, low = signal(flop[key])
                sens.append(f"{'negedge' if low else 'posedge'} {pin}")
                cond = f"!{pin}" if low else pin
                body.append(f"{'if' if not body else 'else if'} ({cond}) IQ <= {val};")
        d = f"IQ <= {expr(flop['next_state'])};"
        body.append(f"else {d}" if body else d)
        L += ["    reg IQ;", f"    always @({' or '.join(sens)})"]
        L += [f"        {b}" for b in body]
    for out, f in logic["function"].items():
        if out in logic["three_state"]:
            # Liberty three_state is the condition for Z; bufif1 drives while it is false
            pin, low = signal(logic["three_state"][out])
            L.append(f"    {'bufif1' if low else 'bufif0'} ({out}, {expr(f)}, {pin});")
        else:
            L.append(f"    assign {out} = {expr(f)};")
    return L


def _edge(e: str) -> str:
    return "posedge" if e == "rise" else "negedge"


def _source(next_state: str, clk: str) -> str:
    """Polarity and data source of the clock path: the next state when it reads only pins;
    a next state that holds IQ (an enable flop) names the internal reg, which a library read
    (yosys read_verilog -lib) drops, so such a path reads '(Q : CLK)', unknown polarity, as
    the kit's edfxtp model writes it."""
    if re.search(r"\bIQ\b", next_state):
        return f": {clk}"
    return f"+: {expr(next_state)}"


def _paths(logic: dict, t: CellTiming, outs: list[str]) -> list[str]:
    """Module paths with delays (ps) from the middle point of each Liberty delay table."""
    flop = logic["flop"]
    clk, clk_low = signal(flop["clocked_on"]) if flop else (None, False)
    async_ = {signal(flop[k])[0]: (k, signal(flop[k])[1]) for k in ("clear", "preset") if k in flop}
    paths: list[str] = []
    for out in outs:
        if logic["function"][out] in ("0", "1"):
            continue  # a tie output has no path
        arcs = t.arcs(out)
        if not arcs:
            raise LibertyError(f"{t.g.name}: Liberty has no delay arc to {out}")
        tri = {}
        for pin, ttype, d in arcs:
            if ttype.startswith("three_state"):
                tri[ttype] = (pin, d)
            elif pin == clk:
                paths.append(f"({'negedge' if clk_low else 'posedge'} {pin} => ({out} "
                             f"{_source(flop['next_state'], pin)})) = ({_ps(d['rise'])}, {_ps(d['fall'])});")
            elif pin in async_:
                kind, low = async_[pin]
                e = "fall" if kind == "clear" else "rise"
                if e not in d:
                    raise LibertyError(f"{t.g.name}: {kind} arc {pin}->{out} has no cell_{e}")
                paths.append(f"({'negedge' if low else 'posedge'} {pin} => ({out} +: "
                             f"1'b{0 if kind == 'clear' else 1})) = {_ps(d[e])};")
            else:
                if set(d) != {"rise", "fall"}:
                    raise LibertyError(f"{t.g.name}: arc {pin}->{out} lacks cell_rise or cell_fall")
                paths.append(f"({pin} => {out}) = ({_ps(d['rise'])}, {_ps(d['fall'])});")
        if tri:
            if set(tri) != {"three_state_enable", "three_state_disable"}:
                raise LibertyError(f"{t.g.name}: {out} needs both three_state_enable and _disable arcs")
            (pin, en), (pin2, dis) = tri["three_state_enable"], tri["three_state_disable"]
            if pin != pin2:
                raise LibertyError(f"{t.g.name}: enable/disable arcs from different pins")
            # six delays (01, 10, 0z, z1, 1z, z0); the disable arc's cell_rise is 0->Z and its
            # cell_fall 1->Z. Yosys takes rise/fall only: it gets the enable delays.
            er, ef, dr, df = (_ps(x) for x in (en["rise"], en["fall"], dis["rise"], dis["fall"]))
            paths += ["`ifdef YOSYS", f"    ({pin} => {out}) = ({er}, {ef});", "`else",
                      f"    ({pin} => {out}) = ({er}, {ef}, {dr}, {er}, {df}, {ef});", "`endif"]
    return paths


def _checks(logic: dict, t: CellTiming, ins: list[str]) -> list[str]:
    """Timing checks of a flop from its Liberty constraint tables (middle point, ps)."""
    flop = logic["flop"]
    if not flop:
        return []
    clk, clk_low = signal(flop["clocked_on"])
    ce = f"{'negedge' if clk_low else 'posedge'} {clk}"
    async_ = {signal(flop[k])[0]: signal(flop[k])[1] for k in ("clear", "preset") if k in flop}
    checks: list[str] = []
    for pin in ins:
        by: dict[str, tuple[str, dict[str, float]]] = {}
        for rel, ttype, d in t.constraints(pin):
            kind = ttype if ttype == "min_pulse_width" else ttype.rsplit("_", 1)[0]
            if kind in by:
                raise LibertyError(f"{t.g.name}: {pin} has two {kind} constraints")
            by[kind] = (rel, d)
        for a, b, task in (("setup", "hold", "$setuphold"), ("recovery", "removal", "$recrem")):
            if a not in by and b not in by:
                continue
            if not (a in by and b in by):
                raise LibertyError(f"{t.g.name}: {pin} has {a} or {b} constraints but not both")
            (ra, da), (rb, db) = by[a], by[b]
            if ra != clk or rb != clk:
                raise LibertyError(f"{t.g.name}: {pin} {a}/{b} related to {ra}/{rb}, not {clk}")
            # an asynchronous clear/preset is checked on its release edge only
            edges = (["rise" if async_[pin] else "fall"] if pin in async_
                     else [e for e in ("rise", "fall") if e in da or e in db])
            for e in edges:
                if e not in da or e not in db:
                    raise LibertyError(f"{t.g.name}: {pin} {a}/{b} lacks {e}_constraint")
                ev = f"{_edge(e)} {pin}"
                # $setuphold's reference event is the clock, $recrem's the released control
                ref, dat = (ce, ev) if task == "$setuphold" else (ev, ce)
                checks.append(f"{task}({ref}, {dat}, {_ps(da[e])}, {_ps(db[e])});")
        if "min_pulse_width" in by:
            # rise_constraint: high pulse; fall_constraint: low pulse; a clear's or preset's
            # inactive level is no pulse
            for e, v in by["min_pulse_width"][1].items():
                if pin not in async_ or (e == "fall") == async_[pin]:
                    checks.append(f"$width({_edge(e)} {pin}, {_ps(v)});")
    for p in ins:
        if p != clk and not any(c.startswith(("$setuphold", "$recrem")) and f" {p}," in c for c in checks):
            raise LibertyError(f"{t.g.name}: Liberty has no setup/hold or recovery/removal for {p}")
    if not any(c.startswith(f"$width(posedge {clk}") for c in checks) or \
            not any(c.startswith(f"$width(negedge {clk}") for c in checks):
        raise LibertyError(f"{t.g.name}: Liberty lacks a min_pulse_width (high and low) on {clk}")
    return checks


def _specify(logic: dict, t: CellTiming, dirs: dict[str, str]) -> list[str]:
    paths = _paths(logic, t, [p for p, d in dirs.items() if d == "output"])
    checks = _checks(logic, t, [p for p, d in dirs.items() if d == "input"])
    if not paths and not checks:
        return []
    L = ["    specify"] + [p if p.startswith("`") else f"        {p.strip()}" for p in paths]
    if checks:
        # neither Yosys nor Icarus evaluates timing checks (Yosys rejects $width even with
        # -specify, Icarus -gspecify warns "not supported"): they are for other simulators
        L += ["`ifndef YOSYS", "`ifndef __ICARUS__"] + [f"        {c}" for c in checks]
        L += ["`endif", "`endif"]
    L.append("    endspecify")
    return L


def module(libname: str, cell: str, timing: CellTiming | None) -> list[str]:
    """The Verilog lines of one cell. timing may be None only for cells without delay arcs
    (no outputs, or only constant outputs)."""
    logic = cells_mod.logic(cell)
    ports = cdl_ports(cell)
    dirs = directions(cell, logic, ports)
    name = f"{libname}__{cell}"
    L = ["`celldefine"] + _module_header(name, ports) + _decls(dirs)
    L += _model(cell, logic)
    if timing is not None:
        L += _specify(logic, timing, dirs)
    L += ["endmodule", "`endcelldefine", ""]
    return L


def write(libname: str, liberty: Path, cells: list[str] | None = None) -> str:
    lib = read(liberty)
    cells = cells or cells_mod.names()
    try:
        shown = committed_path(liberty).resolve().relative_to(ROOT)
    except ValueError:
        shown = liberty
    L = [f"// {libname} cells: functional models with specify blocks.",
         f"// Generated by `python -m witrack.verilog` from cells/<cell>.py (logic), cells/<cell>.cdl",
         f"// (port order) and {shown} (specify values: middle point of each Liberty table, in ps).",
         "// Power pins exist under `ifdef USE_POWER_PINS; timing checks are hidden from Yosys",
         "// (`ifndef YOSYS), which does not support them. Do not edit.",
         "`timescale 1ps / 1ps", "`default_nettype none", ""]
    for c in cells:
        # every cell must be in the Liberty, also those without arcs (TAP/FILL/TIE)
        t = CellTiming(lib, libname, c)
        L += module(libname, c, t)
    L.append("`default_nettype wire")
    return "\n".join(L) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m witrack.verilog", description=__doc__.splitlines()[0])
    ap.add_argument("--lib", default="wt333")
    ap.add_argument("--liberty", type=Path, default=gen_path("lib/wt333__tt_025C_1v80.lib"))
    ap.add_argument("--out", type=Path, default=gen_path("verilog/wt333.v"))
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        text = write(a.lib, a.liberty)
    except (LibertyError, ValueError, FileNotFoundError) as e:
        print(f"verilog: error: {e}", file=sys.stderr)
        return 1
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    print(f"verilog: wrote {a.out} ({len(cells_mod.names())} cells, {time.monotonic() - t0:.1f} s)")
    return 0


if __name__ == "__main__":
    cli.run(main)
