"""The LEF views are exactly what the layouts and CDLs give today (the committed copies are
checked against these built ones by tests/test_committed.py)."""
import re

import pytest

from witrack import ROOT, kit, rules, template, views
from witrack.committed import gen_path


@pytest.mark.parametrize("lib", ["wt272", "wt333"])
def test_built_lef_is_what_the_layouts_give(lib):
    t = template.load(lib, rules.load())
    fresh = views.library_lef(t, ROOT / "build" / lib / "gds", ROOT / "cells")
    assert gen_path(f"lef/{lib}.lef").read_text() == fresh, f"{gen_path(f'lef/{lib}.lef')} is stale: run make"
    assert gen_path(f"lef/{lib}_site.lef").read_text() == views.site_lef(t)


def test_moved_pin_is_caught():
    """LEF pins are the layout's pin shapes; a copy with one pin moved by a site is caught."""
    lef = gen_path("lef/wt333.lef").read_text()
    assert views.lef_pin_mismatches(lef, ROOT / "build/wt333/gds") == []
    m = re.search(r"MACRO wt333__nand2_1\n(?:.*\n)*?  PIN A\n(?:.*\n)*?\s+RECT ([0-9.]+) ", lef)
    x = float(m.group(1))
    moved = lef[:m.start(1)] + f"{x + 0.48:.3f}" + lef[m.end(1):]
    bad = views.lef_pin_mismatches(moved, ROOT / "build/wt333/gds")
    assert len(bad) == 1 and bad[0].startswith("wt333__nand2_1 A: li1 RECT"), bad


def test_pin_directions_from_cdl():
    pins = views.cdl_pins(ROOT / "cells/nand2_1.cdl", "nand2_1")
    assert pins == {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT", "VGND": "INOUT", "VNB": "INOUT",
                    "VPB": "INOUT", "VPWR": "INOUT"}


def test_openroad_reads_lef_without_warnings(tmp_path):
    """OpenROAD reads the sky130hs tech LEF, our SITE and our library LEF with no warning."""
    import subprocess

    tlef = kit.platform("sky130hs") / "lef/sky130_fd_sc_hs.tlef"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {tlef}\nread_lef {gen_path('lef/wt333_site.lef')}\nread_lef {gen_path('lef/wt333.lef')}\n"
                      "puts \"CELLS [llength [[lindex [[ord::get_db] getLibs] end] getMasters]]\"\nexit\n")
    out = subprocess.run(["openroad", "-no_init", "-exit", str(script)], stdin=subprocess.DEVNULL,
                         capture_output=True, text=True).stdout
    assert "WARNING" not in out and "ERROR" not in out, out
    n = len(list((ROOT / "build/wt333/gds").glob("*.gds")))
    assert f"CELLS {n}" in out, out


def test_pininfo_overrides_the_drain_rule():
    """DFFR_1's D enters through a transmission gate (a drain), yet it is an input."""
    pins = views.cdl_pins(ROOT / "cells/dffr_1.cdl", "dffr_1")
    assert pins["D"] == "INPUT" and pins["Q"] == "OUTPUT" and pins["CLK"] == "INPUT"
