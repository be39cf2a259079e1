"""Device-sizing study (witrack.characterise.proofs.sizing): runs the real ngspice sweep and checks physics."""
import re
from collections import defaultdict

import pytest

from witrack import ROOT
from witrack.characterise.engine import floors
from witrack.characterise.proofs import sizing as S


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    return S.run(outdir=tmp_path_factory.mktemp("sizing"), verbose=False)


def grid(pts):
    return {(p.wn, p.ratio): p for p in pts if p.ratio is not None}


@pytest.mark.parametrize("cell", list(S.CELLS))
def test_complete(sweep, cell):
    pts = sweep[cell]
    assert len(grid(pts)) == len(S.WN_SWEEP) * len(S.RATIO_SWEEP)
    assert sum(p.ratio is None for p in pts) == 1  # the drawn sizes


@pytest.mark.parametrize("cell", list(S.CELLS))
def test_energy_rises_with_wn(sweep, cell):
    g = grid(sweep[cell])
    for r in S.RATIO_SWEEP:
        e = [g[wn, r].energy for wn in S.WN_SWEEP]
        assert all(a < b for a, b in zip(e, e[1:])), f"{cell} ratio {r}: E vs Wn {e}"


@pytest.mark.parametrize("cell", list(S.CELLS))
def test_tplh_falls_with_ratio(sweep, cell):
    g = grid(sweep[cell])
    for wn in S.WN_SWEEP:
        d = [g[wn, r].tplh for r in S.RATIO_SWEEP]
        assert all(a > b for a, b in zip(d, d[1:])), f"{cell} Wn {wn}: tpLH vs Wp/Wn {d}"


@pytest.mark.parametrize("cell", list(S.CELLS))
def test_plausible_ranges(sweep, cell):
    """Physical floors, each named by cell, corner and sweep point: the rising edge draws at
    least C_load x VDD^2 from the supply, so a transition (half a cycle) at least half of it;
    each leakage state at least gmin x VDD^2 / 2 (floors.leak_floor at the deck's gmin, the
    least a state with a channel path between the rails draws). Ceilings and delay bounds are
    sanity ranges for a minimum-size gate driving 4 fF."""
    for p in sweep[cell]:
        where = f"{cell} {S.CORNER.name} {p.tag} (Wn {p.wn}, Wp {p.wp})"
        e_min = S.LOAD_F * S.VDD ** 2
        assert e_min / 2 < p.energy < 100e-15, \
            f"{where}: E {p.energy:.3g} J (floor C V^2 / 2 = {e_min / 2:.3g} J)"
        assert p.e_rise > e_min, f"{where}: E rise {p.e_rise:.3g} J not above C V^2 = {e_min:.3g} J"
        for what, t in (("tpLH", p.tplh), ("tpHL", p.tphl), ("tr", p.tr), ("tf", p.tf)):
            assert 5e-12 < t < 500e-12, f"{where}: {what} {t:.3g} s"
        p_floor = floors.leak_floor(S.OPTIONS, S.VDD) * S.VDD
        for state, w in (("output high", p.leak_hi), ("output low", p.leak_lo)):
            assert p_floor < w < 1e-9, \
                f"{where} {state}: leakage {w:.3g} W (floor gmin x VDD^2 / 2 = {p_floor:.3g} W)"


def test_inv_1_drawn_sizes_are_the_chosen_ones(sweep):
    ch, _ = S.choose("inv_1", sweep["inv_1"])
    wn, wp = S.drawn_sizes("inv_1")
    assert S.agrees(ch, wn, wp), (
        f"cells/inv_1.py draws Wn={wn} Wp={wp} (Wp/Wn={wp / wn:.2f}) but the sizing study chooses "
        f"Wn={ch.wn} Wp={ch.wp} (Wp/Wn={ch.ratio}) under its stated bounds; see docs/sizing.md")


# ---- library rule (docs/sizing.md, "Library rule") on every hand CDL -----------------------
WN_MIN = 0.42
WP_SERIES = 0.84     # INV_1's choice: single pfets and series stacks
WP_PARALLEL = 0.67   # NAND2_1's choice: parallel pull-ups from VPWR to the gate output
RAILS = {"VPWR", "VGND"}


DIODE = "sky130_fd_pr__diode_pw2nd_05v5"  # the antenna diode (DIODE): no W, outside the rule


def cdl_devices(path):
    """(name, drain, gate, source, kind, W) of every FET of the one subckt in a hand CDL; the
    only other device allowed is the antenna diode, from VNB to a pin."""
    devs = []
    for line in path.read_text().splitlines():
        f = line.split()
        if not f or not f[0].upper().startswith("X"):
            continue
        if len(f) > 3 and f[3] == DIODE:
            assert f[1] == "VNB", f"{path.name}: {line}: an antenna diode's anode is VNB"
            continue
        assert len(f) >= 6, f"{path.name}: {line}: not a kit fet"
        kind = "n" if "nfet" in f[5] else "p" if "pfet" in f[5] else None
        assert kind, f"{path.name}: {line}: not a kit fet"
        w = float(re.search(r"\bW=([0-9.]+)", line).group(1))
        devs.append((f[0], f[1], f[2], f[3], kind, w))
    return devs


def nand_pullups(devs):
    """Names of pfets in a NAND parallel pull-up: two or more pfets with different gates, all
    between VPWR and one node that an nfet also drives (the gate output, not an internal node of
    an AOI pull-up, which only pfets reach)."""
    n_nodes = {x for d in devs if d[4] == "n" for x in (d[1], d[3])}
    groups = defaultdict(list)
    for name, dr, g, src, kind, _ in devs:
        if kind == "p" and "VPWR" in (dr, src) and dr != src:
            out = src if dr == "VPWR" else dr
            groups[out].append((name, g))
    return {name for out, ds in groups.items()
            if out in n_nodes and len({g for _, g in ds}) >= 2 for name, _ in ds}


CDLS = sorted((ROOT / "cells").glob("*.cdl"))


def test_nand_detection():
    """The detector finds NAND2_1's and XNOR2_1's NAND pull-ups and nothing in INV_4 (fingers)
    or the AOI/OAI pull-ups (MUX2_1, XOR2_1, AOI21_1, AOI22_1, OAI21_1, OAI22_1)."""
    get = lambda c: nand_pullups(cdl_devices(ROOT / "cells" / f"{c}.cdl"))
    assert get("nand2_1") == {"XMP0", "XMP1"}
    assert get("inv_4") == set()
    assert get("mux2_1") == set()
    assert get("xor2_1") == set()
    assert get("xnor2_1") == {"XMP0", "XMP1"}
    for cell in ("aoi21_1", "aoi22_1", "oai21_1", "oai22_1"):
        assert get(cell) == set(), cell
    assert len(get("dly_coarse")) == 6


@pytest.mark.parametrize("cdl", CDLS, ids=lambda p: p.stem)
def test_cdl_follows_library_rule(cdl):
    devs = cdl_devices(cdl)
    par = nand_pullups(devs)
    for name, dr, g, src, kind, w in devs:
        what = f"{cdl.name} {name} ({kind}fet D={dr} G={g} S={src}) W={w}"
        assert w >= WN_MIN - 1e-9, what
        if kind == "n":
            continue
        if g in RAILS:  # tie cell (TIEHI): the pfet switches nothing; outside the sizing rule
            continue
        want = WP_PARALLEL if name in par else WP_SERIES
        assert abs(w - want) < 1e-9, f"{what}: the library rule wants W={want}"
