"""The Liberty writer: one corner's file from the characterisation's results.

It reads only the results (per-cell dicts, as the job pool returns them), the corner, the
settings record and the conventions the benches report (`characterise.conventions`), never a
bench's module: what the header says is what the benches measured with.
"""
from __future__ import annotations

from witrack.characterise.engine.corners import Corner
from witrack.characterise.engine.expr import when
from witrack.characterise.engine.settings import LIBERTY as S

LIB = "wt333"
# delay-line and TDC cells are instantiated in a block netlist directly, never by synthesis (dont_use; this also
# keeps ABC from seeing their second outputs)
DONT_USE = ("dly_coarse", "dly_trim1", "dly_trim2", "tdc_tap")


def dont_use(cell: str, outputs: list[str]) -> bool:
    """Cells synthesis must not pick by itself: DONT_USE, and every cell with two or more
    outputs. ABC maps to single-output cells only and warns about each multi-output one it
    reads ("Detected 2 multi-output cells"); HA_1 and FA_1 come in through the adder map
    (verilog/maps/wt333_adders.v), which instantiates them whatever this flag says."""
    return cell in DONT_USE or len(outputs) > 1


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
 *    the supply over the window's last quarter is at most {settle:g} % of the point's (its rising
 *    and falling edge together; no internal node or output still charging). Each point is a
 *    transient of its own on one instance of the cell, from the DC state of its input vector
 *    (the inputs held before it); an output edge's transient stops once the output is within
 *    {settle:g} % of its rail, its window is set from that time (1.53 x it, and no shorter than
 *    the input ramp's 1.53 x) and the same transient goes on to the window's end; a window
 *    that has not settled is doubled, at most 3 times. Each point's largest time step is a
 *    tenth of the output transition predicted from the same row's smaller loads, at most
 *    20 ps; input ramps have breakpoints at every sixth of their length (flops: CLK->Q and
 *    clear/preset->Q the same, after a preset sequence that stores the opposite state; input
 *    pins from a first window of a quarter of the corner's {window:g} ns, doubled while it has not
 *    settled); capacitance benches keep windows of 2x the corner's (4x, 8x for a cell whose
 *    edges do not settle), constraint searches 1x;
 *  - three_state_enable (EINV_1 TE->Z): Z driven to the opposite value (TE on, DATA), TE off
 *    and DATA changed 0.3 ns apart (Z released, holding its charge), TE on at the table's slew
 *    0.3 ns later: delay, transition and internal_power as an output arc's;
 *  - internal_power of an input pin (pJ per edge, power_in_7 indexed by the pin's slew) = energy
 *    drawn from the supply over the pin's rising / falling edge, less the final state's static
 *    current times the window (the DC operating point's current; a flop's: its held state's
 *    leakage), so that an entry does not grow with its window (that current is the state's
 *    leakage, given apart), in a state of
 *    the other inputs (and, in a flop, of Q) in which the edge switches no output, one group per
 *    such state with its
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
            "found by bisection down to {res:g} ps, its first bracket predicted from the table's "
            "neighbouring points where they are known. Pass: Q crosses 50 % before CLK 50 % + {push} x its unconstrained "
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
        w(f"when : \"{when(g['when'])}\";")
    for edge in ("rise", "fall"):
        table(w, f"{edge}_power", "power_in_7", slews, None, [v * 1e12 for v in g[edge]])
    w.close()


def cell_group(w: W, r: dict, size: tuple[float, float], conv: dict):
    cell, logic = r["cell"], r["logic"]
    w.open(f"cell (\"{LIB}__{cell}\")")
    w(f"area : {n(size[0] * size[1])};")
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
        w(SEQ_NOTE.format(**conv))
        w.open("ff (\"IQ\", \"IQN\")")
        for key in ("clocked_on", "next_state", "clear", "preset"):
            if key in f:
                w(f"{key} : \"{f[key]}\";")
        w.close()
    slews = list(S.slews)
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
            w(f"max_transition : {n(S.slews[-1])};")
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


def liberty(results: list[dict], corner: Corner, size: dict[str, tuple[float, float]],
            conv: dict) -> str:
    """The Liberty text of one corner: `size` is each cell's (width, height) in um from the
    LEF, `conv` the benches' conventions (characterise.conventions) the header states."""
    name = f"{LIB}__{corner.name}"
    w = W()
    w.lines = HEADER.format(lib=name, corner=corner.name, section=corner.section, temp=corner.temp,
                            vdd=corner.vdd, **conv).splitlines()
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
              "default_max_transition : " + n(S.slews[-1]) + ";",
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
        cell_group(w, r, size[r["cell"]], conv)
    w.close()
    return "\n".join(l for l in w.lines if l.strip() or l == "") + "\n"


