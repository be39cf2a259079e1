"""Router pin access: OpenROAD (sky130hs tech LEF, our SITE and library LEF) finds an access
point on every signal pin of every wt333 row cell, at every met1-track alignment and in both
row orientations; and the compactor's pin-landing constraint is what keeps it so.

Reads lef/ and build/ (run `make` first); every rebuild goes to tmp_path.
"""
from pathlib import Path

import pytest

from witrack import ROOT, cells, compact, pin_access, retarget, rules, template, views


def test_every_signal_pin_has_an_access_point(tmp_path: Path) -> None:
    res = pin_access.run("wt333", tmp_path)
    assert res.cells >= 16, f"only {res.cells} row cells in lef/wt333.lef"
    assert not res.no_access, f"no access point on: {sorted(res.no_access)}"
    assert min(res.fewest.values()) >= 1


def test_compaction_without_the_landing_constraint_is_caught(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    """Planted fault: retarget every cell with the compactor's pin-landing constraint switched
    off; leftmost compaction slides foreign met1 over pins again and the check names them."""
    if not (ROOT / "build/wt272/gds").is_dir():
        pytest.fail("build/wt272/gds is missing: run `make` first")
    monkeypatch.setattr(compact, "_pin_access", lambda G, r: None)
    for name in cells.names():
        retarget.retarget(name, "wt272", "wt333", out_dir=tmp_path / "gds")
    t = template.load("wt333", rules.load())
    lef = tmp_path / "wt333.lef"
    lef.write_text(views.library_lef(t, tmp_path / "gds", ROOT / "cells"))
    res = pin_access.run("wt333", tmp_path / "pa", lib_lef=lef)
    assert res.no_access, "pins stayed accessible without the constraint: the check cannot fail"
