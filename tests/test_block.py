"""The routed demo block (build/block, made by `make reports/block.md`): its sign-off figures,
the use of every row cell, the importance report's agreement with the netlist, and planted
faults that the block-level checks must catch. The faults damage COPIES of the built block's
netlists or GDS (no re-route); each runs the undamaged input as a control first, so a pass
means the fault, not the block, was caught.
"""
import json
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from witrack import ROOT, block, importance
from witrack.committed import gen_path
from witrack.retarget import retarget
from witrack.signoff import klayout_drc, layout, magic

OUT = block.OUT
SO = OUT / "signoff.json"


@pytest.fixture(scope="module")
def signoff() -> dict:
    if not SO.exists():
        raise FileNotFoundError(f"{SO} missing: run `make reports/block.md` first")
    return json.loads(SO.read_text())


def netlist_counts() -> Counter:
    """Instances per cell in the powered final Verilog, counted independently of the odb dump."""
    text = (OUT / "demo_pwr.v").read_text()
    return Counter(m.group(1) for m in re.finditer(rf"^\s*{block.LIB}__(\w+)\s+\S+\s*\(", text, re.M))


# ---- figures of the real block ----------------------------------------------------------------
def test_route_drc_zero(signoff):
    assert signoff["route_drc"] == 0


def test_merged_gds_has_routing_on_sky130_layers(signoff):
    assert signoff["layers"]["pass"], signoff["layers"]
    assert {"met1", "met2", "met3"} <= set(signoff["layers"]["routing_layers"])


def test_magic_and_klayout_drc_zero(signoff):
    assert signoff["magic_drc"]["count"] == 0 and signoff["magic_drc"]["pass"]
    assert signoff["klayout_drc"]["count"] == 0 and signoff["klayout_drc"]["pass"]


def test_lvs_matches_uniquely(signoff):
    lvs = signoff["lvs"]
    assert lvs["pass"] and lvs["match_uniquely"]
    assert lvs["devices"][0] == lvs["devices"][1] > 0


def test_sta_reads_both_corners(signoff):
    """Both corners read and link; the sign-off corner with no warning at all; at another corner
    the only warnings allowed are black boxes for cells that its Liberty really lacks (reported
    as incomplete in reports/block.md, not as a pass)."""
    assert set(signoff["sta"]) == set(block.CORNERS)
    assert not signoff["sta"][block.SIGNOFF_CORNER]["warnings"]
    for corner, s in signoff["sta"].items():
        assert s.get("read"), f"{corner}: {s}"
        assert not s["errors"]
        lib_text = block.CORNERS[corner].read_text()
        for b in s["black_boxes"]:
            assert f"cell ({b})" not in lib_text and f'cell ("{b}")' not in lib_text, (corner, b)
        assert len(s["warnings"]) == sum(1 for w in s["warnings"] if "not found" in w), s["warnings"]


def test_antenna_check_zero_with_our_diode_named(signoff):
    """OpenROAD's antenna check of the final odb finds nothing, on hundreds of checked ratios
    (the LEF's gate areas make every gate count); every layer's worst ratio is under its limit;
    the flow's repair_antennas named our diode in global and detailed routing."""
    a = signoff["antenna"]
    assert a["pass"] and a["violations"] == 0 and a["net_violations"] == 0, a
    assert a["checked"] > 100, a["checked"]
    assert {"mcon", "met1", "met2"} <= set(a["worst"]), a["worst"]
    for layer, w in a["worst"].items():
        assert 0 < w["ratio"] < w["limit"], (layer, w)
    for stage, f in a["flow"].items():
        assert set(f["named"]) == {f"{block.LIB}__diode"} and f["found"], (stage, f)
    assert block.antenna_cells() == ["diode"] and "diode" not in block.row_cells()
    text = gen_path("reports/block.md").read_text()
    assert "## Antenna" in text and f"| global route | {block.LIB}__diode |" in text
    for layer, w in a["worst"].items():
        assert f"| {layer} | {w['ratio']:.2f} | {w['limit']:.2f} |" in text


ANTENNA_FAULT = """read_db {odb}
foreach n [[ord::get_db_block] getNets] {{ $n setDoNotTouch 0 }}
foreach i [[ord::get_db_block] getInsts] {{ $i setDoNotTouch 0 }}
{lower}
puts "BEFORE [check_antennas]"
repair_antennas {diode}
set n 0
foreach i [[ord::get_db_block] getInsts] {{ if {{[[$i getMaster] getName] eq "{diode}"}} {{ incr n }} }}
puts "DIODES $n"
puts "AFTER [check_antennas]"
"""


@pytest.mark.parametrize("fault", [False, True])
def test_lowered_ratio_is_repaired_with_our_diode(fault, signoff, tmp_path):
    """The routed block before fill (5_2_route.odb) with the side-area ratio limit of its most
    loaded metal layer lowered to half that layer's worst ratio: the check finds violations and
    repair_antennas clears them by placing wt333__diode; with the real limits (control) nothing
    is found and nothing placed."""
    import subprocess
    metals = {k: w for k, w in signoff["antenna"]["worst"].items() if k.startswith("met") and "Side" in w["kind"]}
    layer, w = max(metals.items(), key=lambda kw: kw[1]["ratio"] / kw[1]["limit"])
    lower = "" if not fault else (
        f"set r [[[[ord::get_db] getTech] findLayer {layer}] getDefaultAntennaRule]\n"
        f"$r setPSR {w['ratio'] / 2:.2f}\n$r setDiffPSR {w['ratio'] / 2:.2f}")
    tcl = tmp_path / "fault.tcl"
    tcl.write_text(ANTENNA_FAULT.format(odb=block.DEMO.results / "5_2_route.odb", lower=lower,
                                        diode=f"{block.LIB}__diode"))
    out = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], stdin=subprocess.DEVNULL,
                         capture_output=True, text=True, cwd=tmp_path).stdout
    got = {k: int(v) for k, v in re.findall(r"^(BEFORE|DIODES|AFTER) (\d+)$", out, re.M)}
    assert set(got) == {"BEFORE", "DIODES", "AFTER"}, out[-2000:]
    if not fault:
        assert got == {"BEFORE": 0, "DIODES": 0, "AFTER": 0}, got
    else:
        assert got["BEFORE"] > 0 and got["DIODES"] > 0 and got["AFTER"] == 0, (layer, w, got)


def test_every_row_cell_instantiated(signoff):
    counts = netlist_counts()
    missing = [c for c in block.row_cells() if counts[c] == 0]
    assert not missing, f"row cells not in the routed block: {missing}"
    assert counts["tap"] > 0 and any(counts[c] for c in counts if c.startswith("fill_"))


def test_odb_counts_equal_netlist_counts(signoff):
    odb = {k.removeprefix(f"{block.LIB}__"): v for k, v in signoff["odb"]["instances"].items()}
    assert odb == dict(netlist_counts())


def test_importance_report_matches_netlist():
    """Every row of reports/importance.md: use = netlist count, importance = use x LEF area."""
    counts, area = netlist_counts(), block.cell_areas()
    text = gen_path("reports/importance.md").read_text()
    rows = re.findall(r"^\| (\d+) \| (\w+) \| (\d+) \| ([0-9.]+) \| ([0-9.]+) \|", text, re.M)
    assert {r[1] for r in rows} == set(block.row_cells())
    for _, cell, use, a, imp in rows:
        assert int(use) == counts[cell], cell
        assert float(a) == pytest.approx(area[cell], abs=0.01)
        assert float(imp) == pytest.approx(counts[cell] * area[cell], abs=0.05)
    imps = [float(r[4]) for r in rows]
    assert imps == sorted(imps, reverse=True)
    assert "/ INV_1" in text and "/ top" in text and "80 %" in text and "weighted by importance" in text


def test_importance_normalisations():
    rows = importance.table({"inv_1": 4, "dffr_1": 2, "buf_2": 0}, {"inv_1": 2.0, "dffr_1": 10.0, "buf_2": 3.0})
    assert [r["cell"] for r in rows] == ["dffr_1", "inv_1", "buf_2"]
    assert rows[0]["imp_inv"] == pytest.approx(2.5) and rows[0]["imp_top"] == 1.0
    assert rows[1]["use_top"] == 1.0 and rows[0]["use_inv"] == pytest.approx(0.5)
    p = importance.pareto([r for r in rows if r["use"]], "importance")
    assert p["top20_types"] == 1 and p["top20_share"] == pytest.approx(20 / 28)


def test_importance_kit_ratio():
    """The importance-weighted area against the kit twins: sum of use x width, cells without a
    twin left out, and the report states the ratio this gives on today's figures."""
    kr = importance.kit_ratio({"inv_1": 4, "dffr_1": 1, "dly_trim1": 3, "buf_2": 0},
                              {"inv_1": (1.44, 1.44), "dffr_1": (12.0, 11.52), "dly_trim1": (3.36, 3.36),
                               "buf_2": (2.4, 2.4)}, {"inv_1": 1.44, "dffr_1": 11.04, "buf_2": 2.4})
    assert kr["ratio"] == pytest.approx((4 * 1.44 + 11.52) / (4 * 1.44 + 11.04)) and kr["no_twin"] == ["dly_trim1"]
    use, w, kit = importance.counts(), importance.widths(), importance.kit_widths()
    want = importance.kit_ratio(use, w, kit)["ratio"]
    text = gen_path("reports/importance.md").read_text()
    assert f"= **{want:.3f}** over the" in text


# ---- planted faults ------------------------------------------------------------------------
def swapped_mux_verilog(tmp: Path) -> Path:
    """Powered Verilog with one MUX2_1's select and data-0 nets exchanged."""
    text = (OUT / "demo_pwr.v").read_text()
    m = re.search(rf"{block.LIB}__mux2_1\s+\S+\s*\((.*?)\);", text, re.S)
    body = m.group(1)
    s = re.search(r"\.S\(([^()]*)\)", body).group(1)
    a0 = re.search(r"\.A0\(([^()]*)\)", body).group(1)
    new = body.replace(f".S({s})", "@S@").replace(f".A0({a0})", f".A0({s})").replace("@S@", f".S({a0})")
    assert new != body
    out = tmp / "demo_pwr.v"
    out.write_text(text[:m.start(1)] + new + text[m.end(1):])
    return out


def test_block_lvs_catches_mux_select_data_swap(tmp_path):
    ext, cells = OUT / "demo_extracted.spice", block.schematic()
    assert block.block_lvs(ext, OUT / "demo_pwr.v", cells)["pass"]  # control
    assert not block.block_lvs(ext, swapped_mux_verilog(tmp_path), cells)["pass"]


def test_block_lvs_catches_delay_stage_internal_node_cut(tmp_path):
    """DLY_TRIM2's internal node N (the one the trim loads switch onto) cut between its driver
    and its load in the schematic the block is compared with."""
    cells = block.schematic()
    text = cells.read_text()
    start = text.index(f".subckt {block.LIB}__dly_trim2 ")
    end = text.index(".ends", start)
    sub = text[start:end].splitlines()
    i = next(k for k, l in enumerate(sub) if l.startswith("X") and " N " in f" {l} ")
    sub[i] = " ".join("N_cut" if t == "N" else t for t in sub[i].split())
    cut = tmp_path / "cells.spice"
    cut.write_text(text[:start] + "\n".join(sub) + "\n" + text[end:])
    ext = OUT / "demo_extracted.spice"
    assert block.block_lvs(ext, OUT / "demo_pwr.v", cells)["pass"]  # control
    assert not block.block_lvs(ext, OUT / "demo_pwr.v", cut)["pass"]


def test_block_lvs_catches_cut_ring_in_layout(tmp_path):
    """The extracted block with one DCO ring net split at one of its pins (an open in the route)."""
    ext = (OUT / "demo_extracted.spice").read_text()
    lines = ext.splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith("X") and "dly_trim2" in l)
    toks = lines[i].split()
    j = next(k for k, t in enumerate(toks[1:], 1) if t not in ("VDD", "VSS"))
    toks[j] = toks[j] + "_open"
    lines[i] = " ".join(toks)
    bad = tmp_path / "ext.spice"
    bad.write_text("\n".join(lines) + "\n")
    assert block.block_lvs(OUT / "demo_extracted.spice", OUT / "demo_pwr.v", block.schematic())["pass"]  # control
    assert not block.block_lvs(bad, OUT / "demo_pwr.v", block.schematic())["pass"]


# cells whose met1 spacing binds in compaction (MUX2_1's met1 runs sit in separate rows since
# its redraw, so a halved m1.2 leaves it clean; XNOR2_1 took its place)
MET1_CELLS = ["xor2_1", "xnor2_1", "dly_trim2"]


@pytest.fixture(scope="module")
def lowered_met1(tmp_path_factory) -> Path:
    """Cells with met1 retargeted again under a rule table whose met1 spacing m1.2 is halved."""
    d = tmp_path_factory.mktemp("m1")
    table = (ROOT / "rules" / "sky130.yaml").read_text()
    lowered = re.sub(r"^m1\.2: 0\.14\b", "m1.2: 0.07", table, flags=re.M)
    assert lowered != table
    (d / "rules.yaml").write_text(lowered)
    for c in MET1_CELLS:
        retarget(c, "wt272", block.LIB, rules_path=d / "rules.yaml", out_dir=d)
    return d


@pytest.mark.parametrize("cell", MET1_CELLS)
def test_lowered_met1_spacing_fails_drc_on_rebuilt_cell(lowered_met1, cell):
    name = f"{block.LIB}__{cell}"
    tap = ROOT / "build" / block.LIB / "gds" / f"{block.LIB}__tap.gds"
    gds = layout.tapped(lowered_met1 / f"{name}.gds", tap, lowered_met1 / f"{name}_tapped.gds")
    m, k = magic.drc(gds, f"{name}_tapped"), klayout_drc.drc(gds, f"{name}_tapped")
    assert any("met1.2" in r for r in m["rules"]), m["rules"]
    assert "m1.2" in k["rules"], k["rules"]


def test_lowered_met1_spacing_fails_drc_on_block(lowered_met1, signoff, tmp_path):
    """The routed block's GDS with those cells' definitions replaced by the rebuilt ones."""
    ly = db.Layout()
    ly.read(signoff["gds"])
    for c in MET1_CELLS:
        name = f"{block.LIB}__{c}"
        new = db.Layout()
        new.read(str(lowered_met1 / f"{name}.gds"))
        target = ly.cell(name)
        target.clear_shapes()
        for li in new.layer_indexes():
            target.shapes(ly.layer(new.get_info(li))).insert(new.cell(name).shapes(li))
    gds = tmp_path / "demo.gds"
    ly.write(str(gds))
    m, k = magic.drc(gds, block.DESIGN), klayout_drc.drc(gds, block.DESIGN)
    assert any("met1.2" in r for r in m["rules"]), m["rules"]
    assert "m1.2" in k["rules"], k["rules"]
