"""Retargeting wt272 -> wt333: the built target cells sit on the target's sites and tracks,
keep their devices and their CDL, the compactor refuses rules it cannot meet (naming them),
a lowered rule table is caught by sign-off DRC, and retargeting is fast.

Reads build/ (run `make` first); never writes there: every rebuild goes to tmp_path.
"""
import json
import re
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from witrack import ROOT, cells, compact, retarget, rules as rules_mod, template as template_mod
from witrack.compact import CompactionError, Rect
from witrack.signoff import layout, magic

LIBS = ("wt272", "wt333")
CELLS = cells.names()
RULES = rules_mod.load()
TEMPLATES = {lib: template_mod.load(lib, RULES) for lib in LIBS}
TAP333 = ROOT / "build" / "wt333" / "gds" / "wt333__tap.gds"
EPS = 1e-6


def built(path: Path) -> Path:
    if not path.exists():
        pytest.fail(f"{path} is missing: run `make` first (in {ROOT})")
    return path


def gds(lib: str, name: str) -> Path:
    return built(ROOT / "build" / lib / "gds" / f"{lib}__{name}.gds")


def read_cell(lib: str, name: str) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(gds(lib, name)))
    c = ly.cell(f"{lib}__{name}")
    assert c is not None, f"{lib}__{name}.gds has no top cell {lib}__{name}"
    c.flatten(True)
    return ly, c


def boxes(ly: kdb.Layout, c: kdb.Cell, ln: int, dt: int) -> list[kdb.DBox]:
    li = ly.find_layer(ln, dt)
    if li is None:
        return []
    return [sh.dbbox() for sh in c.shapes(li).each() if not sh.is_text()]


def texts(ly: kdb.Layout, c: kdb.Cell, ln: int, dt: int) -> list[tuple[str, float, float]]:
    li = ly.find_layer(ln, dt)
    if li is None:
        return []
    out = []
    for sh in c.shapes(li).each(kdb.Shapes.STexts):
        t = sh.dtext
        out.append((t.string, t.x, t.y))
    return out


# ---- a, b: sites and tracks ---------------------------------------------------------------
@pytest.mark.parametrize("name", CELLS)
def test_target_width_whole_sites(name):
    t = TEMPLATES["wt333"]
    assert abs(t.site - 0.48) < EPS and abs(t.x_offset - 0.24) < EPS and abs(t.x_pitch - 0.48) < EPS
    ly, c = read_cell("wt333", name)
    pr = boxes(ly, c, 235, 4)
    met1 = boxes(ly, c, 68, 20)
    assert pr, f"wt333__{name} has no prBoundary"
    b = pr[0]
    for x in pr[1:]:
        b += x
    assert abs(b.left) < EPS and abs(b.bottom) < EPS, f"wt333__{name} boundary not at the origin: {b}"
    assert abs(b.top - t.height) < EPS, f"wt333__{name} height {b.top} != {t.height}"
    width = b.width()
    sites = width / t.site
    assert sites >= 1 - EPS and abs(sites - round(sites)) < EPS, \
        f"wt333__{name} width {width:.3f} is not a whole number of {t.site} um sites ({sites:.4f})"
    m1 = max(x.right for x in met1) - min(x.left for x in met1)
    assert abs(m1 - width) < EPS, f"wt333__{name} met1 extent {m1:.3f} != boundary width {width:.3f}"


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("name", CELLS)
def test_pins_on_tracks(lib, name):
    t = TEMPLATES[lib]
    if lib == "wt272":
        assert (t.x_offset, t.x_pitch, t.y_offset, t.y_pitch) == (0.23, 0.46, 0.17, 0.34)
    else:
        assert (t.x_offset, t.x_pitch, t.y_offset, t.y_pitch) == (0.24, 0.48, 0.185, 0.37)
    ly, c = read_cell(lib, name)
    pins = boxes(ly, c, 67, 16)
    li1 = boxes(ly, c, 67, 20)
    labels = texts(ly, c, 67, 16)
    src_labels = sorted(n for n, *_ in texts(*read_cell("wt272", name), 67, 16))
    assert sorted(n for n, *_ in labels) == src_labels, f"{lib}__{name}: pin labels differ from the source"
    for net, x, y in labels:
        assert t.on_track_x(x), f"{lib}__{name}: pin {net} at x={x:.3f} is off the {t.x_offset}+{t.x_pitch}k columns"
        assert t.on_track_y(y), f"{lib}__{name}: pin {net} at y={y:.3f} is off the {t.y_offset}+{t.y_pitch}j rows"
        assert 0 < y < t.height, f"{lib}__{name}: pin {net} at y={y:.3f} is outside the cell"
        inside = lambda b: b.left - EPS <= x <= b.right + EPS and b.bottom - EPS <= y <= b.top + EPS  # noqa: E731
        assert any(inside(b) for b in pins), f"{lib}__{name}: pin label {net} ({x:.3f}, {y:.3f}) on no li1 pin shape"
        assert any(inside(b) for b in li1), f"{lib}__{name}: pin label {net} ({x:.3f}, {y:.3f}) on no drawn li1"


# ---- c: devices never grow ----------------------------------------------------------------
def devices(lib: str, name: str) -> Counter:
    """(model, W, L) of every FET, (model, area, perimeter) of a diode, with their counts."""
    p = built(ROOT / "build" / lib / "ext" / f"{lib}__{name}.spice")
    out = Counter()
    for line in p.read_text().splitlines():
        if not line.startswith("X"):
            continue
        tok = line.split()
        model = next((x for x in tok if x.startswith("sky130_fd_pr__")), None)
        params = dict(x.split("=", 1) for x in tok if "=" in x)
        # a FET's size is W, L; the antenna diode's is its area and perimeter
        size = ("w", "l") if model and "diode" not in model else ("area", "perim")
        assert model and set(size) <= set(params), f"{p}: cannot parse device line {line!r}"
        out[(model, round(float(params[size[0]]), 4), round(float(params[size[1]]), 4))] += 1
    return out


@pytest.mark.parametrize("name", CELLS)
def test_devices_unchanged(name):
    src, tgt = devices("wt272", name), devices("wt333", name)
    src_w = {}
    for model, w, _ in src:
        src_w[model] = max(src_w.get(model, 0), w)
    for (model, w, l), n in tgt.items():
        assert model in src_w, f"wt333__{name}: device model {model} not in the source"
        assert w <= src_w[model] + EPS, f"wt333__{name}: {model} W={w} exceeds every source W (max {src_w[model]})"
    assert tgt == src, f"wt333__{name}: devices {dict(tgt)} != source {dict(src)}"


def test_nand2_has_devices():
    """Guards the parser: an empty parse on both sides would compare equal."""
    d = devices("wt272", "nand2_1")
    script = cells._script("nand2_1")
    assert sum(d.values()) == 4
    assert d[("sky130_fd_pr__pfet_01v8_hvt", script.WP, 0.15)] == 2
    assert d[("sky130_fd_pr__nfet_01v8", script.WN, 0.15)] == 2


# ---- d: same CDL --------------------------------------------------------------------------
@pytest.mark.parametrize("name", CELLS)
def test_same_cdl(name):
    cdl = ROOT / "cells" / f"{name}.cdl"
    assert cdl.exists(), f"{cdl} missing"
    assert re.search(rf"^\.subckt\s+{re.escape(name)}\b", cdl.read_text(), re.M | re.I), f"{cdl} has no .subckt {name}"
    res = {}
    for lib in LIBS:
        p = built(ROOT / "build" / lib / "signoff" / f"{lib}__{name}" / "lvs.json")
        r = json.loads(p.read_text())
        assert r["pass"] is True, f"LVS of {lib}__{name}: {r['result']} {r.get('final')}"
        # lvs.json holds no CDL path; its closing lines name the schematic cell (or the CDL file)
        final = " ".join(r["final"])
        assert f"{lib}__{name} and {name} are equivalent" in final or str(cdl) in final, \
            f"{p}: the verdict does not name {name} / {cdl}: {r['final']}"
        assert p.stat().st_mtime >= cdl.stat().st_mtime, f"{p} is older than {cdl}: rerun `make`"
        res[lib] = r
    assert sorted(res["wt272"]["pins"][1]) == sorted(res["wt333"]["pins"][1]), "schematic pin lists differ"
    assert res["wt272"]["devices_schematic"] == res["wt333"]["devices_schematic"]


# ---- e: a positive cycle is a named CompactionError ---------------------------------------
def test_positive_cycle_names_rule_and_shapes():
    a = Rect("li1", 0.30, 0.50, 0.47, 1.00)
    b = Rect("li1", 0.70, 0.50, 0.87, 1.00)
    G = compact.build([a, b], RULES)
    assert compact.solve(G, "control")  # the two strips alone are solvable
    G.equal((0, 0), (1, 0), 0.0, "forced together")
    with pytest.raises(CompactionError) as ei:
        compact.solve(G, "cyc")
    msg = str(ei.value)
    assert msg.startswith("cyc:"), msg
    assert "li.3" in msg, msg
    assert str(a) in msg and str(b) in msg, msg
    assert "forced together" in msg, msg


# ---- f: a lowered rule is caught by sign-off DRC ------------------------------------------
def _retarget_and_drc(tmp: Path, rules_path: Path) -> dict:
    src = tmp / "src"
    cells.build("nand2_1", "wt272", src, rules_path)
    r = retarget.retarget("nand2_1", "wt272", "wt333", rules_path=rules_path, src_dir=src, out_dir=tmp / "out")
    assert r.gds.exists() and r.gds.parent == tmp / "out"
    tapped = layout.tapped(r.gds, built(TAP333), tmp / "tapped.gds")
    return magic.drc(tapped, "wt333__nand2_1_tapped")


def test_lowered_rule_fails_drc(tmp_path):
    text = rules_mod.DEFAULT.read_text()
    assert re.search(r"^li\.3: 0\.17\b", text, re.M), "rules/sky130.yaml no longer has 'li.3: 0.17'"
    low = tmp_path / "low.yaml"
    low.write_text(re.sub(r"^li\.3: 0\.17\b", "li.3: 0.12", text, count=1, flags=re.M))
    assert rules_mod.load(low)["li.3"] == 0.12
    res = _retarget_and_drc(tmp_path / "low", low)
    print(f"lowered li.3: Magic count {res['count']}, rules {res['rules']}")
    assert res["count"] > 0 and not res["pass"]
    assert any("li.3" in k for k in res["rules"]), res["rules"]


def test_unmodified_rules_drc_clean(tmp_path):
    res = _retarget_and_drc(tmp_path / "ok", rules_mod.DEFAULT)
    assert res["count"] == 0 and res["pass"], res["rules"]


def test_round_trip_back_to_wt272_is_clean(tmp_path):
    """The next release's direction, wt333 -> wt272, runs on the same code: every retargeted
    wt333 cell goes back onto wt272 and passes Magic DRC between taps, in the array, LVS and
    the markers check."""
    from witrack.signoff import checks
    from witrack.signoff.paths import Lib

    root = tmp_path / "root"
    (root / "build" / "wt272" / "gds").mkdir(parents=True)
    for d in ("templates", "cells"):
        (root / d).symlink_to(ROOT / d)
    for n in cells.names():
        retarget.retarget(n, "wt333", "wt272", src_dir=ROOT / "build/wt333/gds", out_dir=root / "build/wt272/gds")
    lib = Lib.load("wt272", root)
    assert len(lib.cells()) == len(cells.names())
    for cell in lib.cells():
        d, v, m = checks.drc_magic(lib, cell), checks.lvs(lib, cell), checks.markers(lib, cell)
        assert d["pass"] and d["count"] == 0, (cell, d)
        assert v["pass"], (cell, v)
        assert m["pass"] and m["shapes"] == {"areaid.sc": 1, "prBoundary": 1}, (cell, m["errors"])
    a = checks.drc_magic(lib, checks.ARRAY)
    assert a["pass"] and a["count"] == 0, a
