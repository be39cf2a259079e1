"""Datasheets: one page per wt333 cell (built under build/gen/docs/datasheets/) with the pictures
it shows beside it, all equal to a fresh generation in another process; every picture valid SVG
with real content; a Liberty without a cell, and a page whose picture is missing or lives in
build/, are refused.

Needs build/gen/lib/wt333__<corner>.lib, build/gen/lef/, build/wt333/gds/ and build/energy/ (`make`).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

from witrack import ROOT, cells as cells_mod, datasheets as ds, figures
from witrack.committed import gen_path
from witrack.characterise.proofs import energy
from witrack.liberty import _block
from witrack.views import cdl_pins

PAGES = gen_path("docs/datasheets")
SVG = "{http://www.w3.org/2000/svg}"
LAYOUT_LIMIT = 30_000   # bytes per layout picture (issue 13 item 5: small committed files)


@pytest.fixture(scope="module")
def libs():
    return ds.libraries()


def svg(path: Path) -> ET.Element:
    root = ET.parse(path).getroot()
    assert root.tag == f"{SVG}svg", path
    return root


def layers(root: ET.Element) -> dict[str, str]:
    """Layer name -> path data of a layout picture (each layer's path carries a title)."""
    return {p.findtext(f"{SVG}title"): p.get("d") for p in root.iter(f"{SVG}path")
            if p.find(f"{SVG}title") is not None}


def test_one_page_per_cell():
    assert sorted(p.stem for p in PAGES.glob("*.md")) == cells_mod.names()


def test_every_page_shows_its_pictures_from_beside_it():
    """The layout on every page, the chart on a logic cell's; no link leaves the folder."""
    assert ds.link_faults(PAGES) == []
    for c in cells_mod.names():
        links = ds.picture_links((PAGES / f"{c}.md").read_text())
        want = [ds.layout_name(c)] + ([ds.timing_name(c)] if energy.is_logic(c) else [])
        assert links == want, c
        assert not any("build" in link or "/" in link for link in links), links


def test_no_file_without_a_page():
    """Every file of the folder is a page or a picture a page shows: nothing stale is committed."""
    shown = {p.name for p in PAGES.glob("*.md")}
    for p in PAGES.glob("*.md"):
        shown |= set(ds.picture_links(p.read_text()))
    assert sorted(p.name for p in PAGES.iterdir()) == sorted(shown)


def test_generating_again_in_another_process_gives_the_same_bytes(tmp_path):
    """Pages and pictures are fresh and deterministic: a second run (a new interpreter with
    another hash seed, so any set or dict order that leaked into a file would show) writes every
    file byte for byte as the build did."""
    out = tmp_path / "again"
    env = {**os.environ, "PYTHONHASHSEED": "12345"}
    p = subprocess.run([sys.executable, "-m", "witrack.datasheets", "--out", str(out)], cwd=ROOT, env=env,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-3000:]
    built = sorted(f.name for f in PAGES.iterdir())
    assert sorted(f.name for f in out.iterdir()) == built
    differ = [n for n in built if (out / n).read_bytes() != (PAGES / n).read_bytes()]
    assert not differ, f"a second generation differs in {differ}"


def test_layout_pictures():
    """Valid SVG under the size limit; a logic cell shows merged diff, poly and li1; the dashed
    cell outline is the LEF size; every pin of the hand CDL is named on the picture."""
    sizes = {}
    for c in cells_mod.names():
        path = PAGES / ds.layout_name(c)
        sizes[c] = path.stat().st_size
        root = svg(path)
        drawn = layers(root)
        if energy.is_logic(c):
            for name in ("diff", "poly", "li1"):
                assert drawn.get(name, "").count("M") >= 1, (c, name)
        assert set(drawn) <= {n for n, *_ in figures.LAYER_STYLE}, (c, set(drawn))
        w, h = ds.lef_size(c)
        outline = [r for r in root.iter(f"{SVG}rect") if r.get("stroke-dasharray")]
        assert any((int(r.get("width")), int(r.get("height"))) == (round(w * 1000), round(h * 1000))
                   for r in outline), (c, w, h)
        names = {t.text for t in root.iter(f"{SVG}text")}
        missing = set(cdl_pins(cells_mod.CELLS / f"{c}.cdl", c)) - names
        assert not missing, f"{c}: pins {missing} not named on the layout"
    assert max(sizes.values()) < LAYOUT_LIMIT, max(sizes.items(), key=lambda kv: kv[1])


def test_inv_1_layout_figures():
    """INV_1 in figures: one poly gate (one merged polygon), diff in two rows (n and p), a
    1.44 x 3.33 um outline."""
    root = svg(PAGES / "inv_1.svg")
    drawn = layers(root)
    assert drawn["poly"].count("M") == 1
    assert drawn["diff"].count("M") == 2
    assert [(r.get("width"), r.get("height")) for r in root.iter(f"{SVG}rect")
            if r.get("stroke-dasharray") and r.get("width") != "220"] == [("1440", "3330")]


def polylines(panel: ET.Element) -> dict[tuple[str, str], list[tuple[float, float]]]:
    """(slew, edge) -> the curve's points in picture coordinates."""
    out = {}
    for fam in panel.iter(f"{SVG}g"):
        if fam.get("data-family") is None:
            continue
        for pl in fam.iter(f"{SVG}polyline"):
            key = (fam.get("data-family"), pl.get("data-edge"))
            assert key not in out, key
            out[key] = [tuple(map(float, xy.split(","))) for xy in pl.get("points").split()]
    return out


def test_timing_pictures(libs):
    """Every logic cell's chart: per output a delay row (and an energy row where the Liberty has
    internal_power) of one panel per corner; in each panel one polyline per input slew and edge,
    with one point per load of the table; and ss slower than tt at every point (one y scale per
    row, so a higher value is a smaller y)."""
    for c in cells_mod.names():
        if not energy.is_logic(c):
            assert not (PAGES / ds.timing_name(c)).exists(), c
            continue
        lib = libs[ds.CORNERS[0]]
        head, g = ds.liberty.read_header(lib), ds.liberty.read_cell(lib, f"wt333__{c}")
        keys = ds.plotted_arcs(g, head)
        t = ds.timing_group(g, keys[0], lib)
        tab = ds.liberty.table(t.all("cell_rise")[0], head)
        slews, loads = tab.index
        panels = [p for p in svg(PAGES / ds.timing_name(c)).iter(f"{SVG}g") if p.get("data-panel")]
        rows = sum(1 + (ds.internal_power(g, k) is not None) for k in keys)
        assert len(panels) == rows * len(ds.CORNERS), c
        for p in panels:
            curves = polylines(p)
            want = sorted((f"{s:g}", e) for s in slews for e in ("rise", "fall"))
            assert sorted(curves) == want, (c, p.get("data-panel"))
            assert all(len(pts) == len(loads) for pts in curves.values()), c
        assert len(ds.CORNERS) == 2
        for tt, ss in zip(panels[0::2], panels[1::2]):
            assert tt.get("data-panel").endswith(ds.CORNERS[0]), c
            assert ss.get("data-panel").endswith(ds.CORNERS[1]), c
            if "delay (ps)" in {x.text for x in tt.iter(f"{SVG}text")}:
                a, b = polylines(tt), polylines(ss)
                assert all(yb < ya for k in a for (_, ya), (_, yb) in zip(a[k], b[k])), (c, tt.get("data-panel"))


def test_missing_or_built_picture_is_caught(tmp_path):
    """Planted faults on a copy of the pages: INV_1's layout deleted, NAND2_1's chart linked from
    build/ (the old scheme). Both pages are named."""
    bad = tmp_path / "datasheets"
    shutil.copytree(PAGES, bad)
    (bad / "inv_1.svg").unlink()
    page = bad / "nand2_1.md"
    page.write_text(page.read_text().replace("(nand2_1_timing.svg)", "(../../build/datasheets/nand2_1_timing.svg)"))
    faults = ds.link_faults(bad)
    assert faults == [f"{bad / 'inv_1.md'}: picture inv_1.svg missing",
                      f"{page}: picture ../../build/datasheets/nand2_1_timing.svg is not beside the page"]


def test_liberty_missing_a_cell_is_refused(tmp_path, libs):
    """Planted fault: a Liberty copy without INV_1 must stop the generator, naming the cell."""
    gen_path("lib", tmp_path).mkdir(parents=True)
    for corner, p in libs.items():
        text = p.read_text()
        m = re.search(r'^\s*cell\s*\(\s*"?wt333__inv_1"?\s*\)', text, re.M)
        assert m, p
        blk = _block(text, m.start())
        gen_path(f"lib/{p.name}", tmp_path).write_text(text.replace(blk, ""))
    with pytest.raises(KeyError, match="inv_1"):
        ds.libraries(tmp_path)
