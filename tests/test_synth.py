"""The synthesized block (build/synth, made by `make synth`): the wt333 block's sign-off, the
flow figures of both libraries, the clock search, the committed reports against the JSON
figures, and the block's function (RTL and the routed wt333 netlist in Icarus)."""
import json
import re
import subprocess
from pathlib import Path

import pytest

from witrack import ROOT, block, synth, unmet
from witrack.committed import gen_path

TB = ROOT / "tests" / "cases" / "tdcro_tb.v"
RUNS = [(lib, kind) for lib in synth.FLAVOURS for kind in ("stated", "search")]


@pytest.fixture(scope="module")
def results() -> dict:
    return {n: synth.result(n) for n in synth.FLAVOURS}


@pytest.fixture(scope="module")
def signoff() -> dict:
    p = synth.OUT / "wt333" / "stated" / "signoff.json"
    if not p.exists():
        raise FileNotFoundError(f"{p} missing: run `make synth`")
    return json.loads(p.read_text())


# ---- the wt333 block's sign-off: every figure clean ---------------------------------------------
def test_wt333_block_route_drc_and_layers(signoff):
    assert signoff["route_drc"] == 0
    assert signoff["layers"]["pass"], signoff["layers"]


def test_wt333_block_magic_and_klayout_drc_zero(signoff):
    m, k = signoff["magic_drc"], signoff["klayout_drc"]
    assert m["count"] == 0 and m["pass"], m["rules"]
    assert k["count"] == 0 and k["pass"], k["rules"]


def test_wt333_block_lvs_matches(signoff):
    lvs = signoff["lvs"]
    assert lvs["pass"] and lvs["match_uniquely"], lvs
    assert lvs["devices"][0] == lvs["devices"][1] > 0


def test_wt333_block_sta_complete(signoff):
    for corner, s in signoff["sta"].items():
        assert s["read"] and not s["errors"], (corner, s)
        assert not s["black_boxes"], (corner, s["black_boxes"])
    assert not signoff["sta"][block.SIGNOFF_CORNER]["warnings"]
    assert signoff["pass"]


# ---- flow figures ------------------------------------------------------------------------------
@pytest.mark.parametrize("lib,kind", RUNS)
def test_every_run_routes_clean(results, lib, kind):
    assert results[lib][kind]["route_drc"] == 0


def test_block_size_and_content(results):
    """At least 400 cells after synthesis with either library; the kit netlist shows what the
    RTL asks for: flops with and without reset, adders, muxes."""
    for r in results.values():
        assert r["stated"]["synth"]["cells"] >= 400
    kit = {synth.short(m) for m in synth.logic(results["hs"]["stated"])}
    assert {"dfrtp_1"} <= kit and any(c.startswith(("dfxtp", "edfxtp")) for c in kit), kit
    assert any(c.startswith(("fa_", "ha_")) for c in kit) and any(c.startswith("mux2") for c in kit), kit
    ours = synth.logic(results["wt333"]["stated"])
    assert all(m.startswith(f"{block.LIB}__") for m in ours)
    # one flop per flop of the RTL, in both netlists (flops: cells with an ff group in the Liberty)
    n = {k: sum(c for m, c in synth.logic(results[k]["stated"]).items() if m in flop_cells(synth.FLAVOURS[k].tt))
         for k in results}
    assert n["wt333"] == n["hs"] > 0, n


def flop_cells(lib: Path) -> set[str]:
    """Cells with an ff group (grep: the kit's Liberty is 72 MB, too slow for Python regexes)."""
    lines = subprocess.run(["grep", "-E", r"^\s*(cell|ff) *\(", str(lib)], capture_output=True,
                           text=True, check=True).stdout.splitlines()
    out, cell = set(), None
    for line in lines:
        m = re.match(r'\s*cell *\( *"?([^")\s]+)', line)
        if m:
            cell = m.group(1)
        else:
            out.add(cell)
    return out


def test_stated_clock_is_the_sdc(results):
    for r in results.values():
        assert r["stated"]["period_ns"] == synth.stated_period()
        assert r["search"]["period_ns"] == r["stated"]["search"]["period_ns"]


def test_kit_has_no_ss_figure(results):
    assert results["hs"]["stated"]["sta"]["ss_100C_1v60"] is None
    assert results["wt333"]["stated"]["sta"]["ss_100C_1v60"]["read"]


@pytest.mark.parametrize("lib,kind", RUNS)
def test_clock_search_is_a_bisection_that_agrees_with_sta(results, lib, kind):
    """The probes bracket the answer to the resolution (a failing probe within it below, the
    answer itself passing), and the probe at the run's own period equals the sign-off STA's WNS
    at tt (same netlist, SPEF and Liberty): the search times what the flow built."""
    r = results[lib][kind]
    s, p = r["search"], r["search"]["period_ns"]
    probes = {round(a, 6): b for a, b, _ in s["probes"]}
    assert probes[round(p, 6)] >= 0
    failing = [a for a, b, _ in s["probes"] if b < 0]
    assert failing and max(a for a in failing if a < p) > p - 2 * synth.RESOLUTION_NS
    assert all(b >= 0 for a, b, _ in s["probes"] if a >= p)
    own = probes[round(r["period_ns"], 6)]
    assert own == pytest.approx(r["sta"][block.SIGNOFF_CORNER]["wns_ns"], abs=0.002)


def test_closing_clock_is_the_shorter_bisection_of_a_clean_design(results):
    for r in results.values():
        best = r[r["closing_run"]]
        assert r["closing_ns"] == best["search"]["period_ns"]
        assert best["route_drc"] == 0 and best["search"]["hold_ns"] >= 0
        assert r["closing_ns"] == min(r[k]["search"]["period_ns"] for k in ("stated", "search")
                                      if r[k]["route_drc"] == 0 and r[k]["search"]["hold_ns"] >= 0)


# ---- committed reports are the JSON figures -----------------------------------------------------
def test_reports_are_current(tmp_path):
    """reports/synthesis.md and the synthesis section of reports/unmet.md regenerate equal."""
    u = tmp_path / "unmet.md"
    u.write_text(unmet.PATH.read_text())
    synth.report(tmp_path / "synthesis.md", u)
    assert (tmp_path / "synthesis.md").read_text() == synth.REPORT.read_text()
    assert u.read_text() == unmet.PATH.read_text()


def test_unmet_rows_are_the_missed_targets(results):
    rows = synth.unmet_rows(results["wt333"], results["hs"])
    listed = [r for r in unmet.parse(synth.UNMET) if r.source == "reports/synthesis.md"]
    assert listed == rows
    for k, (x, y, q) in synth.ratios(results["wt333"], results["hs"]).items():
        name = synth.FIGURE[k][0]
        assert any(name in r.figure for r in rows) == (q > synth.TARGETS[k]), (k, q)


def test_report_ratios_match_the_odb_counts(results):
    """Instances and area in the report = the final odb's per-master counts x master areas."""
    text = synth.REPORT.read_text()
    for k, (x, y, q) in synth.ratios(results["wt333"], results["hs"]).items():
        assert f"| {q:.2f}x |" in text
    ws = results["wt333"]["stated"]
    area = sum(n * ws["masters"][m]["area_um2"] for m, n in ws["instances"].items()
               if not m.startswith(f"{block.LIB}__fill_") and m != f"{block.LIB}__tap")
    assert synth.cell_area(ws) == pytest.approx(area)


# ---- function: the RTL and the routed wt333 netlist -----------------------------------------------
def expected_reads() -> list[str]:
    """What tests/cases/tdcro_tb.v must read, from a model of the block written here."""
    offset, limit = 3, 5
    taps = [0x3FF, 0x3DF, 0x1, 0xFFFFFF, 0xFFF, 0x1F]

    def code(t: int) -> int:
        bits = [1] + [(t >> i) & 1 for i in range(32)] + [0]
        return sum(1 for i in range(32) if bits[i] + bits[i + 1] + bits[i + 2] >= 2)

    codes = [code(t) for t in taps]
    acc = cnt = 0
    cmin, cmax = 63, 0
    for c in codes:
        if cnt == limit:
            continue
        acc, cnt = (acc + c - offset) & 0xFFFF, cnt + 1
        cmin, cmax = min(cmin, c), max(cmax, c)
    reads = [(0, offset), (1, limit), (8, acc), (9, cnt), (10, cmax << 6 | cmin), (11, codes[-1]),
             (12, int(cnt == limit)), (8, 0), (9, 0), (10, 63), (12, 0)]
    return [f"READ {a} {v:04x}" for a, v in reads]


def simulate(tmp: Path, *sources: Path) -> list[str]:
    vvp = tmp / "tb.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(TB), *map(str, sources)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", str(vvp)], stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return [l for l in r.stdout.splitlines() if l.startswith("READ")]


def test_rtl_function(tmp_path):
    assert expected_reads()[2] == "READ 8 002a"  # the model itself: 7 + 7 - 2 + 21 + 9
    assert simulate(tmp_path, synth.SRC / f"{synth.DESIGN}.v") == expected_reads()


def test_routed_wt333_netlist_function(tmp_path):
    """The final netlist of the stated-clock run with the cells' Verilog models."""
    final = synth.FLAVOURS["wt333"].run("stated").results / "6_final.v"
    assert simulate(tmp_path, final, gen_path(f"verilog/{block.LIB}.v")) == expected_reads()
