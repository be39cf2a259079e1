"""The sign-off JSONs that `make` wrote: every cell of both libraries is DRC clean in both
engines, LVS clean against its hand CDL and unique against the kit, and so is each library's
abutment array. A missing JSON is a failure (never a skip): run `make` first."""
import json

import pytest

from witrack import ROOT
from witrack.cells import names

LIBS = ("wt272", "wt333")
CELLS = names()


def result(lib: str, cell: str, check: str) -> dict:
    p = ROOT / "build" / lib / "signoff" / cell / f"{check}.json"
    if not p.exists():
        pytest.fail(f"{p} is missing: run `make` first (in {ROOT})")
    return json.loads(p.read_text())


def test_cells_found():
    assert CELLS, "witrack.cells.names() found no cell scripts"
    assert "tap" in CELLS


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("name", CELLS)
def test_cell_drc_magic(lib, name):
    r = result(lib, f"{lib}__{name}", "drc_magic")
    assert r["count"] == 0 and r["pass"] is True, f"Magic DRC of {lib}__{name}: {r['count']} {r.get('rules')}"


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("name", CELLS)
def test_cell_drc_klayout(lib, name):
    r = result(lib, f"{lib}__{name}", "drc_klayout")
    assert r["count"] == 0 and r["pass"] is True, f"KLayout DRC of {lib}__{name}: {r['count']} {r.get('rules')}"


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("name", CELLS)
def test_cell_lvs(lib, name):
    r = result(lib, f"{lib}__{name}", "lvs")
    assert r["pass"] is True, f"LVS of {lib}__{name}: {r.get('result')} {r.get('final')}"
    if r["devices"] == 0:
        assert r["result"] == "pins match (no devices)", r
        assert r["devices_schematic"] == 0, r
    else:
        assert r["result"] == "match", r
        assert r["devices"] == r["devices_schematic"], r


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("name", CELLS)
def test_cell_xor(lib, name):
    r = result(lib, f"{lib}__{name}", "xor")
    assert r["pass"] is True, f"XOR of {lib}__{name}: {r.get('result')} {r.get('equal')}"


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("name", CELLS)
def test_cell_tapped(lib, name):
    r = result(lib, f"{lib}__{name}", "tapped")
    assert r["pass"] is True, r


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("check", ("drc_magic", "drc_klayout"))
def test_array_drc(lib, check):
    r = result(lib, "array", check)
    assert r["count"] == 0 and r["pass"] is True, f"{check} of the {lib} array: {r['count']} {r.get('rules')}"
