"""Guards on the wt333 Liberty files (build/gen/lib/wt333__<corner>.lib, written by
witrack.characterise.liberty, `make liberty`; the committed lib/ copies are compared with them by
tests/test_committed.py), run by CI:

- every cell in both corners;
- OpenSTA and Yosys (read_liberty, dfflibmap + abc -liberty) read both files with no warning;
- one arc per output of every cell with timing arcs is re-simulated at a table point with a deck
  written here (not the characterisation benches) on the extracted netlist, under every
  sensitising condition, and the slowest agrees within 10 %; a copy with one delay halved is
  caught by the same check;
- setup + hold > 0 for every flop;
- the tables behave physically: delays and transitions grow with load; a delay may fall with
  input slew only where the output edge is faster than the input ramp (the output crosses 50 %
  before the input does; the kit's hd Liberty has 54 such tables of 2684). Output transitions
  are not required to grow with input slew: a flop's Q edge or a buffered output does not see
  it (DFFR_1's CLK->Q fall transition is flat within 0.5 %); leakage at least the bench's
  floor (gmin x VDD / 2), 0 only for a cell without a channel path between the rails;
- power: no kink along load in any row of an output's internal_power (`power_kinks`, which the
  kit's hs tt file passes and today's committed files did not); internal_power on every input
  pin in every state of the other inputs (and Q) in which its edges switch no output, each
  with its `when`; capacitance on every three-state output; one arc's energy rebuilt from a
  transient written here (`energy_deck`) within 10 % of its table entry.
"""
from __future__ import annotations

import re
import shutil
import subprocess

import pytest

from witrack import ROOT, kit
from witrack.committed import gen_path
from witrack import cells as cells_mod
from witrack.characterise.engine import floors
from witrack.characterise.engine.corners import corner as corner_of, used_for
from witrack.characterise.engine.expr import evaluate, support, when
from witrack.characterise.engine.flop import parse
from witrack.characterise.engine.models import spice_setup
from witrack.characterise.engine.ports import pex_netlist, pex_ports
from witrack.characterise.engine.settings import LIBERTY as S
from witrack.characterise.liberty import bench, seqbench
from witrack.characterise.liberty.characterise import pins as char_pins

LIB = "wt333"
CORNERS = {k: (corner_of(k).section, corner_of(k).vdd, corner_of(k).temp) for k in used_for("liberty")}
BUILT = {k: gen_path(f"lib/{LIB}__{k}.lib") for k in CORNERS}
POINT = (3, 3)           # (slew, load) table indices re-simulated
TOL = 0.10


# ---- a small Liberty reader for our own files -------------------------------------------------
def groups(text: str, head: str) -> list[tuple[str, str]]:
    """(argument, body) of every `head (arg) { ... }` group at any depth in text."""
    out = []
    for m in re.finditer(rf"\b{head}\s*\(([^)]*)\)\s*{{", text):
        depth, i = 1, m.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
        out.append((m.group(1).strip().strip('"'), text[m.end():i - 1]))
    return out


def cells_of(text: str) -> dict[str, str]:
    return {a.removeprefix(f"{LIB}__"): b for a, b in groups(text, "cell")}


def nums(s: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+]?[0-9.]+(?:[eE][-+]?\d+)?", s)]


def table(body: str, name: str) -> tuple[list[float], list[float], list[list[float]]]:
    (_, t), = groups(body, name)[:1]
    i1 = nums(re.search(r"index_1\s*\(\"([^\"]*)\"", t).group(1))
    m2 = re.search(r"index_2\s*\(\"([^\"]*)\"", t)
    i2 = nums(m2.group(1)) if m2 else []
    rows = [nums(r) for r in re.findall(r"\"([^\"]*)\"", t.split("values", 1)[1])]
    return i1, i2, rows


def timing(cell_body: str, out: str, related: str, ttype: str) -> str:
    for arg, pin in groups(cell_body, "pin"):
        if arg == out:
            for _, t in groups(pin, "timing"):
                if f'related_pin : "{related}"' in t and f'timing_type : "{ttype}"' in t:
                    return t
    raise KeyError(f"no {ttype} arc {related}->{out}")


# ---- the arcs re-simulated per cell ------------------------------------------------------------
def chosen_arcs(cell: str) -> list[tuple[str, str, str, list[dict[str, int]]]]:
    """(related pin, output, timing_type, side-input conditions) of the arcs whose cell_rise is
    re-simulated: the first arc of every output (a cell with two outputs, HA_1 and FA_1, is
    checked on both), none for a cell without timing arcs (tie, tap, fill). The Liberty entry
    is the worst over the sensitising conditions, so the check takes the worst of them too:
    an arc built on a faster condition than the slowest shows up here."""
    lg = cells_mod.logic(cell)
    if lg["flop"]:
        return [(lg["flop"]["clocked_on"], "Q", "rising_edge", [])]
    f = {o: e for o, e in lg["function"].items() if e.strip() not in ("0", "1")}
    if not f:
        return []
    ins, _, _ = char_pins(cell)
    tri = {p for e in lg["three_state"].values() for p in support(e)}
    arcs = [a for a in bench.arcs(f, ins, lg["three_state"]) if a.pin not in tri]
    first = {}
    for a in arcs:
        first.setdefault(a.out, a)
    return [(a.pin, a.out, "combinational", [dict(c.side) for c in a.conds]) for a in first.values()]


def resim_deck(corner: str, points: dict[tuple[str, str], tuple[float, float]]
               ) -> tuple[str, dict[str, tuple[str, str]]]:
    """Every chosen arc at its table point (slew ns, load pF), one instance per sensitising
    condition, one transient: an output-rising edge, delay 50 % -> 50 %. Returns the deck and
    the (cell, output) of every measurement."""
    sec, vdd, temp = CORNERS[corner]
    L = [f"* liberty re-simulation {corner}", spice_setup(sec), f".temp {temp}",
         ".option nomod klu", f"Vdd vdd 0 {vdd}"]
    meas, keys = [], {}
    for cell in sorted({c for c, _ in points}):
        L.append(f".include {pex_netlist(LIB, cell)}")
    for (cell, out), (slew, load) in points.items():
        (pin, _, ttype, conds), = [a for a in chosen_arcs(cell) if a[1] == out]
        r = slew * 1e-9 / 0.6
        t0 = 1.0e-9
        lg = cells_mod.logic(cell)
        for ci, side in enumerate(conds or [{}]):
            k = f"i{len(keys)}"
            keys[f"d_{k}"] = (cell, out)
            conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
            if ttype == "rising_edge":
                fl = parse(lg["flop"], char_pins(cell)[0])
                clear = [a for a in fl.asyncs if a.kind == "clear"][:1]
                # Q = 0 from a clear pulse (data 1 throughout) or from a first CLK pulse with
                # the data 0; then the CLK edge at t0 captures 1: the CLK->Q rise
                for p, v in {**fl.idle(), **fl.capture(1)}.items():
                    conn[p] = "vdd" if v else "0"
                if clear:
                    a = clear[0]
                    lv = (a.active * vdd, (1 - a.active) * vdd)
                    L.append(f"Vr{k} r{k} 0 PWL(0 {lv[0]} 0.3n {lv[0]} 0.35n {lv[1]})")
                    L.append(f"Vi{k} i{k} 0 PWL(0 0 {t0} 0 {t0 + r} {vdd})")
                    conn[a.pin] = f"r{k}"
                else:
                    # the presetting pulse is 0.4 ns high, then 1.4 ns low with the data 1
                    # for 1.35 ns: above the ss min pulse widths and setup of every flop
                    t0 = 2.0e-9
                    L.append(f"Vd{k} d{k} 0 PWL(0 0 0.6n 0 0.65n {vdd})")
                    L.append(f"Vi{k} i{k} 0 PWL(0 0 0.1n 0 0.15n {vdd} 0.5n {vdd} 0.55n 0 "
                             f"{t0} 0 {t0 + r} {vdd})")
                    conn[fl.data] = f"d{k}"
                conn[pin] = f"i{k}"
                up = True
            else:
                v_lo = {**side, pin: 0}
                v_hi = {**side, pin: 1}
                up = evaluate(lg["function"][out], v_hi) > evaluate(lg["function"][out], v_lo)
                a, b = (0, vdd) if up else (vdd, 0)
                L.append(f"Vi{k} i{k} 0 PWL(0 {a} {t0} {a} {t0 + r} {b})")
                conn[pin] = f"i{k}"
                for p, v in side.items():
                    conn[p] = "vdd" if v else "0"
            conn[out] = f"o{k}"
            nodes = [conn.get(p, f"n{k}_{p}") for p in pex_ports(LIB, cell)]
            L += [f"X{k} {' '.join(nodes)} {LIB}__{cell}", f"C{k} o{k} 0 {load * 1e-12}"]
            # td: after any presetting CLK pulse, before the measured edge at t0
            meas.append(f"meas tran d_{k} trig v(i{k}) val={vdd / 2} {'rise' if up else 'fall'}=1 "
                        f"td=0.9n targ v(o{k}) val={vdd / 2} rise=1 td=0.9n")
    text = "\n".join(L + [".control", "tran 1p 8n 0 2p", *meas, "quit", ".endc", ".end", ""])
    return text, keys


def check(lib_text: str, sim: dict[tuple[str, str], dict[str, float]], corner: str) -> list[str]:
    """Arcs whose re-simulated delay differs from the Liberty cell_rise entry by > TOL, each
    named by cell, corner, arc and table point."""
    bad = []
    cells = cells_of(lib_text)
    for (cell, out), ds in sim.items():
        (pin, _, ttype, _), = [a for a in chosen_arcs(cell) if a[1] == out]
        i1, i2, rows = table(timing(cells[cell], out, pin, ttype), "cell_rise")
        lib = rows[POINT[0]][POINT[1]]
        got = max(ds.values()) * 1e9
        if abs(got - lib) > TOL * abs(lib):
            bad.append(f"{cell} {corner} {pin}->{out} cell_rise at {i1[POINT[0]]:g} ns, "
                       f"{i2[POINT[1]]:g} pF: simulated {got:.4g} ns, Liberty {lib:.4g} ns "
                       f"(more than {TOL:.0%} apart)")
    return bad


@pytest.fixture(scope="module")
def texts() -> dict[str, str]:
    for k, p in BUILT.items():
        assert p.exists(), f"{p} missing (make liberty)"
    return {k: p.read_text() for k, p in BUILT.items()}


@pytest.fixture(scope="module")
def resim(texts, tmp_path_factory) -> dict[str, dict[tuple[str, str], dict[str, float]]]:
    """{corner: {(cell, output): {instance: delay s}}}, both corners run in parallel."""
    work = tmp_path_factory.mktemp("resim")
    procs = {}
    for k, text in texts.items():
        cells = cells_of(text)
        pts = {}
        for c in cells_mod.names():
            if c not in cells:   # presence: test_every_cell_in_both_corners
                continue
            for pin, out, ttype, _ in chosen_arcs(c):
                i1, i2, _ = table(timing(cells[c], out, pin, ttype), "cell_rise")
                pts[c, out] = (i1[POINT[0]], i2[POINT[1]])
        run = work / k          # the corners run side by side: each in a folder of its own
        run.mkdir()
        sp = run / f"{k}.sp"
        deck, keys = resim_deck(k, pts)
        sp.write_text(deck)
        procs[k] = (subprocess.Popen([shutil.which("ngspice"), "-n", "-b", str(sp)], cwd=run,
                                     stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True), pts, keys)
    out = {}
    for k, (p, pts, keys) in procs.items():
        log, _ = p.communicate()
        assert p.returncode == 0, log[-2000:]
        m = {a: float(v) for a, v in re.findall(r"^(d_\S+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
        out[k] = {co: {a: v for a, v in m.items() if keys.get(a) == co} for co in pts}
        for co, ds in out[k].items():
            assert ds, f"{k}: no re-simulated delay for {co}"
    return out


# ---- tests ------------------------------------------------------------------------------------
def test_every_cell_in_both_corners(texts):
    for k, t in texts.items():
        assert sorted(cells_of(t)) == cells_mod.names(), k


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_every_output_has_its_function(corner, texts):
    """Each output pin's `function` is the cell script's FUNCTION (both of HA_1's and FA_1's)."""
    two = set()
    for cell, body in cells_of(texts[corner]).items():
        pins_ = dict(groups(body, "pin"))
        fs = cells_mod.logic(cell)["function"]
        for out, f in fs.items():
            assert f'function : "{f}";' in pins_[out], (cell, out)
        if len(fs) == 2:
            two.add(cell)
    assert {"ha_1", "fa_1", "dly_coarse"} <= two, two


def test_two_output_arcs():
    """FA_1: every input reaches both outputs; COUT positive unate, SUM non-unate; every COUT
    condition also switches SUM (its internal energy is shared by two), a SUM condition with
    the other two inputs equal switches SUM alone."""
    f = cells_mod.logic("fa_1")["function"]
    arcs = bench.arcs(f, ["A", "B", "CIN"], {})
    assert sorted((a.pin, a.out, a.sense) for a in arcs) == sorted(
        [(p, "COUT", "positive_unate") for p in ("A", "B", "CIN")]
        + [(p, "SUM", "non_unate") for p in ("A", "B", "CIN")])
    for a in arcs:
        for c in a.conds:
            side = dict(c.side)
            want = 2 if a.out == "COUT" or len(set(side.values())) == 2 else 1
            assert c.outputs == want, (a.pin, a.out, side, c.outputs)
    assert all(c.outputs == 1 for a in bench.arcs({"Y": "!(A & B)"}, ["A", "B"], {}) for c in a.conds)


def test_opensta_reads_without_warning(tmp_path):
    tcl = tmp_path / "read.tcl"
    tcl.write_text("".join(f"read_liberty {p}\n" for p in BUILT.values()))
    r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    log = r.stdout + r.stderr
    assert r.returncode == 0, log
    assert not re.search(r"warning|error", log, re.I), log


DESIGN = """
module top(input clk, input rst_n, input a, input b, input c, input s, output reg q, output y, output z);
  assign y = s ? (a ^ b) : ~(a & c);
  assign z = ~b;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0; else q <= y;
endmodule
"""


# ABC script for the mapping: Yosys's default liberty script minus `scorr` and `dretime`, which
# only act on latches and print "The network is combinational" for every network Yosys hands
# to ABC (whatever the library, the kit's included); `synth -noabc` likewise skips the generic
# ABC pass that prints the same.
ABC_SCRIPT = "strash\n&get -n\n&fraig -x\n&put\ndc2\nstrash\n&get -n\n&dch -f\n&nf\n&put\n"


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_yosys_maps_without_warning(corner, tmp_path):
    v = tmp_path / "top.v"
    v.write_text(DESIGN)
    script = tmp_path / "map.abc"
    script.write_text(ABC_SCRIPT)
    lib = BUILT[corner]
    ys = (f"read_liberty -lib {lib}; read_verilog {v}; synth -top top -noabc; "
          f"dfflibmap -liberty {lib}; abc -liberty {lib} -script {script}; opt_clean; "
          f"stat -liberty {lib}")
    r = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "y.log"), "-p", ys],
                       capture_output=True, text=True)
    log = (tmp_path / "y.log").read_text() if (tmp_path / "y.log").exists() else r.stdout + r.stderr
    assert r.returncode == 0, r.stderr[-3000:]
    assert "warning" not in log.lower(), "\n".join(l for l in log.splitlines() if "arning" in l)
    final = log.rsplit("Printing statistics", 1)[-1]          # the last `stat`
    cells = re.findall(rf"^\s+\d+\s+(?:[\d.]+\s+)?((?:\$|{LIB}__)\S+)\s*$", final, re.M)
    assert f"{LIB}__dffr_1" in cells, final
    assert all(c.startswith(f"{LIB}__") for c in cells), f"unmapped cells: {cells}"


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_resimulated_arc_within_10_percent(corner, texts, resim):
    assert check(texts[corner], resim[corner], corner) == []


def test_halved_delay_is_caught(texts, resim):
    """Planted fault: inv_1's cell_rise at the checked point halved in a copy of the file."""
    k = "tt_025C_1v80"
    text = texts[k]
    cells = cells_of(text)
    body = cells["inv_1"]
    t = timing(body, "Y", "A", "combinational")
    (_, cr), = groups(t, "cell_rise")[:1]
    rows = re.findall(r"\"([^\"]*)\"", cr.split("values", 1)[1])
    vals = rows[POINT[0]].split(", ")
    vals[POINT[1]] = f"{float(vals[POINT[1]]) / 2:.5g}"
    bad_cr = cr.replace(rows[POINT[0]], ", ".join(vals))
    bad = text.replace(body, body.replace(t, t.replace(cr, bad_cr)))
    assert bad != text
    assert check(text, resim[k], k) == []
    found = check(bad, resim[k], k)
    assert len(found) == 1 and found[0].startswith(f"inv_1 {k} A->Y cell_rise"), found


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_setup_hold_window_positive(corner, texts):
    n = 0
    for cell, body in cells_of(texts[corner]).items():
        if not cells_mod.logic(cell)["flop"]:
            continue
        for edge in ("rise_constraint", "fall_constraint"):
            _, _, s = table(timing(body, "D", "CLK", "setup_rising"), edge)
            _, _, h = table(timing(body, "D", "CLK", "hold_rising"), edge)
            for i in range(len(s)):
                for j in range(len(s[i])):
                    n += 1
                    assert s[i][j] + h[i][j] > 0, \
                        f"{cell} {corner} D {edge} [{i},{j}]: setup {s[i][j]} + hold {h[i][j]} ns"
    assert n > 0


# ---- against the fresh characterisation, and physical behaviour ---------------------------------


def delay_tables(text: str):
    """(cell, related pin, edge, slews, loads, delay rows, transition rows) of every timing arc
    with 7 x 7 tables (not the tri-state disable, whose output has no driven transition)."""
    for cell, body in cells_of(text).items():
        for _, t in groups(body, "timing"):
            if "three_state_disable" in t or "_constraint" in t:
                continue
            rp = re.search(r'related_pin : "(\w+)"', t).group(1)
            for edge in ("rise", "fall"):
                if not groups(t, f"cell_{edge}"):
                    continue
                i1, i2, d = table(t, f"cell_{edge}")
                _, _, tr = table(t, f"{edge}_transition")
                yield cell, rp, edge, i1, i2, d, tr


def physics(text: str) -> list[str]:
    bad = []
    for cell, rp, edge, i1, i2, d, tr in delay_tables(text):
        arc = f"{cell} {rp} {edge}"
        for i in range(len(i1)):
            if any(b <= a for a, b in zip(d[i], d[i][1:])):
                bad.append(f"{arc}: delay not increasing with load at slew {i1[i]}: {d[i]}")
            if any(b <= a for a, b in zip(tr[i], tr[i][1:])):
                bad.append(f"{arc}: transition not increasing with load at slew {i1[i]}: {tr[i]}")
        for j in range(len(i2)):
            for i in range(1, len(i1)):
                if d[i][j] <= d[i - 1][j] and not tr[i][j] < i1[i]:
                    bad.append(f"{arc}: delay falls from slew {i1[i - 1]} to {i1[i]} at load {i2[j]} "
                               f"although the output ({tr[i][j]} ns) is not faster than the input")
    return bad


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_tables_physical(corner, texts):
    bad = physics(texts[corner])
    assert bad == [], f"{corner}: " + "; ".join(bad)


def test_physics_catches_a_slow_small_slew(texts):
    """Planted fault: INV_1's fall delay at the smallest slew and the middle load made larger
    than at the next slew (an output this loaded is slower than the input ramp)."""
    text = texts["tt_025C_1v80"]
    body = cells_of(text)["inv_1"]
    t = timing(body, "Y", "A", "combinational")
    (_, cf), = groups(t, "cell_fall")[:1]
    rows = re.findall(r"\"([^\"]*)\"", cf.split("values", 1)[1])
    r0, r1 = [[float(x) for x in r.split(", ")] for r in rows[:2]]
    r0[3] = r1[3] * 1.5
    bad_cf = cf.replace(rows[0], ", ".join(f"{x:.5g}" for x in r0))
    bad = text.replace(body, body.replace(t, t.replace(cf, bad_cf)))
    found = physics(bad)
    assert physics(text) == [] and len(found) == 1 and found[0].startswith("inv_1 A fall: delay falls"), found


def no_dc_path_from_supply(cell: str) -> bool:
    """True if the cell has FETs and no chain of channels in the hand CDL leads from VPWR to
    another rail: VPWR reaches only gates (TIELO) or only a channel to an output that nothing
    else touches (TIEHI), so no channel can leak from it."""
    cdl = (ROOT / "cells" / f"{cell}.cdl").read_text()
    fets = [l.split() for l in cdl.splitlines() if l.upper().startswith("X") and "fet" in l]
    reach, grew = {"VPWR"}, True
    while grew:   # X d g s b model: a channel joins d and s
        new = {n for d in fets for a, b in ((d[1], d[3]), (d[3], d[1])) if a in reach for n in (b,)}
        grew = not new <= reach
        reach |= new
    return bool(fets) and "VGND" not in reach


def leakage_states(body: str) -> list[tuple[str, float]]:
    """(state, nW) of a cell: every leakage_power group (its `when`, or "no inputs" for a cell
    without any) and the cell_leakage_power (state "mean")."""
    out = []
    for _, g in groups(body, "leakage_power"):
        w = re.search(r'when : "([^"]*)";', g)
        v = float(re.search(r"value : ([-+0-9.eE]+);", g).group(1))
        out.append((w.group(1) if w else "no inputs", v))
    mean = re.search(r"cell_leakage_power : ([-+0-9.eE]+);", body)
    return out + ([("mean", float(mean.group(1)))] if mean else [])


def leak_floor_nw(corner: str) -> float:
    """nW: the leakage floor of the Liberty benches at `corner` (floors.leak_floor at the
    leakage deck's gmin, times VDD): gmin x VDD^2 / 2."""
    _, vdd, _ = CORNERS[corner]
    return floors.leak_floor(bench.LEAK_OPTIONS, vdd) * vdd * 1e9


def leak_problems(text: str, corner: str) -> list[str]:
    """Leakage figures that are not physical, each named by cell, corner and state: a cell with
    a channel path between the rails below the floor, a cell without one (TIEHI, TIELO) not 0."""
    floor = leak_floor_nw(corner)
    bad = []
    for cell, body in cells_of(text).items():
        zero = no_dc_path_from_supply(cell)
        for state, v in leakage_states(body):
            if not (v == 0 if zero else v >= floor):
                bad.append(f"{cell} {corner} {state}: leakage {v:g} nW, want "
                           + ("0 (no channel path between the rails)" if zero else
                              f">= gmin x VDD^2 / 2 = {floor:.3g} nW"))
    return bad


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_leakage_above_the_floor(corner, texts):
    """Every state of every cell leaks at least the bench's floor (floors.leak_floor: gmin x VDD
    / 2 at the leakage deck's gmin, the least a state with a channel path between the rails
    draws), except a cell with no such path: its leakage is 0. No value is negative."""
    assert leak_problems(texts[corner], corner) == []
    zero = {c for c in cells_mod.names() if no_dc_path_from_supply(c)}
    n = sum(len(leakage_states(b)) for b in cells_of(texts[corner]).values())
    assert n > 40 and zero == {"tiehi", "tielo"}, zero


def test_leakage_floor_catches_residue_written_as_a_figure():
    """Planted fault: INV_1's first state at a tenth of the floor (a residue written as a
    figure) and TIEHI's at the floor (a tie cell that leaks) are both caught, by cell, corner
    and state."""
    k = "tt_025C_1v80"
    text = BUILT[k].read_text()
    cells = cells_of(text)
    floor = leak_floor_nw(k)
    bad = text
    for cell, v in (("inv_1", floor / 10), ("tiehi", floor)):
        body = cells[cell]
        (_, g), = groups(body, "leakage_power")[:1]
        bad = bad.replace(body, body.replace(g, re.sub(r"value : [-+0-9.eE]+;", f"value : {v:.5g};", g)))
    found = leak_problems(bad, k)
    assert len(found) == 2 and found[0].startswith(f"inv_1 {k} !A: leakage") and \
        found[1].startswith(f"tiehi {k} no inputs: leakage"), found


# ---- power -------------------------------------------------------------------------------------
KIT_HS = kit.liberty("hs", "tt_025C_1v80")


def power_rows(text: str):
    """(cell, pin, related pin, edge, slew index, loads, values) of every row of every output
    internal_power table (the rows run along load). Read line by line: the kit's hs file is
    72 MB, too large for `groups`."""
    cell = pin = rel = None
    cur = None
    for line in text.splitlines():
        t = line.strip()
        m = re.match(r'(cell|pin) \("?([^")]+)"?\)', t)
        if m:
            if m.group(1) == "cell":
                cell = m.group(2).split("__")[-1]
            else:
                pin = m.group(2)
            continue
        m = re.match(r'related_pin : "(\w+)"', t)
        if m:
            rel = m.group(1)
        m = re.match(r"(rise|fall)_power \(", t)
        if m:
            cur = {"edge": m.group(1), "i2": None, "rows": [], "open": False}
            continue
        if cur is None:
            continue
        if t.startswith("index_2"):
            cur["i2"] = nums(t.split("(", 1)[1])
        elif t.startswith("values") or cur["open"]:
            cur["open"] = not t.endswith(");")
            cur["rows"] += [nums(v) for v in re.findall(r'"([^"]*)"', t)]
        elif t == "}":
            if cur["i2"]:
                for i, row in enumerate(cur["rows"]):
                    yield cell, pin, rel, cur["edge"], i, cur["i2"], row
            cur = None


def power_kinks(text: str, vdd: float) -> list[str]:
    """Kinks along load in the output internal_power rows. A point is a kink where it leaves
    the straight line through its two neighbours (the chord) by more than the bench's
    resolution of the three energies: each point is resolved to SETTLE (1 %) of the energy it
    stands for, C x VDD^2 of its load plus the table's own value (bench.settled: a window
    ends when what is left of the edge is below 1 %), so the chord of points j-1, j, j+1 may
    miss by res(j-1) + 2 res(j) + res(j+1). The chord test is blind to any term linear in the
    load, so it reads the kit's convention (E - C VDD^2 / 2) and ours alike. Triples with a
    zero load are left out: there the C x VDD^2 term of the resolution vanishes, and the kit's
    hs tables start at 0 pF (ours at 0.5 fF)."""
    bad = []
    f = S.settle
    for cell, pin, rel, edge, i, x, y in power_rows(text):
        res = [f * (c * vdd * vdd + abs(e)) for c, e in zip(x, y)]
        for j in range(1, len(x) - 1):
            if x[j - 1] <= 0:
                continue
            chord = y[j - 1] + (y[j + 1] - y[j - 1]) * (x[j] - x[j - 1]) / (x[j + 1] - x[j - 1])
            tol = res[j - 1] + 2 * res[j] + res[j + 1]
            if abs(y[j] - chord) > tol:
                bad.append(f"{cell} {rel}->{pin} {edge}_power slew index {i}: {y[j]:.5g} pJ at "
                           f"{x[j]:g} pF, chord of its neighbours {chord:.5g} (off by "
                           f"{abs(y[j] - chord):.3g} > {tol:.3g})")
    return bad


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_no_kink_in_power_rows(corner, texts):
    """No row of any output internal_power table has a kink (`power_kinks`)."""
    bad = power_kinks(texts[corner], CORNERS[corner][1])
    assert bad == [], f"{corner}: {len(bad)} kinks: " + "; ".join(bad)


def test_kink_check_passes_the_kit_and_catches_a_kink(texts):
    """The same check on the kit's hs tt Liberty finds nothing; a copy of our INV_1 with its
    largest-load rise_power entry at the slowest slew lowered by 10 % of C x VDD^2 (a window
    that closed early) is caught at that row."""
    assert KIT_HS.exists(), f"{KIT_HS} missing (FLOW_HOME)"
    hs = KIT_HS.read_text()
    assert sum(1 for _ in power_rows(hs)) > 10000
    assert power_kinks(hs, 1.8) == []
    k = "tt_025C_1v80"
    vdd = CORNERS[k][1]
    text = texts[k]
    body = cells_of(text)["inv_1"]
    (_, ip), = groups(dict(groups(body, "pin"))["Y"], "internal_power")[:1]
    (_, rp), = groups(ip, "rise_power")[:1]
    _, i2, rows = table(ip, "rise_power")
    row = list(rows[-1])
    row[-2] -= 0.10 * i2[-2] * vdd * vdd
    old_row = re.findall(r"\"([^\"]*)\"", rp.split("values", 1)[1])[-1]
    bad_rp = rp.replace(old_row, ", ".join(f"{v:.5g}" for v in row))
    bad = text.replace(body, body.replace(rp, bad_rp))
    assert bad != text
    found = power_kinks(bad, vdd)
    assert power_kinks(text, vdd) == [] and found and \
        all(f.startswith("inv_1 A->Y rise_power slew index 6") for f in found), found


def quiet_states(cell: str) -> dict[str, list[dict[str, int]]]:
    """{input pin: states in which its edges switch no output}, as the benches define them."""
    lg = cells_mod.logic(cell)
    ins, _, _ = char_pins(cell)
    if lg["flop"]:
        return seqbench.quiet_states(parse(lg["flop"], ins), ins, lg, "Q")
    return bench.quiet_states(lg["function"], ins, lg["three_state"])


def input_power(body: str, pin: str) -> dict[str, tuple[list[float], list[float]]]:
    """{when: (rise_power, fall_power)} of an input pin's internal_power groups."""
    out = {}
    for arg, g in groups(body, "pin"):
        if arg == pin:
            for _, ip in groups(g, "internal_power"):
                w = re.search(r'when : "([^"]*)";', ip)
                out[w.group(1) if w else ""] = (table(ip, "rise_power")[2][0], table(ip, "fall_power")[2][0])
    return out


# input pins that switch an output in every state: their whole energy is in the output arcs
ALWAYS_SWITCHING = {"inv", "buf", "clkbuf", "xor2", "xnor2", "fa", "ha", "dly"}


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_every_input_pin_has_internal_power(corner, texts):
    """Every input pin of every logic cell has an internal_power group, with its `when`, for
    each state of the other inputs (and Q) in which its edges switch no output, 7 slews each
    way; a pin without such a state (it switches an output in every state) has none, and those
    are only the pins of the inverters, buffers, XOR/XNOR, adders and the delay cells' data
    input, EINV_1's TE (it enables or releases Z) and TDC_TAP's D (DO follows it)."""
    missing, without = [], []
    n = 0
    for cell, body in cells_of(texts[corner]).items():
        lg = cells_mod.logic(cell)
        if not lg["function"] or all(e.strip() in ("0", "1") for e in lg["function"].values()):
            continue
        ins, _, _ = char_pins(cell)
        quiet = quiet_states(cell)
        for p in ins:
            got = input_power(body, p)
            want = {when(st) for st in quiet.get(p, [])}
            if not want:
                without.append(f"{cell}.{p}")
            if set(got) != want:
                missing.append(f"{cell}.{p}: when {sorted(got)}, want {sorted(want)}")
            for w, (r, f) in got.items():
                n += 1
                assert len(r) == len(f) == len(S.slews), (cell, p, w)
    assert missing == [], f"{corner}: " + "; ".join(missing)
    assert n > 100, n
    odd = [x for x in without if x.split("_")[0] not in ALWAYS_SWITCHING
           and x not in ("einv_1.TE", "tdc_tap.D")]
    assert odd == [], odd


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_flop_clock_power_when_q_holds(corner, texts):
    """DFF_1's CLK carries its energy in the two states where the edge keeps Q (D = Q), the
    D pin in every held state (CLK and Q), and the CLK energy is positive both ways."""
    body = cells_of(texts[corner])["dff_1"]
    clk = input_power(body, "CLK")
    assert set(clk) == {"D&Q", "!D&!Q"}, clk
    assert all(v > 0 for r, f in clk.values() for v in r + f), clk
    assert set(input_power(body, "D")) == {"CLK&Q", "CLK&!Q", "!CLK&Q", "!CLK&!Q"}


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_three_state_outputs_have_capacitance(corner, texts):
    """Every three-state output (EINV_1's Z) has capacitance, rise_capacitance and
    fall_capacitance, each between 0.1 fF and 20 fF, and enable and disable arcs."""
    n = 0
    for cell, body in cells_of(texts[corner]).items():
        for o in cells_mod.logic(cell)["three_state"]:
            n += 1
            pin = dict(groups(body, "pin"))[o]
            for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
                m = re.search(rf"\b{a} : ([-+0-9.eE]+);", pin)
                assert m and 1e-4 < float(m.group(1)) < 2e-2, (cell, o, a, m and m.group(1))
            assert "three_state_enable" in pin and "three_state_disable" in pin, (cell, o)
    assert n >= 1


ENERGY_ARC = ("xor2_1", "A", "X", (6, 6))
"""The arc whose energy is rebuilt: XOR2_1 A->X at the slowest slew and largest load, where
the committed tables had their worst kinks."""


def energy_deck(corner: str, slew: float, load: float) -> tuple[str, list[str]]:
    """A transient written here, not by the benches: one XOR2_1 per side-input value of B,
    its own VPWR source, A rising (X rises for B = 0, falls for B = 1) then falling 20 ns
    later; VPWR energy over 20 ns after each edge (long enough for any edge of the table)."""
    sec, vdd, temp = CORNERS[corner]
    cell, pin, out, _ = ENERGY_ARC
    r = slew * 1e-9 / 0.6
    t0, w = 1e-9, 20e-9
    L = [f"* energy re-simulation {corner}", spice_setup(sec), f".temp {temp}",
         ".option nomod klu", f".include {pex_netlist(LIB, cell)}", f"Vhi vhi 0 {vdd}"]
    meas, keys = [], []
    ins, _, _ = char_pins(cell)
    for b in (0, 1):
        k = f"b{b}"
        conn = {"VPWR": f"p{k}", "VPB": f"p{k}", "VGND": "0", "VNB": "0", pin: f"a{k}",
                "B": "vhi" if b else "0", out: f"x{k}"}
        L += [f"Vp{k} p{k} 0 {vdd}",
              f"Va{k} a{k} 0 PWL(0 0 {t0} 0 {t0 + r} {vdd} {t0 + w} {vdd} {t0 + w + r} 0)",
              f"X{k} {' '.join(conn.get(q, f'n{k}_{q}') for q in pex_ports(LIB, cell))} {LIB}__{cell}",
              f"C{k} x{k} 0 {load * 1e-12}"]
        meas += [f"meas tran e1_{k} integ i(vp{k}) from={t0} to={t0 + w}",
                 f"meas tran e2_{k} integ i(vp{k}) from={t0 + w} to={t0 + 2 * w}"]
        keys.append(k)
    text = "\n".join(L + [".control", f"tran 2p {t0 + 2 * w} 0 10p", *meas, "quit", ".endc", ".end", ""])
    return text, keys


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_energy_of_one_arc_from_a_transient(corner, texts, tmp_path):
    """XOR2_1 A->X rise_power and fall_power at the slowest slew and largest load, rebuilt from
    energy_deck: the VPWR energy of each output edge minus C x VDD^2 / 2 (the header's
    convention), the mean over the two side-input values as the table takes it, within 10 %."""
    cell, pin, out, (si, li) = ENERGY_ARC
    vdd = CORNERS[corner][1]
    body = cells_of(texts[corner])[cell]
    ip = [g for _, g in groups(dict(groups(body, "pin"))[out], "internal_power")
          if f'related_pin : "{pin}"' in g]
    assert len(ip) == 1, ip
    i1, i2, rise = table(ip[0], "rise_power")
    _, _, fall = table(ip[0], "fall_power")
    text, keys = energy_deck(corner, i1[si], i2[li])
    sp = tmp_path / "e.sp"
    sp.write_text(text)
    r = subprocess.run([shutil.which("ngspice"), "-n", "-b", str(sp)], stdin=subprocess.DEVNULL,
                       capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 0, r.stdout[-2000:]
    m = {a: float(v) for a, v in re.findall(r"^(e\d_b\d)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)}
    half = i2[li] * 1e-12 * vdd * vdd / 2
    # B = 0: A rising makes X rise (edge 1), A falling makes it fall; B = 1 the other way
    e = {"rise": -vdd * (m["e1_b0"] + m["e2_b1"]) / 2 - half,
         "fall": -vdd * (m["e2_b0"] + m["e1_b1"]) / 2 - half}
    for edge, tab in (("rise", rise), ("fall", fall)):
        lib = tab[si][li] * 1e-12
        assert abs(e[edge] - lib) <= TOL * abs(lib), \
            f"{cell} {corner} {pin}->{out} {edge}_power [{si},{li}]: transient {e[edge]:.4g} J, Liberty {lib:.4g} J"
