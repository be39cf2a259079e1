"""Liberty (NLDM) characterisation of the wt333 library from our own ngspice runs.

`python -m witrack.characterise.liberty --out build/gen/lib [--corner NAME ...] [--cell C ...]`

Writes <out>/wt333__<corner>.lib for tt_025C_1v80 (kit section tt, 25 C, 1.80 V) and
ss_100C_1v60 (section ss, 100 C, 1.60 V). Every number comes from ngspice on the
Magic-extracted netlist with parasitic C (build/wt333/pex/); the benches are in
`witrack.characterise.bench` (combinational, tri-state, capacitance, leakage) and
`witrack.characterise.seqbench` (flops). Each (cell, corner) is one job whose benches run as
ngspice decks of a few instances each, in the job's own folder <work>/<corner>/<cell>/ (no two
jobs share a run folder); the jobs run in a process pool of min(os.cpu_count(),
$WITRACK_JOBS) workers (make's -jN also caps it). Cell logic comes only from `witrack.cells.logic`, pin directions from the
hand CDL (`witrack.views.cdl_pins`), cell width from lef/wt333.lef.

Output is deterministic: it has no date line, and every number is printed to 5 significant
digits, so a rerun on the same inputs gives a byte-identical file.
"""
from __future__ import annotations

import argparse
import dataclasses
import hashlib
import inspect
import json
import os
import re
import resource
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from witrack.committed import gen_path
from witrack import ROOT, cli
from witrack import cells as cells_mod
from witrack.characterise import bench as B, floors
from witrack.views import cdl_pins

LIB = "wt333"
HEIGHT = 3.33
LEF = gen_path(f"lef/{LIB}.lef")
# delay-line and TDC cells are instantiated by hand, never by synthesis (dont_use; this also
# keeps ABC from seeing their second outputs)
DONT_USE = ("dly_coarse", "dly_trim1", "dly_trim2", "tdc_tap")


def dont_use(cell: str, outputs: list[str]) -> bool:
    """Cells synthesis must not pick by itself: DONT_USE, and every cell with two or more
    outputs. ABC maps to single-output cells only and warns about each multi-output one it
    reads ("Detected 2 multi-output cells"); HA_1 and FA_1 come in through the adder map
    (verilog/maps/wt333_adders.v), which instantiates them whatever this flag says."""
    return cell in DONT_USE or len(outputs) > 1
WINDOW_STRETCH = (2, 4, 8)   # a cell whose slowest edges outlast the window is rerun longer;
                             # at x1 every cell's slowest slew at its largest load was cut off


# ---- cell facts -------------------------------------------------------------------------------
def widths(lef: Path = LEF) -> dict[str, float]:
    """Cell widths (um) from the library LEF's SIZE lines."""
    text = lef.read_text()
    out = {m.group(1): float(m.group(2)) for m in
           re.finditer(rf"MACRO {LIB}__(\S+).*?SIZE ([0-9.]+) BY", text, re.S)}
    if not out:
        raise ValueError(f"no MACRO ... SIZE in {lef}")
    return out


def drive(cell: str) -> int:
    """Drive strength from the cell name's _N suffix (the field's convention: buf_2, inv_4;
    1 without a suffix). It scales the load index so every cell's table spans its range."""
    m = re.search(r"_(\d+)$", cell)
    return int(m.group(1)) if m else 1


def pins(cell: str) -> tuple[list[str], list[str], list[str]]:
    """(inputs, outputs, power pins) in CDL order."""
    d = cdl_pins(ROOT / "cells" / f"{cell}.cdl", cell)
    ins = [p for p, v in d.items() if v == "INPUT"]
    outs = [p for p, v in d.items() if v == "OUTPUT"]
    pwr = [p for p in d if p in B.POWER]
    return ins, outs, pwr


def kind(logic: dict, ins: list[str]) -> str:
    """'antenna' (inputs, no function: DIODE), 'physical' (no signal pins), 'flop', 'tie' or
    'comb'."""
    f = logic["function"]
    if not f:
        return "antenna" if ins else "physical"
    if logic["flop"]:
        return "flop"
    if all(e.strip() in ("0", "1") for e in f.values()):
        return "tie"
    return "comb"


def loads_for(cell: str, outs: list[str]) -> dict[str, tuple[float, ...]]:
    return {o: tuple(round(l * drive(cell), 6) for l in B.LOADS_1X) for o in outs}


# ---- one job: a cell at a corner ----------------------------------------------------------------
def cpu_seconds() -> float:
    """CPU seconds of this process and of the children it has waited for (the ngspice runs)."""
    me, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + kids.ru_utime + kids.ru_stime


def characterise(cell: str, corner_name: str, workroot: Path) -> dict:
    """Every measurement of one cell at one corner, as a JSON-able dict. Its wall and CPU seconds
    (this worker and the ngspice runs it waited for) go with it, for `make bench` only: no figure
    of the Liberty depends on them."""
    t0, cpu0 = time.monotonic(), cpu_seconds()
    work = workroot / corner_name / cell
    logic = cells_mod.logic(cell)
    ins, outs, pwr = pins(cell)
    res: dict = {"cell": cell, "kind": kind(logic, ins), "inputs": ins, "outputs": outs, "power": pwr,
                 "logic": logic}
    if res["kind"] == "physical":
        return res
    if res["kind"] == "antenna":  # a pin capacitance and nothing else, like the kit's diode_2
        d = B.cap_deck(cell, B.CORNERS[corner_name], ins, {p: {} for p in ins}, [], {})
        res["caps"] = B.pin_caps(B.run_deck(d, work), d, ins)
        return res
    loads = loads_for(cell, outs)
    res["loads"] = loads
    for stretch in WINDOW_STRETCH:
        corner = dataclasses.replace(B.CORNERS[corner_name],
                                     window=B.CORNERS[corner_name].window * stretch)
        try:
            res.update(measure(cell, corner, ins, outs, logic, loads, work))
            break
        except B.MissingMeasurement as e:
            missed = e
            print(f"[liberty] {cell} {corner_name}: {e}; window x{stretch} too short", flush=True)
    else:
        raise RuntimeError(f"{cell} {corner_name}: edges do not settle within "
                           f"{WINDOW_STRETCH[-1]} x the corner window (last: {missed})")
    res["seconds"] = round(time.monotonic() - t0, 1)
    res["cpu_seconds"] = round(cpu_seconds() - cpu0, 1)
    print(f"[liberty] {cell} {corner_name} done in {res['seconds']} s ({res['cpu_seconds']} s CPU)", flush=True)
    return res


def measure(cell: str, corner: B.Corner, ins: list[str], outs: list[str], logic: dict,
            loads: dict[str, tuple[float, ...]], work: Path) -> dict:
    """All benches of one cell at one corner (window as given)."""
    corner_name = corner.name
    res: dict = {}
    if logic["flop"]:
        from witrack.characterise import seqbench
        res.update(seqbench.characterise(cell, corner, ins, outs, logic, loads, work))
    else:
        decks, tri_decks, comb, arc_list = [], [], [], []
        if ins:
            arc_list = B.arcs(logic["function"], ins, logic["three_state"])
            tri = logic["three_state"]
            # tri-state enable pins: their arcs are the enable/disable benches, not comb arcs
            en_pins = {p for e in tri.values() for p in B.support(e)}
            comb = [a for a in arc_list if a.pin not in en_pins]
            if any(len(a.conds) > 1 for a in comb):
                d = B.screen_deck(cell, corner, comb, loads)
                comb = B.slowest(B.timed(f"{cell} {corner_name} screening "
                                         f"{sum(len(a.conds) for a in comb)} conditions",
                                         B.run_deck, d, work), d, comb)
            comb_decks, keys = B.comb_decks(cell, corner, comb, loads)
            decks += comb_decks
            for o, en in tri.items():
                (te,) = B.support(en)
                (data,) = [p for p in ins if p != te]
                tri_decks.append((te, o, B.tristate_deck(cell, corner, data, te, o, loads[o])))
            decks += [d for *_, d in tri_decks]
            state = {p: first_state(arc_list, p, ins) for p in ins}
            # a three-state output's capacitance: measured while it is released
            released = {o: B.released_state(hiz, ins) for o, hiz in logic["three_state"].items()}
            cap_deck = B.cap_deck(cell, corner, ins, state, outs, loads, released)
            decks.append(cap_deck)
            quiet = B.quiet_states(logic["function"], ins, logic["three_state"])
            pow_deck = B.inpower_deck(cell, corner, quiet, outs, loads) if quiet else None
            if pow_deck:
                decks.append(pow_deck)
        leak_deck, vecs = B.leak_deck(cell, corner, ins)
        decks.append(leak_deck)
        m = {}
        for i, d in enumerate(decks):
            m.update(B.timed(f"{cell} {corner_name} deck {i + 1}/{len(decks)} ({d.title}, "
                             f"{len(d.parts)} instances in {len(d.chunks())} runs)", B.run_deck, d, work))
        if ins:
            res["arcs"] = [{"pin": a.pin, "out": a.out, "sense": a.sense, "type": "combinational",
                            "conds": [dict(c.side) for c in a.conds],
                            **{e: vars(t) for e, t in B.comb_tables(m, decks[0], a, i, keys, loads[a.out]).items()}}
                           for i, a in enumerate(comb)]
            for te, o, d in tri_decks:
                res["arcs"] += tristate_arcs(m, d, te, o, loads[o])
            res["caps"] = B.pin_caps(m, cap_deck, ins + list(logic["three_state"]))
            res["inpower"] = B.inpower_tables(m, pow_deck, quiet) if pow_deck else {}
        res["leakage"] = B.leakages(m, leak_deck, vecs)
    return res


def first_state(arc_list: list[B.Arc], pin: str, ins: list[str]) -> dict[str, int]:
    """Side inputs for the capacitance bench of `pin`: its first sensitising condition, or all
    low if the pin has no arc (trim pins)."""
    for a in arc_list:
        if a.pin == pin:
            return dict(a.conds[0].side)
    return {q: 0 for q in ins if q != pin}


def tristate_arcs(m: dict, d: B.Deck, te: str, out: str, loads: tuple[float, ...]) -> list[dict]:
    """The enable arc (delay, transition, internal energy of the enabling edges, windows
    settled) and the disable arc (delay only) of a three-state output."""
    vdd = d.corner.vdd
    for si in range(len(B.SLEWS)):
        for li in range(len(loads)):
            for nth, rail in ((1, vdd), (3, 0.0)):
                B.settled(m, d, f"e{si}l{li}", nth, rail, [f"e1_e{si}l{li}", f"e3_e{si}l{li}"],
                          d.corner.window)
    en = {"rise": B.Table([], [], []), "fall": B.Table([], [], [])}
    dis = {"rise": [], "fall": []}
    for si in range(len(B.SLEWS)):
        for e in en.values():
            e.delay.append([]), e.trans.append([]), e.energy.append([])
        dis["rise"].append([]), dis["fall"].append([])
        for li, cl in enumerate(loads):
            k = f"e{si}l{li}"
            for edge, nth in (("rise", 1), ("fall", 3)):
                t = en[edge]
                t.delay[-1].append(B.need(m, f"d{nth}_{k}", d.where))
                t.trans[-1].append(B.need(m, f"t{nth}_{k}", d.where))
                t.energy[-1].append(B.internal_energy(-vdd * B.need(m, f"e{nth}_{k}", d.where), cl, vdd))
            dis["fall"][-1].append(B.need(m, f"z0_z{si}", d.where))   # 1 -> Z
            dis["rise"][-1].append(B.need(m, f"z1_z{si}", d.where))   # 0 -> Z
    return [{"pin": te, "out": out, "sense": "positive_unate", "type": "three_state_enable",
             "conds": [], **{e: vars(t) for e, t in en.items()}},
            {"pin": te, "out": out, "sense": "negative_unate", "type": "three_state_disable",
             "conds": [], "rise": {"delay": dis["rise"]}, "fall": {"delay": dis["fall"]}}]


# ---- Liberty writer -----------------------------------------------------------------------------
def n(x: float) -> str:
    """Numbers in the file: 5 significant digits (deterministic text)."""
    return f"{x:.5g}"


def vec(xs) -> str:
    return ", ".join(n(x) for x in xs)


HEADER = """/* {lib}: witrack wt333 standard cells (SKY130, 3.33 um template), corner {corner}
 * (kit model section "{section}" of sky130.lib.spice, {temp:g} C, {vdd:.2f} V).
 * Written by witrack.characterise.liberty from ngspice on the Magic-extracted netlists with
 * parasitic C (build/wt333/pex). Nothing in this file is copied from the kit.
 * Measurement conventions:
 *  - inputs are linear ramps whose 20-80 % time is the table's input_net_transition;
 *    delays from 50 % in to 50 % out; transitions 20-80 % of VDD (slew_derate 1.0);
 *  - loads are lumped capacitors; index_2 of each output scaled by its drive (nfet width
 *    on the output / 0.42 um);
 *  - arcs on multi-input cells: every sensitising side-input vector is simulated at one mid
 *    point (input_net_transition index 4, load index 4); the slowest vector (rise + fall
 *    delay) of each sense is then simulated over the whole table, and a non-unate arc's
 *    delay and transition entries are the worse of its two senses, its internal_power
 *    entries their mean (the worse of two energy curves has a corner where they cross; the
 *    mean is the energy of an edge with both equally likely). For DLY_TRIM1/2 (T0/T1 are
 *    side inputs of A->X) this is the slowest trim setting. On a cell with two outputs (HA_1, FA_1) each
 *    output's arcs are found, screened and simulated on their own, the other output unloaded;
 *  - internal_power of an output (pJ per edge) = energy drawn from VPWR over the edge's
 *    window - C_load*VDD^2/2, on a rising and on a falling output alike (the kit's hd/hs
 *    convention: a rise reads about +C*VDD^2/2, a fall about -C*VDD^2/2; the STA tool adds
 *    C*VDD^2/2 per output transition, so a rise and a fall count the load's C*VDD^2 once);
 *    where the input edge switches several outputs (FA_1: SUM with every COUT edge), each
 *    output's internal_power holds an equal share, so the sum over the switching outputs (what
 *    an STA tool adds up) counts the edge's energy once;
 *  - every energy window (output arcs, enable arcs, input pins) ends only after the edge has
 *    settled: the output ends within {settle:g} % of VDD of its rail and the energy drawn from
 *    VPWR over the window's last quarter is at most {settle:g} % of the instance's (its rising
 *    and falling edge together; no internal node or output still charging from VPWR); windows
 *    are 2x the corner's {window:g} ns (constraint searches keep 1x), and a cell whose edges do
 *    not settle is rerun with windows 4x and 8x as long;
 *  - internal_power of an input pin (pJ per edge, power_in_7 indexed by the pin's slew) = energy
 *    drawn from VPWR over the pin's rising / falling edge in a state of the other inputs (and,
 *    in a flop, of Q) in which the edge switches no output, one group per such state with its
 *    `when` (flops: CLK with the next state equal to Q, data and enable pins with CLK held,
 *    clear/preset with Q already at its forced value); outputs on their smallest load. A pin
 *    whose every edge switches an output (INV's A, XOR's and FA_1's inputs, TDC_TAP's D) has
 *    none: its whole energy is in the output arcs' internal_power, and a group without a
 *    state would count it twice. EINV_1's TE has none either: its enabling edges are the
 *    three_state_enable arc's internal_power, its releasing edges (no output transition)
 *    are in no table, as in the kit's einvp cells;
 *  - leakage_power (nW) = VDD x VPWR current per static input state (flops: per synchronous
 *    input, CLK, clear/preset and stored state), each state held {hold:g} us (gmin {gmin}) and
 *    averaged over the last tenth; below gmin x VDD / 2 = {floor:g} A (the least a state with a
 *    channel path between the rails draws) written as 0; cell_leakage_power = mean over the states;
 *    TIEHI and TIELO leak 0: their one FET joins VPWR to the tie output only (TIEHI) or to a
 *    gate only (TIELO), so no channel path runs from VPWR to VGND; in the kit's FET models their
 *    VPWR current is the simulator's rounding (|I| at most 2.1e-17 A, either sign, 38 x below the
 *    floor). What such a cell leaks in silicon (the nwell-substrate junction from VPB, gate
 *    tunnelling) is in no device model of the kit's FETs, and the nwell junction is a VPB
 *    current, not VPWR's. The kit's conb_1 is no counterpart: it has no FET, it ties through
 *    two poly resistors (VPWR-HI, VGND-LO);
 *  - input capacitance = charge from the input source over one edge / VDD, at input slew
 *    {capslew} ns, smallest load (rise/fall separately); a three-state output's capacitance
 *    (EINV_1's Z) the same, driven while the cell releases it (TE = 0, A = 0);
 *  - three_state_disable (EINV_1 TE->Z): Z loaded by {rpull:g} kOhm to VDD/2 through a 0 V
 *    sense source, no load C; delay = TE 50 % until the current out of Z has fallen to
 *    {ifrac:g} % of its value at TE 50 % (cell_rise: 0->Z, cell_fall: 1->Z); the same value
 *    for every load (a disable is a gate event);
 *  - flops: CLK->Q and clear/preset->Q from 7 x 7 tables; constraints as noted in each
 *    flop cell.
 */
"""

SEQ_NOTE = ("/* constraints: 3 x 3 (CLK slew x input slew; pulse widths: 3 slews), each "
            "found by bisection ({iters} halvings, all searches of a cell and corner inside one "
            "ngspice run). Pass: Q crosses 50 % before CLK 50 % + {push} x its unconstrained "
            "CLK->Q delay (setup, hold, recovery) and ends right (hold); Q keeps the cleared / preset "
            "state (removal); Q ends at the captured / cleared value (minimum pulse widths, 50 %-50 % "
            "width). */")


class W:
    """An indenting text writer."""

    def __init__(self):
        self.lines: list[str] = []
        self.ind = 0

    def __call__(self, s: str):
        self.lines.append("    " * self.ind + s)

    def open(self, s: str):
        self(s + " {")
        self.ind += 1

    def close(self):
        self.ind -= 1
        self("}")


def table(w: W, name: str, template: str, idx1, idx2, rows):
    w.open(f"{name} (\"{template}\")")
    w(f"index_1 (\"{vec(idx1)}\");")
    if idx2 is not None:
        w(f"index_2 (\"{vec(idx2)}\");")
        w("values (" + ", \\".join(f"\n{'    ' * (w.ind + 1)}\"{vec(r)}\"" for r in rows) + ");")
    else:
        w(f"values (\"{vec(rows)}\");")
    w.close()


def pg_pins(w: W, pwr: list[str]):
    types = {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
             "VPB": ("nwell", None), "VNB": ("pwell", None)}
    for p in sorted(pwr):
        t, bias = types[p]
        w.open(f"pg_pin (\"{p}\")")
        w(f"pg_type : \"{t}\";")
        if bias and bias in pwr:
            w(f"related_bias_pin : \"{bias}\";")
        if not bias:
            w("physical_connection : \"device_layer\";")
        w(f"voltage_name : \"{p}\";")
        w.close()


def related(w: W):
    w("related_power_pin : \"VPWR\";")
    w("related_ground_pin : \"VGND\";")


def arc_group(w: W, arc: dict, slews, loads):
    w.open("timing ()")
    if any(arc["conds"]):
        w("/* side inputs: " + "; ".join(" ".join(f"{p}={v}" for p, v in sorted(c.items()))
                                          for c in arc["conds"]) + " */")
    w(f"related_pin : \"{arc['pin']}\";")
    w(f"timing_sense : \"{arc['sense']}\";")
    w(f"timing_type : \"{arc['type']}\";")
    s = [x for x in slews]
    for edge in ("rise", "fall"):
        t = arc.get(edge)
        if t:
            table(w, f"cell_{edge}", "del_7_7", s, loads, [[v * 1e9 for v in r] for r in t["delay"]])
            if "trans" in t:
                table(w, f"{edge}_transition", "del_7_7", s, loads, [[v * 1e9 for v in r] for r in t["trans"]])
            else:   # a released (high-impedance) output has no driven transition
                w.open(f"{edge}_transition (\"scalar\")")
                w("values (\"0\");")
                w.close()
    w.close()


def power_group(w: W, arc: dict, slews, loads):
    if "energy" not in arc.get("rise", {}):
        return
    w.open("internal_power ()")
    w(f"related_pin : \"{arc['pin']}\";")
    for edge in ("rise", "fall"):
        table(w, f"{edge}_power", "pwr_7_7", slews, loads, [[v * 1e12 for v in r] for r in arc[edge]["energy"]])
    w.close()


def input_power_group(w: W, g: dict, slews):
    """An input pin's internal_power in one quiet state (its `when`; none for a cell whose
    only other pin is this one's state-free case)."""
    w.open("internal_power ()")
    if g["when"]:
        w(f"when : \"{B.when(g['when'])}\";")
    for edge in ("rise", "fall"):
        table(w, f"{edge}_power", "power_in_7", slews, None, [v * 1e12 for v in g[edge]])
    w.close()


def cell_group(w: W, r: dict, width: float):
    cell, logic = r["cell"], r["logic"]
    w.open(f"cell (\"{LIB}__{cell}\")")
    w(f"area : {n(width * HEIGHT)};")
    if dont_use(cell, r["outputs"]):
        w("dont_use : true;")
    if r["kind"] == "tie":
        w("dont_touch : true;")
        w("dont_use : true;")
    if r["kind"] == "physical":
        w("dont_touch : true;")
        w("dont_use : true;")
    leak = r.get("leakage", [])
    if leak:
        w(f"cell_leakage_power : {n(sum(v for _, v in leak) / len(leak))};")
        for wh, v in leak:
            w.open("leakage_power ()")
            if wh:
                w(f"when : \"{wh}\";")
            w(f"value : {n(v)};")
            w.close()
    pg_pins(w, r["power"])
    if r["kind"] == "flop":
        f = logic["flop"]
        from witrack.characterise import seqbench
        w(SEQ_NOTE.format(iters=seqbench.ITERS, push=seqbench.PUSH))
        w.open("ff (\"IQ\", \"IQN\")")
        for key in ("clocked_on", "next_state", "clear", "preset"):
            if key in f:
                w(f"{key} : \"{f[key]}\";")
        w.close()
    slews = list(B.SLEWS)
    for p in r["inputs"]:
        w.open(f"pin (\"{p}\")")
        w("direction : \"input\";")
        cr, cf = r["caps"][p]
        w(f"capacitance : {n((cr + cf) / 2)};")
        w(f"rise_capacitance : {n(cr)};")
        w(f"fall_capacitance : {n(cf)};")
        if r["kind"] == "flop" and p == logic["flop"]["clocked_on"]:
            w("clock : true;")
        related(w)
        for g in r.get("inpower", {}).get(p, []):
            input_power_group(w, g, slews)
        for c in r.get("constraints", []):
            if c["pin"] == p:
                constraint_group(w, c)
        w.close()
    for o in r["outputs"]:
        w.open(f"pin (\"{o}\")")
        w("direction : \"output\";")
        w(f"function : \"{logic['function'][o]}\";")
        if o in logic["three_state"]:
            w(f"three_state : \"{logic['three_state'][o]}\";")
            cr, cf = r["caps"][o]
            w(f"capacitance : {n((cr + cf) / 2)};")
            w(f"rise_capacitance : {n(cr)};")
            w(f"fall_capacitance : {n(cf)};")
        related(w)
        if r["kind"] != "tie":
            loads = r["loads"][o]
            w(f"max_capacitance : {n(loads[-1])};")
            w(f"max_transition : {n(B.SLEWS[-1])};")
            for arc in r.get("arcs", []):
                if arc["out"] == o:
                    power_group(w, arc, slews, loads)
            for arc in r.get("arcs", []):
                if arc["out"] == o:
                    arc_group(w, arc, slews, loads)
        w.close()
    w.close()


def constraint_group(w: W, c: dict):
    w.open("timing ()")
    w(f"related_pin : \"{c['related']}\";")
    w(f"timing_type : \"{c['type']}\";")
    for edge in ("rise", "fall"):
        if edge in c:
            if c["type"] == "min_pulse_width":
                table(w, f"{edge}_constraint", "mpw_3", c["idx1"], None, [v * 1e9 for v in c[edge]])
            else:
                table(w, f"{edge}_constraint", "vio_3_3", c["idx1"], c["idx2"],
                      [[v * 1e9 for v in row] for row in c[edge]])
    w.close()


def liberty(results: list[dict], corner: B.Corner, width: dict[str, float]) -> str:
    name = f"{LIB}__{corner.name}"
    w = W()
    w.lines = HEADER.format(lib=name, corner=corner.name, section=corner.section, temp=corner.temp,
                            vdd=corner.vdd, capslew=B.SLEWS[B.CAP_SLEW], rpull=B.R_PULL / 1e3,
                            hold=B.LEAK_HOLD * 1e6, floor=floors.leak_floor(B.LEAK_OPTIONS, corner.vdd),
                            gmin=f"{floors.option(B.LEAK_OPTIONS, 'gmin'):g}",
                            ifrac=B.I_FRAC * 100, settle=B.SETTLE * 100,
                            window=corner.window * 1e9).splitlines()
    w.open(f"library (\"{name}\")")
    for s in ["technology (\"cmos\");", "delay_model : \"table_lookup\";",
              "time_unit : \"1ns\";", "voltage_unit : \"1V\";", "current_unit : \"1mA\";",
              "leakage_power_unit : \"1nW\";", "pulling_resistance_unit : \"1kohm\";",
              "capacitive_load_unit (1, \"pf\");",
              "input_threshold_pct_rise : 50;", "input_threshold_pct_fall : 50;",
              "output_threshold_pct_rise : 50;", "output_threshold_pct_fall : 50;",
              "slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_fall : 20;",
              "slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_fall : 80;",
              "slew_derate_from_library : 1;",
              "nom_process : 1;", f"nom_temperature : {n(corner.temp)};",
              f"nom_voltage : {n(corner.vdd)};",
              "default_max_transition : " + n(B.SLEWS[-1]) + ";",
              f"default_operating_conditions : \"{corner.name}\";"]:
        w(s)
    for v, val in (("VPWR", corner.vdd), ("VGND", 0), ("VPB", corner.vdd), ("VNB", 0)):
        w(f"voltage_map (\"{v}\", {n(val)});")
    w.open(f"operating_conditions (\"{corner.name}\")")
    w("process : 1;")
    w(f"temperature : {n(corner.temp)};")
    w(f"voltage : {n(corner.vdd)};")
    w("tree_type : \"balanced_tree\";")
    w.close()
    w.open("lu_table_template (\"del_7_7\")")
    w("variable_1 : \"input_net_transition\";")
    w("variable_2 : \"total_output_net_capacitance\";")
    w(f"index_1 (\"{vec(range(1, 8))}\");")
    w(f"index_2 (\"{vec(range(1, 8))}\");")
    w.close()
    w.open("power_lut_template (\"pwr_7_7\")")
    w("variable_1 : \"input_transition_time\";")
    w("variable_2 : \"total_output_net_capacitance\";")
    w(f"index_1 (\"{vec(range(1, 8))}\");")
    w(f"index_2 (\"{vec(range(1, 8))}\");")
    w.close()
    w.open("power_lut_template (\"power_in_7\")")
    w("variable_1 : \"input_transition_time\";")
    w(f"index_1 (\"{vec(range(1, 8))}\");")
    w.close()
    w.open("lu_table_template (\"vio_3_3\")")
    w("variable_1 : \"related_pin_transition\";")
    w("variable_2 : \"constrained_pin_transition\";")
    w("index_1 (\"1, 2, 3\");")
    w("index_2 (\"1, 2, 3\");")
    w.close()
    w.open("lu_table_template (\"mpw_3\")")
    w("variable_1 : \"related_pin_transition\";")
    w("index_1 (\"1, 2, 3\");")
    w.close()
    for r in sorted(results, key=lambda r: r["cell"]):
        w("")
        cell_group(w, r, width[r["cell"]])
    w.close()
    return "\n".join(l for l in w.lines if l.strip() or l == "") + "\n"


# ---- driver -------------------------------------------------------------------------------------
def jobs_cap() -> int:
    """Worker count: os.cpu_count(), capped by make's -jN (read from MAKEFLAGS) and by
    $WITRACK_JOBS when either is given."""
    caps = [os.cpu_count() or 1]
    env = os.environ.get("WITRACK_JOBS")
    if env is not None:
        if not env.isdigit() or int(env) < 1:
            raise ValueError(f"WITRACK_JOBS must be a positive integer, got {env!r}")
        caps.append(int(env))
    m = re.search(r"(?:^|\s)-j\s*(\d+)", os.environ.get("MAKEFLAGS", ""))
    if m:
        caps.append(int(m.group(1)))
    return max(1, min(caps))


def job_key(cell: str, corner_name: str) -> str:
    """Hash of everything a (cell, corner) result depends on: the extracted netlist, the cell
    script and CDL, and the characterisation code."""
    from witrack.characterise import flop, ngspice, pex_netlist, seqbench, sizing
    h = hashlib.sha256(corner_name.encode())
    for f in (pex_netlist(LIB, cell), ROOT / "cells" / f"{cell}.py", ROOT / "cells" / f"{cell}.cdl"):
        h.update(f.read_bytes())
    for mod in (B, seqbench, flop, sizing, floors, ngspice):
        h.update(inspect.getsource(mod).encode())
    for fn in (characterise, measure, first_state, tristate_arcs, pins, kind, loads_for, drive):
        h.update(inspect.getsource(fn).encode())   # not the Liberty writer: it reads results
    h.update(repr(WINDOW_STRETCH).encode())
    return h.hexdigest()


def _job(args):
    """One (cell, corner); the result is kept beside its decks under a hash of its inputs, so a
    rerun after a failure elsewhere redoes only what changed."""
    cell, corner_name, workroot = args
    cache = workroot / corner_name / cell / "result.json"
    key = job_key(cell, corner_name)
    if cache.exists():
        saved = json.loads(cache.read_text())
        if saved.get("key") == key:
            print(f"[liberty] {cell} {corner_name}: unchanged inputs, result reused", flush=True)
            return saved["result"]
    res = characterise(cell, corner_name, workroot)
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"key": key, "result": res}))
    return res


# slowest first, so the pool finishes evenly
ORDER = ("edff_1", "dffr_1", "tdc_tap", "dff_1", "dly_coarse", "mux2_1", "xor2_1", "einv_1")


def run(cells: list[str], corners: list[str], out: Path, workroot: Path) -> dict[str, Path]:
    for c in corners:
        if c not in B.CORNERS:
            raise ValueError(f"unknown corner {c!r}: {sorted(B.CORNERS)}")
    width = widths()
    missing = [c for c in cells if c not in width]
    if missing:
        raise ValueError(f"cells not in {LEF}: {missing}")
    todo = sorted(((c, k, workroot) for c in cells for k in corners),
                  key=lambda j: (ORDER.index(j[0]) if j[0] in ORDER else len(ORDER), j[0], j[1]))
    t0 = time.monotonic()
    nj = jobs_cap()
    print(f"[liberty] {len(todo)} jobs ({len(cells)} cells x {len(corners)} corners) on {nj} workers",
          flush=True)
    with ProcessPoolExecutor(nj) as pool:
        results = list(pool.map(_job, todo))
    out.mkdir(parents=True, exist_ok=True)
    paths = {}
    for k in corners:
        rs = [r for j, r in zip(todo, results) if j[1] == k]
        (workroot / f"{k}.json").write_text(json.dumps(rs, indent=0, sort_keys=True))
        p = out / f"{LIB}__{k}.lib"
        p.write_text(liberty(rs, B.CORNERS[k], width))
        paths[k] = p
    print(f"[liberty] wrote {', '.join(map(str, paths.values()))} in {time.monotonic() - t0:.1f} s",
          flush=True)
    return paths


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="witrack.characterise.liberty", description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=str(gen_path("lib")))
    ap.add_argument("--work", default=str(ROOT / "build" / LIB / "char"))
    ap.add_argument("--corner", action="append", help=f"default: all of {sorted(B.CORNERS)}")
    ap.add_argument("--cell", action="append", help="default: every cell")
    a = ap.parse_args(argv)
    run(a.cell or cells_mod.names(), a.corner or list(B.CORNERS), Path(a.out), Path(a.work))
    return 0


if __name__ == "__main__":
    cli.run(main)
