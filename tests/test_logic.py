"""Extracted-vs-Verilog logic check (witrack.characterise.proofs.logic).

The full check (every cell at the corners of use `logic`) is run by make (build/logic/<corner>/<cell>.json, target
reports/logic.md); these tests read its results and plant faults into copies of the views: each
fault must be caught by the same code that passes the real views."""
import json
import re
from pathlib import Path

from witrack import cells
from witrack.characterise.engine.corners import corner, used_for
from witrack.characterise.engine.ports import pex_netlist
from witrack.characterise.proofs import logic as L

TT = corner("tt_025C_1v80")


def results() -> list[dict]:
    out = []
    for k in used_for("logic"):
        for c in cells.names():
            f = L.result_path(k, c)
            if not f.exists():
                raise FileNotFoundError(f"{f} missing: run `make reports/logic.md` first")
            out.append(json.loads(f.read_text()))
    return out


def test_every_cell_passes_at_both_corners():
    bad = [f"{r['cell']} {r['corner']}: {r.get('mismatches') or r}" for r in results() if not r["pass"]]
    assert not bad, "\n".join(bad)


def test_every_logic_cell_simulated_every_vector():
    for r in results():
        if r["kind"] == "comb":
            assert r["steps"] == 2 ** len(r["inputs"]), r["cell"]
            assert {tuple(sorted(x["in"].items())) for x in r["rows"]} == {
                tuple(sorted(v.items())) for v, _ in L.vectors(r["cell"])}
        if r["kind"] == "flop":
            assert r["steps"] == len(L.vectors(r["cell"])), r["cell"]


def test_trim_load_nodes_found_and_reported():
    sw = {(r["cell"], r["corner"]): r["swings"] for r in results() if r["cell"].startswith("dly_trim")}
    for (cell, name), s in sw.items():
        assert sorted(x["switch"] for x in s.values()) == (["T0"] if cell == "dly_trim1" else ["T0", "T1"])
        vdd = corner(name).vdd
        for node, x in s.items():
            assert x["swing"] >= L.SWING_MIN * vdd, (
                f"{cell} {name} load node {x['cdl']} = {node} ({x['switch']} = 1): swing "
                f"{x['swing']:.3f} V < {L.SWING_MIN:.0%} of VDD {vdd:g} V")


def test_vectors_one_transition_per_step():
    for c in cells.names():
        if L.kind(c) in ("comb", "flop"):
            assert L.one_change_per_step([v for v, _ in L.vectors(c)]), c


def test_flop_sequence_covers_reset_capture_and_hold():
    notes = " | ".join(n for _, n in L.vectors("dffr_1"))
    for what in ("clear", "capture 1", "capture 0", "CLK low: hold", "CLK high: hold",
                 "asynchronous clear", "release"):
        assert what in notes


def test_flop_sequences_follow_the_flop_dict():
    """No clear: the first step (state unknown) is the only one not compared, then a capture;
    an enable: clock edges with it off hold Q."""
    seq = L.vectors("dff_1")
    assert [n for _, n in seq].count(L.UNKNOWN) == 1 and seq[0][1] == L.UNKNOWN
    assert seq[1][1] == "capture 1" and seq[1][0]["CLK"] == 1
    from witrack.characterise.engine.flop import parse
    fl = parse({"clocked_on": "CLK", "next_state": "(D&DE) | (IQ&!DE)"}, ["CLK", "D", "DE"])
    steps = L.flop_sequence(fl)
    assert L.one_change_per_step([v for v, _ in steps])
    off = [v for v, n in steps if n == "clock edge, disabled: hold"]
    assert off and all(v["DE"] == 0 and v["CLK"] == 1 for v in off)


def test_levels():
    assert L.level(0.1, 1.8, False) == "0" and L.level(1.7, 1.8, False) == "1"
    assert L.level(0.9, 1.8, False) == "x" and L.level(0.9, 1.8, True) == "z"
    assert L.level(0.6, 1.8, True) == "x"


# ---- planted faults ------------------------------------------------------------------------
def faulted_verilog(tmp: Path, cell: str, pattern: str, repl: str) -> Path:
    """A copy of verilog/wt333.v with one regex substitution inside the cell's module."""
    text = L.VERILOG.read_text()
    mod = re.search(rf"module {L.LIB}__{cell} \(.*?endmodule", text, re.S)
    assert mod and re.search(pattern, mod.group(0)), f"{pattern!r} not in the {cell} module"
    out = tmp / "faulted.v"
    out.write_text(text[:mod.start()] + re.sub(pattern, repl, mod.group(0), count=1) + text[mod.end():])
    return out


def test_inverted_verilog_output_is_caught(tmp_path):
    v = faulted_verilog(tmp_path, "mux2_1", r"assign X = (.*);", r"assign X = ~(\1);")
    r = L.check_logic("mux2_1", TT, tmp_path / "run", verilog=v)
    assert not r["pass"] and len(r["mismatches"]) == r["steps"]


def test_flop_model_on_wrong_clock_edge_is_caught(tmp_path):
    v = faulted_verilog(tmp_path, "dffr_1", "posedge CLK or", "negedge CLK or")
    r = L.check_logic("dffr_1", TT, tmp_path / "run", verilog=v)
    assert not r["pass"] and r["mismatches"]


def test_swapped_pins_in_extracted_netlist_are_caught(tmp_path):
    """mux2_1 with the nets S and A0 swapped inside the extracted subcircuit (its port line
    unchanged): the S pin now drives the A0 transistors and vice versa."""
    src = pex_netlist(L.LIB, "mux2_1").read_text().splitlines()
    swap = {"S": "A0", "A0": "S"}
    body = [ln if ln.startswith(".subckt") else " ".join(swap.get(w, w) for w in ln.split(" "))
            for ln in src]
    assert body != src
    net = tmp_path / "mux2_1_swapped.spice"
    net.write_text("\n".join(body) + "\n")
    r = L.check_logic("mux2_1", TT, tmp_path / "run", netlist=net)
    assert not r["pass"] and r["mismatches"]
    ok = L.check_logic("mux2_1", TT, tmp_path / "control")
    assert ok["pass"], "the unswapped netlist must pass (control)"


def test_device_in_fill_netlist_is_caught(tmp_path):
    src = pex_netlist(L.LIB, "fill_1").read_text()
    net = tmp_path / "fill_1.spice"
    net.write_text(src.replace(".ends", "X0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"))
    assert L.check_physical("fill_1", TT, net)["pass"] is False
    assert L.check_physical("fill_1", TT)["pass"] is True


def test_shorted_power_in_tap_netlist_is_caught(tmp_path):
    src = pex_netlist(L.LIB, "tap").read_text()
    net = tmp_path / "tap.spice"
    net.write_text(re.sub(r"^(\.subckt \S+) VGND VPWR", r"\1 VGND", src, flags=re.M))
    assert L.check_physical("tap", TT, net)["pass"] is False


def test_antenna_diode_faults_are_caught(tmp_path):
    """DIODE: an extra nfet beside the diode, and the diode turned round (anode on the pin):
    both fail; the extracted netlist itself passes (control)."""
    assert L.kind("diode") == "antenna"
    ok = L.check_antenna("diode", TT, tmp_path / "control")
    assert ok["pass"] and ok["one_diode"] and ok["i_fwd_a"] >= L.I_FWD_MIN, ok
    src = pex_netlist(L.LIB, "diode").read_text()
    extra = tmp_path / "extra.spice"
    extra.write_text(src.replace(".ends", "X9 VGND DIODE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"))
    r = L.check_antenna("diode", TT, tmp_path / "extra", extra)
    assert not r["pass"] and not r["one_diode"], r
    turned = tmp_path / "turned.spice"
    turned.write_text(re.sub(r"^(X\S*) VNB DIODE ", r"\1 DIODE VNB ", src, flags=re.M))
    assert turned.read_text() != src
    r = L.check_antenna("diode", TT, tmp_path / "turned", turned)
    assert not r["pass"] and r["i_fwd_a"] < L.I_FWD_MIN, r
