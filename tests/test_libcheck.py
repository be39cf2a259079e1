"""The independent Liberty check (issue 20, witrack/libcheck/), run by `make test` after
`make libcheck` wrote build/libcheck/<Liberty>.json for every file of lib/ and the kit calibration:

- the verifier imports nothing from witrack/characterise/, directly or through another module;
- every Liberty file of lib/ is checked, every cell, and every entry of every cell is matched by
  a re-simulated figure (an entry the verifier did not simulate fails here: a gap of the
  verifier is no unmet row);
- every entry out of tolerance is a row of reports/unmet.md (the section `libcheck`, as the build
  wrote it) and every such row is one; reports/libcheck.md has every file and the kit calibration;
- for every entry type, each of the four damages the issue names (a factor of 2, rise and fall
  swapped, timing_sense swapped, a best-case state taken for the worst) planted in a copy of a
  Liberty is caught, where the damage can show at all (DAMAGE_NA says where it cannot, and
  why); a value just inside the tolerance passes and one just outside fails, on each side;
- bad input (a header without its corner, a netlist without the cell, a broken function string)
  stops with one line naming the cause, and leaves no results file.
"""
from __future__ import annotations

import ast
import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from witrack import ROOT, unmet
from witrack.committed import gen_path
from witrack.libcheck import checks, logic, model, report
from witrack.libcheck.checks import TOLERANCE

LIBS = sorted((ROOT / "lib").glob("*.lib"))
RESULTS = {p.stem: ROOT / "build" / "libcheck" / f"{p.stem}.json" for p in LIBS}
KIT = ROOT / "build" / "libcheck" / "kit_hd__tt_025C_1v80.json"
KIT_CELLS = ("inv_1", "nand2_1", "dfxtp_1", "einvp_1")


@pytest.fixture(scope="module")
def judged() -> dict[str, tuple[model.Library, list[dict], list[checks.Verdict]]]:
    out = {}
    for stem, p in RESULTS.items():
        assert p.exists(), f"{p} missing (make libcheck)"
        found = json.loads(p.read_text())["found"]
        lib = model.load(ROOT / "lib" / f"{stem}.lib")
        out[stem] = (lib, found, checks.compare(lib, found))
    return out


# ---- independence -------------------------------------------------------------------------------
def _witrack_imports(path: Path) -> set[str]:
    mods = set()
    for n in ast.walk(ast.parse(path.read_text())):
        if isinstance(n, ast.Import):
            mods |= {a.name for a in n.names}
        elif isinstance(n, ast.ImportFrom) and n.module:
            mods.add(n.module)
            mods |= {f"{n.module}.{a.name}" for a in n.names}
    return {m for m in mods if m == "witrack" or m.startswith("witrack.")}


def _module_file(mod: str) -> Path | None:
    p = ROOT / Path(*mod.split("."))
    return p / "__init__.py" if (p / "__init__.py").exists() else p.with_suffix(".py") \
        if p.with_suffix(".py").exists() else None


def reached(start: list[Path]) -> set[str]:
    """Every witrack module the files import, followed through the modules they import."""
    seen, todo = set(), [m for p in start for m in _witrack_imports(p)]
    while todo:
        m = todo.pop()
        if m in seen:
            continue
        seen.add(m)
        f = _module_file(m)
        if f:
            todo += _witrack_imports(f)
    return seen


def test_the_verifier_imports_nothing_of_the_characteriser():
    files = sorted((ROOT / "witrack" / "libcheck").glob("*.py"))
    assert len(files) >= 8, files
    bad = sorted(m for m in reached(files) if m.startswith("witrack.characterise"))
    assert bad == []


def test_the_import_scan_sees_a_characteriser_import(tmp_path):
    p = tmp_path / "x.py"
    p.write_text("from witrack import liberty\nfrom witrack.characterise.engine import expr\n")
    assert "witrack.characterise.engine.expr" in reached([p])
    p.write_text("from witrack import committed\n")        # committed imports nothing of it
    assert not any(m.startswith("witrack.characterise") for m in reached([p]))


# ---- coverage ---------------------------------------------------------------------------------
def test_every_liberty_file_and_cell_checked(judged):
    assert len(LIBS) >= 2, LIBS
    for stem, (lib, found, vs) in judged.items():
        with_entries = {c for c in lib.cells if checks.liberty_entries(lib, lib.cells[c])}
        assert len(with_entries) >= 35, (stem, len(with_entries))
        assert {v.cell for v in vs} == with_entries, stem
        checked = {(v.cell, v.etype) for v in vs}
        for c in lib.cells.values():
            if c.function or c.flop:
                assert (c.name, "leakage") in checked, (stem, c.name)


def test_every_entry_resimulated(judged):
    gaps = [f"{s}: {v.name()}: {v.why}" for s, (_, _, vs) in judged.items() for v in vs
            if v.why in ("not re-simulated", "the Liberty has no such entry")]
    assert gaps == []


def test_every_entry_type_checked(judged):
    for stem, (_, _, vs) in judged.items():
        types = {v.etype for v in vs}
        assert set(TOLERANCE) | {"timing_sense"} <= types, (stem, sorted(types))


def test_out_of_tolerance_entries_are_unmet_rows(judged, tmp_path):
    want = [r for s, (lib, _, vs) in judged.items() for r in report.unmet_rows(lib, vs)]
    begin, end = unmet.markers(report.SECTION)
    text = gen_path("reports/unmet.md").read_text()
    assert begin in text and end in text
    section = text[text.index(begin):text.index(end)]
    tmp = tmp_path / "libcheck_rows.md"
    tmp.write_text(section)
    assert unmet.parse(tmp) == want
    n_bad = sum(not v.ok for _, (_, _, vs) in judged.items() for v in vs)
    assert (n_bad == 0) == (want == [])


def test_report_has_every_file_and_the_kit_calibration():
    text = gen_path("reports/libcheck.md").read_text()
    for p in LIBS:
        assert f"## {p.name}" in text
    assert "## Calibration" in text
    for c in KIT_CELLS:
        assert f"sky130_fd_sc_hd__{c} |" in text, c
    found = json.loads(KIT.read_text())["found"]
    assert {f["cell"] for f in found} == {f"sky130_fd_sc_hd__{c}" for c in KIT_CELLS}


# ---- planted damage -----------------------------------------------------------------------------
def _group(lib: model.Library, v: checks.Verdict):
    """The Liberty group that holds an entry (pin group, timing / internal_power group)."""
    cell = lib.cells[v.cell]
    if v.kind in ("leakage",):
        return next(g for g in cell.group.all("leakage_power")
                    if str(g.attrs.get("when", "")).strip('"') == v.when)
    if v.kind == "cell_leakage_power":
        return cell.group
    pin = cell.pin(v.pin)
    if v.etype == "capacitance":
        return pin
    kind = "internal_power" if v.ttype == "internal_power" else "timing"
    for g in pin.all(kind):
        rel = str(g.attrs.get("related_pin", "")).strip('"').split() or [""]
        tt = str(g.attrs.get("timing_type", "combinational")).strip('"')
        if v.related in rel and str(g.attrs.get("when", "")).strip('"') == v.when and \
                (kind == "internal_power" or tt == v.ttype):
            return g
    raise KeyError(v.name())


def _set(lib: model.Library, v: checks.Verdict, new: float) -> None:
    """Write `new` at the entry's point (a copy of the Liberty: callers deep-copy first)."""
    g = _group(lib, v)
    if v.etype == "capacitance":
        g.attrs[v.kind] = str(new)
        return
    if v.kind == "leakage":
        g.attrs["value"] = str(new)
        return
    if v.kind == "cell_leakage_power":
        g.attrs["cell_leakage_power"] = str(new)
        return
    t = next(t for t in g.groups if t.kind == v.kind)
    tab = lib.table(t)
    rows = [list(r) for r in tab.values]
    if len(v.at) == 2:
        rows[v.at[0]][v.at[1]] = new
    elif len(v.at) == 1:
        rows[0][v.at[0]] = new
    else:
        rows[0][0] = new
    t.attrs["values"] = [", ".join(f"{x:.8g}" for x in r) for r in rows]


def _caught(lib: model.Library, found: list[dict], v: checks.Verdict) -> bool:
    """The damaged copy fails on the entry's cell, pin and related pin."""
    vs = checks.compare(lib, [f for f in found if f["cell"] == v.cell])
    return any(not w.ok and w.cell == v.cell and w.pin == v.pin and w.related == v.related
               for w in vs)


def _allow(v: checks.Verdict, f: dict) -> float:
    rel, ab = TOLERANCE[v.etype]
    vals = list(f["states"].values())
    return rel * max(abs(min(vals)), abs(max(vals))) + ab


NUMERIC = tuple(TOLERANCE)

DAMAGE_NA = {
    ("capacitance", "sense"): "a pin capacitance belongs to no arc",
    ("capacitance", "best"): "the Liberty holds one capacitance for all states; the check is the states' span",
    ("power", "best"): "the Liberty does not say in which state an output energy is taken; the check is the span",
    ("leakage", "swap"): "a leakage state has no rise and fall",
    ("leakage", "sense"): "leakage belongs to no arc",
    ("pin_power", "sense"): "an input pin's internal power belongs to no arc",
    ("mpw", "sense"): "a pulse width has no timing_sense",
    ("constraint", "sense"): "a constraint arc has no timing_sense (its clock edge is its timing_type)",
}


@pytest.fixture(scope="module")
def clean(judged) -> dict[str, tuple[model.Library, list[dict], list[checks.Verdict]]]:
    """Each Liberty with every numeric entry set to the figure the verifier found (a copy the
    check passes whole): damage is planted here, so a defect the Liberty already has (a row of
    reports/unmet.md) cannot stand in for the damage being caught."""
    out = {}
    for stem, (lib, found, vs) in judged.items():
        good = copy.deepcopy(lib)
        for v in vs:
            if v.etype in TOLERANCE and isinstance(v.found, float):
                _set(good, v, v.found)
        again = checks.compare(good, found)
        out[stem] = (good, found, again)
    return out


def test_the_clean_copies_pass(clean):
    bad = [f"{s}: {v.name()}: {v.why}" for s, (_, _, vs) in clean.items() for v in vs
           if not v.ok and v.etype in TOLERANCE]
    assert bad == []


def _entries(clean, etype: str, pred=lambda v, f: True):
    """(stem, lib, found, verdict, found record) of a type's entries in the clean copies."""
    for stem, (lib, found, vs) in clean.items():
        byk = {checks.found_key(f): f for f in found}
        for v in vs:
            if v.etype == etype and v.ok and isinstance(v.found, float):
                f = byk[(v.cell, v.pin, v.related, v.ttype, v.when, v.kind, v.at)]
                if pred(v, f):
                    yield stem, lib, found, v, f


@pytest.mark.parametrize("etype", NUMERIC)
def test_factor_of_two_caught(clean, etype):
    for stem, lib, found, v, f in _entries(clean, etype, lambda v, f: abs(v.found) > 4 * TOLERANCE[v.etype][1]
                                           and f["combine"] != "range" or _span(f) < 0.3 * abs(v.found)):
        for k in (2.0, 0.5):
            bad = copy.deepcopy(lib)
            _set(bad, v, float(v.liberty) * k)
            assert _caught(bad, found, v), (stem, v.name(), k)
        return
    pytest.fail(f"no {etype} entry to plant a factor of 2 on")


def _span(f: dict) -> float:
    vals = list(f["states"].values())
    return max(vals) - min(vals) if vals else 0.0


def _pair(v: checks.Verdict) -> str | None:
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                 ("rise_power", "fall_power"), ("rise_constraint", "fall_constraint"),
                 ("rise_capacitance", "fall_capacitance")):
        if v.kind in (a, b):
            return b if v.kind == a else a
    return None


def _outside(x: float, f: dict) -> float:
    """How far x lies outside the figure an entry must hold (the worst state, or the span)."""
    vals = list(f["states"].values())
    lo, hi = (min(vals), max(vals)) if f["combine"] == "range" else (max(vals), max(vals))
    return max(lo - x, x - hi, 0.0)


@pytest.mark.parametrize("etype", NUMERIC)
def test_swapped_rise_and_fall_caught(clean, etype):
    """Where an entry's rise and fall twins differ by more than 1.5 x the tolerance, swapping
    them is caught. Where no twins of a type differ that much anywhere, the swap is no damage
    the simulation can tell from the truth: every swapped value would still be within
    tolerance, which is checked instead."""
    if (etype, "swap") in DAMAGE_NA:
        return
    byf = {}
    for stem, lib, found, v, f in _entries(clean, etype):
        byf[stem, v.cell, v.pin, v.related, v.ttype, v.when, v.kind, v.at] = (v, f)
    pairs = [(stem, v, f, tw) for (stem, *k), (v, f) in byf.items()
             if _pair(v) and (tw := byf.get((stem, *k[:5], _pair(v), k[6])))]
    assert pairs, f"no {etype} entry with a rise / fall twin"
    for stem, v, f, (w, _) in pairs:
        if _outside(float(w.liberty), f) > 1.5 * _allow(v, f):
            lib, found, _ = clean[stem]
            bad = copy.deepcopy(lib)
            _set(bad, v, float(w.liberty))
            _set(bad, w, float(v.liberty))
            assert _caught(bad, found, v), (stem, v.name())
            return
    assert all(_outside(float(w.liberty), f) <= _allow(v, f) for _, v, f, (w, _) in pairs)


@pytest.mark.parametrize("etype", [*NUMERIC, "timing_sense"])
def test_swapped_timing_sense_caught(clean, etype):
    """An arc whose timing_sense is swapped (positive <-> negative) fails on that arc, whichever
    of its entries one looks at."""
    if (etype, "sense") in DAMAGE_NA:
        return
    for stem, (lib, found, vs) in clean.items():
        for v in vs:
            if v.etype != etype or not v.ok:
                continue
            cell = lib.cells[v.cell]
            if v.pin not in cell.outputs:
                continue
            g = next((g for g in cell.pin(v.pin).all("timing")
                      if v.related in str(g.attrs.get("related_pin", "")).split()
                      and str(g.attrs.get("timing_sense", "")).strip('"') in ("positive_unate", "negative_unate")), None)
            if g is None:
                continue
            bad = copy.deepcopy(lib)
            g2 = next(x for x in bad.cells[v.cell].pin(v.pin).all("timing")
                      if v.related in str(x.attrs.get("related_pin", "")).split()
                      and x.attrs.get("timing_sense") == g.attrs.get("timing_sense"))
            s = str(g2.attrs["timing_sense"]).strip('"')
            g2.attrs["timing_sense"] = "negative_unate" if s == "positive_unate" else "positive_unate"
            assert _caught(bad, found, v), (stem, v.name())
            return
    pytest.fail(f"no {etype} entry on an arc with a timing_sense")


@pytest.mark.parametrize("etype", NUMERIC)
def test_best_state_for_the_worst_caught(clean, etype):
    """Where the states of an entry are more than twice the tolerance apart, the best state's
    figure in place of the worst is caught (for a `when` entry: another state's figure)."""
    if (etype, "best") in DAMAGE_NA:
        return
    for stem, lib, found, v, f in _entries(clean, etype):
        vals = sorted(f["states"].values())
        if f["combine"] == "worst" and len(vals) > 1 and vals[-1] - vals[0] > 2 * _allow(v, f):
            bad = copy.deepcopy(lib)
            _set(bad, v, vals[0])
            assert _caught(bad, found, v), (stem, v.name())
            return
    # `when` entries (leakage, input-pin power): another state's value in its place
    ws = list(_entries(clean, etype, lambda v, f: bool(v.when)))
    for stem, lib, found, v, f in ws:
        for stem2, _, _, w, _ in ws:
            if stem2 == stem and (w.cell, w.pin, w.kind, w.at) == (v.cell, v.pin, v.kind, v.at) \
                    and w.when != v.when and abs(float(w.liberty) - float(v.liberty)) > 2 * _allow(v, f):
                bad = copy.deepcopy(lib)
                _set(bad, v, float(w.liberty))
                assert _caught(bad, found, v), (stem, v.name())
                return
    pytest.fail(f"no {etype} entry with states far enough apart")


@pytest.mark.parametrize("etype", NUMERIC)
def test_just_inside_passes_just_outside_fails(clean, etype):
    """Beyond each end of the found figure (the worst state; a span's ends): 0.95 of the
    allowance passes, 1.05 fails."""
    for stem, lib, found, v, f in _entries(clean, etype):
        vals = list(f["states"].values())
        rel, ab = TOLERANCE[etype]
        if f["combine"] == "range":
            lo, hi = min(vals), max(vals)
            allow = rel * max(abs(lo), abs(hi)) + ab
        else:
            lo = hi = max(vals)
            allow = rel * abs(hi) + ab
        for end, side in ((hi, 1), (lo, -1)):
            for k, ok in ((0.95, True), (1.05, False)):
                r = checks.judge(etype, end + side * k * allow, f)
                assert r[2] is ok, (stem, v.name(), side, k, r)
        return
    pytest.fail(f"no {etype} entry")


def test_range_entries_edges():
    """A `range` entry (energy, capacitance): inside the span passes; beyond either end by more
    than the allowance fails, by less passes."""
    f = {"states": {"a": 1.0, "b": 2.0}, "combine": "range", "note": ""}
    rel, ab = TOLERANCE["capacitance"]
    allow = rel * 2.0 + ab
    assert checks.judge("capacitance", 1.5, f)[2]
    assert checks.judge("capacitance", 2.0 + 0.95 * allow, f)[2]
    assert not checks.judge("capacitance", 2.0 + 1.05 * allow, f)[2]
    assert checks.judge("capacitance", 1.0 - 0.95 * allow, f)[2]
    assert not checks.judge("capacitance", 1.0 - 1.05 * allow, f)[2]


# ---- the function reader ----------------------------------------------------------------------
@pytest.mark.parametrize("text,values,want", [
    ("!((A1 | A2) & (B1 | B2))", {"A1": 1, "A2": 0, "B1": 0, "B2": 1}, 0),
    ("A ^ B ^ CIN", {"A": 1, "B": 1, "CIN": 1}, 1),
    ("A' B + C", {"A": 0, "B": 1, "C": 0}, 1),
    ("(D&DE) | (IQ&!DE)", {"D": 1, "DE": 0, "IQ": 0}, 0),
    ("(TE')", {"TE": 1}, 0),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),        # & binds tighter than |
])
def test_function_reader(text, values, want):
    assert logic.evaluate(text, values) == want


@pytest.mark.parametrize("text", ["A &", "(A | B", "A $ B", "A & )"])
def test_function_reader_refuses(text):
    with pytest.raises(logic.FunctionError, match="A"):
        logic.evaluate(text, {"A": 1, "B": 0})


# ---- bad input --------------------------------------------------------------------------------
def _cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "witrack.libcheck", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_header_without_corner_refused(tmp_path):
    text = LIBS[0].read_text().replace("nom_voltage", "nom_voltagex", 1)
    bad = tmp_path / "wt333__tt_025C_1v80.lib"
    bad.write_text(text)
    out = tmp_path / "r.json"
    r = _cli("run", "--liberty", str(bad), "--netlists", str(ROOT / "build/wt333/pex"),
             "--cells", "wt333__inv_1", "--out", str(out), "--work", str(tmp_path / "w"))
    assert r.returncode == 1 and "nom_voltage" in r.stderr and len(r.stderr.strip().splitlines()) == 1, r.stderr
    assert not out.exists() and not out.with_name("r.json.tmp").exists()


def test_netlist_without_the_cell_refused(tmp_path):
    net = tmp_path / "net"
    net.mkdir()
    (net / "wt333__inv_1.spice").write_text(".subckt nokit_inv A Y VPWR VGND VPB VNB\n.ends\n")
    out = tmp_path / "r.json"
    r = _cli("run", "--liberty", str(LIBS[0]), "--netlists", str(net), "--cells", "wt333__inv_1",
             "--out", str(out), "--work", str(tmp_path / "w"))
    assert r.returncode == 1 and "no .subckt wt333__inv_1" in r.stderr, r.stderr
    assert not out.exists()
