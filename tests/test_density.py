"""Density against the kit (issue 11, item 2): every cell with a kit twin (KIT in its script) is no
wider, in sites, than the twin: wt272 against sky130_fd_sc_hd, wt333 against sky130_fd_sc_hs. A
wider cell passes only as a row of reports/unmet.md (written by hand, naming the rule that forces
it; reports/compaction.md names the rule and the coordinate), and such a row must state today's
width: a stale row (the cell shrank, or grew further) fails too.

Widths are read from the committed LEFs (lef/<lib>.lef, equal to the regenerated ones by
tests/test_views.py) and the kit LEFs in place.
"""
import re
from pathlib import Path

import pytest

from witrack import ROOT, cells as cells_mod, kit, unmet
from witrack.committed import gen_path
from witrack.retarget import kit_width

KIT_LEF = {
    "wt272": ("hd", kit.lef("hd")),
    "wt333": ("hs", kit.lef("hs")),
}
SITE = {"wt272": 0.46, "wt333": 0.48}
FIGURE = re.compile(r"width of (wt272|wt333)__(\w+) in sites")


def sites(width_um: float, lib: str) -> int:
    n = width_um / SITE[lib]
    assert abs(n - round(n)) < 1e-6, f"{lib}: width {width_um} is not a whole number of sites"
    return round(n)


def our_widths(lib: str) -> dict[str, int]:
    text = gen_path(f"lef/{lib}.lef").read_text()
    return {m.group(1): sites(float(m.group(2)), lib)
            for m in re.finditer(rf"^MACRO {lib}__(\S+)\n.*?^  SIZE ([0-9.]+) BY", text, re.S | re.M)}


def twins() -> dict[str, str]:
    """Cells with a kit twin (special cells, the delay line and TDC tap, have KIT = None)."""
    return {c: k for c in cells_mod.names() if (k := cells_mod.kit_name(c)) is not None}


def density_rows(path: Path = unmet.PATH) -> dict[tuple[str, str], unmet.Row]:
    """Unmet rows of the form 'width of <lib>__<cell> in sites', by (lib, cell)."""
    out = {}
    for r in unmet.parse(path):
        if (m := FIGURE.fullmatch(r.figure)):
            out[m.group(1), m.group(2)] = r
    return out


def violations(lib: str, ours: dict[str, int], rows: dict) -> list[str]:
    family, lef = KIT_LEF[lib]
    bad = []
    for cell, kit in sorted(twins().items()):
        kw = kit_width(f"sky130_fd_sc_{family}__{kit}", lef)
        assert kw is not None, f"{cell}: KIT {kit} is not a cell of {lef}"
        mine, theirs = ours[cell], sites(kw, lib)
        row = rows.get((lib, cell))
        if mine > theirs and row is None:
            bad.append(f"{lib}__{cell}: {mine} sites, wider than {family} {kit} ({theirs}), and no row of reports/unmet.md")
        elif row is not None and (mine <= theirs or row.measured.split()[0] != str(mine)):
            bad.append(f"{lib}__{cell}: stale unmet row (measured '{row.measured}', today {mine} sites, kit {theirs})")
    return bad


@pytest.mark.parametrize("lib", sorted(KIT_LEF))
def test_no_cell_wider_than_its_kit_twin(lib):
    ours = our_widths(lib)
    assert set(twins()) <= set(ours), set(twins()) - set(ours)
    assert violations(lib, ours, density_rows()) == []


def test_density_check_catches_a_wider_cell_and_a_stale_row(tmp_path):
    """A planted site on INV_1 fails unless listed; a listed row that no longer holds fails."""
    lib = "wt333"
    ours = our_widths(lib)
    wide = dict(ours, inv_1=ours["inv_1"] + 1)
    assert any(v.startswith("wt333__inv_1: ") for v in violations(lib, wide, density_rows()))
    listed = tmp_path / "unmet.md"
    row = unmet.Row("11", "width of wt333__inv_1 in sites", "<= 3 (hs inv_1)", str(wide["inv_1"]), "test")
    listed.write_text(f"{unmet.HEADER}\n{row.line()}\n")
    assert not any(v.startswith("wt333__inv_1:") for v in violations(lib, wide, density_rows(listed)))
    assert any(v.startswith("wt333__inv_1: stale") for v in violations(lib, ours, density_rows(listed)))
