"""Device-sizing study: energy per transition and delay vs W of INV_1, NAND2_1 (ngspice, tt_025C_1v80).

`python -m witrack.characterise.proofs.sizing [--out docs/sizing.md]`

For each cell one SPICE deck is generated (build/sizing/<cell>/<cell>.sp) from the hand CDL topology
(cells/<cell>.cdl) with W substituted.  Every sweep point (plus the drawn sizes of
cells/<cell>.py) is a separate instance in that one deck, with its own driver and its own DUT
supply source, so one ngspice process (one model load) measures the whole sweep of a cell; the
two cells run side by side (engine.ngspice.simulate_all), which returns the `meas` and `print`
values each run printed.

A cell's sweep stays one deck, not split by sweep point as the DCO and TDC proofs split theirs:
its instances share one transient, so its time steps, and one operating point per leakage state,
so its Newton iterations; a deck of fewer instances takes other steps. Split into two decks of
half the instances each (run once to see), the measurements moved by up to 8e-5 of their value
(NAND2_1's drawn E fall 0.794945 against 0.794879 fJ; no printed figure of docs/sizing.md
changed), and nothing was gained: each cell's deck costs 1-2 s of CPU, about what its two halves
cost.
"""
from __future__ import annotations

import argparse
import importlib.util
import json
import re
import time
from dataclasses import dataclass, asdict
from pathlib import Path

from witrack.committed import gen_path
from witrack import ROOT, cli, kit, rules as _rules
from witrack.characterise.engine import ngspice
from witrack.characterise.engine.corners import corner
from witrack.characterise.engine.models import pdk_lib, spice_setup
from witrack.characterise.engine.pool import jobs_cap
from witrack.characterise.engine.ports import cdl_ports
from witrack.cells import _script

CORNER = corner("tt_025C_1v80")     # the study is pre-layout, at the typical corner only
VDD = CORNER.vdd
TEMP = CORNER.temp
L = 0.15
WN_SWEEP = (0.42, 0.52, 0.64, 0.84)
RATIO_SWEEP = (1.0, 1.3, 1.6, 2.0, 2.5)
LOAD_F = 4e-15                    # lumped output load (no extra fan-out gate)
SRC_EDGE = 50e-12                 # ideal source 0-100 % edge into the driver
OPTIONS = ".option nomod"         # ngspice's default tolerances and gmin (floors.option)
# stimulus timing (s): driver input rises at T_RISE (DUT output rises), falls at T_FALL
T_RISE, T_FALL, T_STOP = 0.2e-9, 1.2e-9, 2.2e-9
# selection criteria (fixed before looking at results)
DELAY_BOUND = 1.25                # max(tpLH, tpHL) <= DELAY_BOUND * fastest point at the same Wn
BALANCE_BOUND = 1.5               # max(tpLH, tpHL) / min(tpLH, tpHL) <= BALANCE_BOUND

CELLS = {
    # cell (its CDL's subckt): (switched input, other inputs tied to the DUT supply)
    "inv_1": ("A", ()),
    "nand2_1": ("A", ("B",)),
}


GRID = _rules.load().grid                  # um (x.1); Wp = Wn * ratio snapped to this grid
_INV = _script("inv_1")
DRIVER_WN, DRIVER_WP = _INV.WN, _INV.WP    # the drawn INV_1 drives the DUT input


def snap(x: float) -> float:
    return round(round(x / GRID) * GRID, 3)


def drawn_sizes(cell: str) -> tuple[float, float]:
    spec = importlib.util.spec_from_file_location(f"_cell_{cell}", ROOT / "cells" / f"{cell}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return float(mod.WN), float(mod.WP)


def parametrised_subckt(cell: str) -> tuple[str, list[str]]:
    """The hand CDL subckt with W of every nfet -> {wn}, every pfet -> {wp}; returns (text, ports).
    The ports come from the one port reader; only the device lines are read here."""
    ports = cdl_ports(cell)
    text = (ROOT / "cells" / f"{cell}.cdl").read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .subckt {cell} body in cells/{cell}.cdl")
    body = m.group(1)
    out = []
    for line in body.strip().splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        model = line.split()[5]
        if model not in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"):
            raise ValueError(f"{cell}: unexpected device model {model}")
        w = "{wn}" if "nfet" in model else "{wp}"
        line = re.sub(r"\bW=\S+", f"W={w}", line)
        line = re.sub(r"\bL=\S+", f"L={L}", line)
        out.append(line)
    sub = f".subckt sw_{cell} {' '.join(ports)} wn=0.42 wp=0.54\n" + "\n".join(out) + "\n.ends\n"
    return sub, ports


@dataclass
class Point:
    tag: str
    wn: float
    wp: float
    ratio: float | None     # None for the drawn-size instance
    tplh: float = 0.0       # s
    tphl: float = 0.0
    tr: float = 0.0         # output 20-80 % rise
    tf: float = 0.0         # output 20-80 % fall
    in_tr: float = 0.0      # DUT input 20-80 % rise / fall (slew set by the driver)
    in_tf: float = 0.0
    e_rise: float = 0.0     # J drawn from the DUT supply over the rising-output edge
    e_fall: float = 0.0     # J over the falling-output edge
    leak_hi: float = 0.0    # W, static power with output high
    leak_lo: float = 0.0    # W, output low

    @property
    def delay(self) -> float:
        return max(self.tplh, self.tphl)

    @property
    def energy(self) -> float:
        """Energy per transition: mean of the rising and falling output edges."""
        return (self.e_rise + self.e_fall) / 2

    @property
    def balance(self) -> float:
        return max(self.tplh, self.tphl) / min(self.tplh, self.tphl)

    @property
    def leakage(self) -> float:
        return (self.leak_hi + self.leak_lo) / 2


def sweep_points(cell: str) -> list[Point]:
    pts = [Point(f"p{i}_{j}", wn, snap(wn * r), r)
           for i, wn in enumerate(WN_SWEEP) for j, r in enumerate(RATIO_SWEEP)]
    wn, wp = drawn_sizes(cell)
    pts.append(Point("drawn", wn, wp, None))
    return pts


def deck(cell: str, pts: list[Point]) -> str:
    sw, tied = CELLS[cell]
    sub, ports = parametrised_subckt(cell)
    drv, _ = parametrised_subckt("inv_1")
    drv = drv.replace(".subckt sw_inv_1", ".subckt drv_inv", 1)
    e = SRC_EDGE
    L_ = [f"* sizing sweep of {cell}: {len(pts)} instances, {CORNER.name}",
          spice_setup(CORNER.section), f".temp {TEMP:g}", OPTIONS, sub, drv,
          f"Vdrv vdrv 0 {VDD}",
          "Vlk src srcp 0  $ DC offset, 0 in the transient; set to VDD for the output-high leakage point",
          f"Vsrc srcp 0 PWL(0 0 {T_RISE} 0 {T_RISE + e} {VDD} {T_FALL} {VDD} {T_FALL + e} 0)"]
    for p in pts:
        k = p.tag
        conn = {"VGND": "0", "VNB": "0", "VPB": f"vd_{k}", "VPWR": f"vd_{k}",
                "Y": f"y_{k}", sw: f"in_{k}"}
        for t in tied:
            conn[t] = f"vd_{k}"
        L_ += [f"Vd_{k} vd_{k} 0 {VDD}",
               f"Xdrv_{k} src in_{k} 0 0 vdrv vdrv drv_inv wn={DRIVER_WN} wp={DRIVER_WP}",
               f"Xdut_{k} {' '.join(conn[q] for q in ports)} sw_{cell} wn={p.wn} wp={p.wp}",
               f"Cl_{k} y_{k} 0 {LOAD_F}"]
    lo, hi, mid = 0.2 * VDD, 0.8 * VDD, 0.5 * VDD
    a, b = T_RISE - 0.05e-9, T_FALL - 0.05e-9      # edge windows [a, b) and [b, T_STOP)
    ctl = [".control", "set noaskquit", f"tran 1p {T_STOP}"]
    for p in pts:
        k, y, i = p.tag, f"v(y_{p.tag})", f"v(in_{p.tag})"
        ctl += [
            f"meas tran tplh_{k} trig {i} val={mid} fall=1 targ {y} val={mid} rise=1",
            f"meas tran tphl_{k} trig {i} val={mid} rise=1 targ {y} val={mid} fall=1",
            f"meas tran tr_{k} trig {y} val={lo} rise=1 targ {y} val={hi} rise=1",
            f"meas tran tf_{k} trig {y} val={hi} fall=1 targ {y} val={lo} fall=1",
            f"meas tran intr_{k} trig {i} val={lo} rise=1 targ {i} val={hi} rise=1",
            f"meas tran intf_{k} trig {i} val={hi} fall=1 targ {i} val={lo} fall=1",
            f"let p_{k} = -{VDD}*i(vd_{k})",
            f"meas tran erise_{k} integ p_{k} from={a} to={b}",
            f"meas tran efall_{k} integ p_{k} from={b} to={T_STOP - 0.05e-9}",
        ]
    # leakage: DC operating points (a transient tail, e.g. NAND2's stack node charging in
    # subthreshold, would otherwise dominate).  Source 0 V -> DUT input high -> output low.
    ctl += ["op"] + [f"let llo_{p.tag} = -{VDD}*i(vd_{p.tag})" for p in pts] \
        + [f"print llo_{p.tag}" for p in pts]
    ctl += [f"alter vlk dc={VDD}", "op"] + [f"let lhi_{p.tag} = -{VDD}*i(vd_{p.tag})" for p in pts] \
        + [f"print lhi_{p.tag}" for p in pts]
    ctl += ["quit", ".endc", ".end", ""]
    return "\n".join(L_ + ctl)


FIELDS = {"tplh": "tplh", "tphl": "tphl", "tr": "tr", "tf": "tf", "intr": "in_tr", "intf": "in_tf",
          "erise": "e_rise", "efall": "e_fall", "lhi": "leak_hi", "llo": "leak_lo"}
"""The deck's measurement <key>_<tag> of each sweep point -> the Point field it fills."""


def stem(cell: str, outdir: Path) -> Path:
    """<outdir>/<cell>/<cell>: each cell's deck in a folder of its own (the cells run side by
    side, so none shares a run folder)."""
    return outdir / cell / cell


def finish(cell: str, pts: list[Point], m: dict[str, float], log: Path) -> list[Point]:
    """Fill the points from the cell's measurements; every one of them must be there."""
    missing = [f"{k}_{p.tag}" for p in pts for k in FIELDS if f"{k}_{p.tag}" not in m]
    if missing:
        raise RuntimeError(f"ngspice {cell}: missing measurements {missing[:6]} (see {log})")
    for p in pts:
        for k, attr in FIELDS.items():
            setattr(p, attr, m[f"{k}_{p.tag}"])
    return pts


def run(cells=tuple(CELLS), outdir: Path | None = None, verbose=True) -> dict[str, list[Point]]:
    """Run every cell's sweep (one ngspice process per cell, side by side)."""
    outdir = outdir or ROOT / "build" / "sizing"
    t0 = time.monotonic()
    pts = {c: sweep_points(c) for c in cells}
    stems = {c: stem(c, outdir) for c in cells}
    if verbose:
        for c in cells:
            print(f"sizing: {c}: {len(pts[c])} instances -> {stems[c]}.sp", flush=True)
    runs = ngspice.simulate_all([(deck(c, pts[c]), stems[c], f"sizing {c}") for c in cells],
                                min(len(cells), jobs_cap()))
    res = {c: finish(c, pts[c], m, ngspice.files(stems[c])[1])
           for c, m in zip(cells, runs)}
    if verbose:
        print(f"sizing: {', '.join(cells)}: done after {time.monotonic() - t0:.1f} s", flush=True)
    (outdir / "results.json").write_text(json.dumps(
        {c: [asdict(p) | {"energy": p.energy, "delay": p.delay} for p in ps] for c, ps in res.items()},
        indent=1))
    return res


def choose(cell: str, pts: list[Point]) -> tuple[Point, list[Point]]:
    """Least-energy sweep point of `cell` meeting the delay and balance bounds; returns
    (choice, eligible)."""
    sweep = [p for p in pts if p.ratio is not None]
    fastest = {wn: min(p.delay for p in sweep if p.wn == wn) for wn in WN_SWEEP}
    ok = [p for p in sweep
          if p.delay <= DELAY_BOUND * fastest[p.wn] and p.balance <= BALANCE_BOUND]
    if not ok:
        raise RuntimeError(f"{cell} {CORNER.name}: no sweep point has max(tpLH, tpHL) <= {DELAY_BOUND} x "
                           f"the fastest at its Wn and tpLH/tpHL balance <= {BALANCE_BOUND}")
    return min(ok, key=lambda p: p.energy), ok


def nearest_ratio(r: float) -> float:
    return min(RATIO_SWEEP, key=lambda x: abs(x - r))


def agrees(choice: Point, wn: float, wp: float) -> bool:
    """Drawn sizes agree: same Wn (within half the drawing grid: no drawable width lies
    closer), and the drawn Wp/Wn is nearest to the chosen swept ratio."""
    return abs(wn - choice.wn) < GRID / 2 and nearest_ratio(wp / wn) == choice.ratio


def _f(x, unit):
    return f"{x / unit:.1f}"


def report(res: dict[str, list[Point]]) -> str:
    """The study as Markdown. No run time in it: the file is committed and must only change
    when a figure does, not when the machine is faster or busier (main() prints the time)."""
    o = ["# Device sizing (generated by `python -m witrack.characterise.proofs.sizing`; do not edit)", ""]
    o += ["## Method", "",
          f"- Devices: sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, L = {L} um, "
          "topology from the hand CDL (cells/*.cdl) with W substituted; NAND2_1's two stacked "
          "nfets share Wn and both pfets share Wp.",
          f"- Sweep: Wn in {{{', '.join(map(str, WN_SWEEP))}}} um x Wp/Wn in "
          f"{{{', '.join(map(str, RATIO_SWEEP))}}}; Wp snapped to {GRID} um. Lower bound Wn = 0.42 um "
          "(the drawing rule: narrower standard-cell nfets extract as special_nfet_01v8). The drawn "
          "sizes of cells/<cell>.py are simulated as one more instance (row `drawn`).",
          f"- Corner: {CORNER.name} ({kit.shown(pdk_lib())}), VDD = {VDD} V, {TEMP:g} C, pre-layout (no parasitics).",
          f"- Input: ideal source with {SRC_EDGE * 1e12:.0f} ps 0-100 % edges into an INV_1-sized "
          f"driver (Wn {DRIVER_WN}, Wp {DRIVER_WP}) on its own supply; the DUT input slew therefore "
          "depends on the DUT input capacitance (columns `in tr`/`in tf`, 20-80 %).",
          f"- Load: {LOAD_F * 1e15:.0f} fF lumped capacitor on the output; no additional fan-out gate.",
          "- NAND2_1: input A (the stack device next to VGND) switches, B tied high.",
          "- Delays at 50 % crossings (DUT input to DUT output); transitions 20-80 %.",
          "- Energy: integral of VDD x (DUT supply current) only (driver supply excluded), over the "
          "rising-output edge (E rise) and the falling-output edge (E fall), 1 ns windows each; "
          "energy per transition E = (E rise + E fall) / 2. E fall can be slightly negative: the input "
          "edge couples through the gate-drain capacitance, lifting the output above VDD so the "
          "pfet returns charge to the supply; the sum over both edges is the net energy per cycle. "
          "Leakage: DUT supply power at DC operating points with the output high and low, mean of "
          "the two.",
          f"- Selection: least E among sweep points with max(tpLH, tpHL) <= {DELAY_BOUND} x the "
          f"fastest point at the same Wn, and max/min(tpLH, tpHL) <= {BALANCE_BOUND}.",
          "- One ngspice process per cell (all instances in one deck, decks in build/sizing/).", ""]
    verdicts = []
    for cell, pts in res.items():
        ch, ok = choose(cell, pts)
        wn, wp = drawn_sizes(cell)
        dr = next(p for p in pts if p.ratio is None)
        o += [f"## {cell.upper()}", "",
              "| Wn | Wp | Wp/Wn | tpLH ps | tpHL ps | max ps | tr ps | tf ps | in tr ps | in tf ps "
              "| E rise fJ | E fall fJ | E fJ | leak pW | ok |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for p in pts:
            mark = "**chosen**" if p is ch else ("yes" if p in ok else ("" if p.ratio else "(drawn)"))
            o.append(f"| {p.wn} | {p.wp} | {p.ratio if p.ratio else f'{p.wp / p.wn:.2f}'} | "
                     f"{_f(p.tplh, 1e-12)} | {_f(p.tphl, 1e-12)} | {_f(p.delay, 1e-12)} | "
                     f"{_f(p.tr, 1e-12)} | {_f(p.tf, 1e-12)} | {_f(p.in_tr, 1e-12)} | "
                     f"{_f(p.in_tf, 1e-12)} | {p.e_rise * 1e15:.2f} | {p.e_fall * 1e15:.2f} | "
                     f"{p.energy * 1e15:.2f} | {p.leakage * 1e12:.1f} | {mark} |")
        ag = agrees(ch, wn, wp)
        o += ["", f"Chosen: Wn = {ch.wn} um, Wp = {ch.wp} um (Wp/Wn = {ch.ratio}): "
              f"E = {ch.energy * 1e15:.2f} fJ, tpLH = {_f(ch.tplh, 1e-12)} ps, "
              f"tpHL = {_f(ch.tphl, 1e-12)} ps.",
              f"Drawn (cells/{cell}.py): Wn = {wn} um, Wp = {wp} um (Wp/Wn = {wp / wn:.3f}, nearest "
              f"swept ratio {nearest_ratio(wp / wn)}): E = {dr.energy * 1e15:.2f} fJ, "
              f"tpLH = {_f(dr.tplh, 1e-12)} ps, tpHL = {_f(dr.tphl, 1e-12)} ps.",
              "Verdict: the drawn sizes " + ("AGREE with" if ag else "DO NOT AGREE with") +
              " the chosen sizes (criterion: same Wn and drawn Wp/Wn nearest to the chosen swept "
              "ratio).", ""]
        verdicts.append((cell, ch, ag))
    o += ["## Rule", ""]
    for cell, ch, ag in verdicts:
        o.append(f"- {cell.upper()}: minimum-energy sizing is Wn = {ch.wn} um with Wp/Wn = "
                 f"{ch.ratio} (Wp = {ch.wp} um): energy rises with Wn at every ratio, so Wn stays at "
                 f"the smallest drawable width; {ch.ratio} is the smallest swept ratio whose rise/fall "
                 f"delays are within {BALANCE_BOUND}:1 and whose worst delay is within "
                 f"{DELAY_BOUND}x of the fastest point at that Wn."
                 if ch.ratio == min(p.ratio for p in choose(cell, res[cell])[1] if p.wn == ch.wn)
                 else f"- {cell.upper()}: Wn = {ch.wn} um, Wp/Wn = {ch.ratio} (Wp = {ch.wp} um): the "
                 "least-energy point meeting the bounds.")
    o.append("")
    o += library_rule(res)
    return "\n".join(o)


def energy_rises_with_wn(pts: list[Point]) -> bool:
    """True if, at every swept Wp/Wn, energy per transition rises strictly with Wn."""
    g = {(p.wn, p.ratio): p for p in pts if p.ratio is not None}
    return all(g[a, r].energy < g[b, r].energy
               for r in RATIO_SWEEP for a, b in zip(WN_SWEEP, WN_SWEEP[1:]))


def library_rule(res: dict[str, list[Point]]) -> list[str]:
    """The sizing rule every cell of the library follows, stated from the two studied cells:
    INV_1 stands for single pfets and series pfet stacks, NAND2_1 for parallel pull-ups."""
    inv, _ = choose("inv_1", res["inv_1"])
    nand, _ = choose("nand2_1", res["nand2_1"])
    rises = all(energy_rises_with_wn(res[c]) for c in ("inv_1", "nand2_1"))
    why_wn = ("energy per transition rises with Wn at every swept Wp/Wn in both INV_1 and NAND2_1, "
              "so Wn stays at the smallest drawable width" if rises else
              "the least-energy point of both studied cells has this Wn")
    if inv.wn != nand.wn:
        raise RuntimeError(f"studied cells disagree on Wn ({inv.wn}, {nand.wn}): no single library rule")
    wn = inv.wn
    return [
        "## Library rule", "",
        "Every cell in cells/ is sized from the two studied cells (tests/test_sizing.py checks the "
        "hand CDLs):", "",
        f"- Wn = {wn} um for every nfet: {why_wn}. This includes the MOS load capacitors and the "
        "load switches of the trim cells, which stay minimum nfets.",
        f"- Wp = {inv.ratio} x Wn = {inv.wp} um for the pfets of inverting stages whose pull-up "
        "is a single pfet or a series pfet stack (inverters and inverter fingers, NOR and AOI "
        "pull-ups, clocked / tri-state stacks): INV_1's least-energy point within the delay and "
        "rise/fall-balance bounds. A series stack is not widened further.",
        f"- Wp = {nand.ratio} x Wn = {nand.wp} um for the parallel pull-ups of NAND2 gates (pfets "
        "in parallel from VPWR straight to the gate output): NAND2_1's least-energy point within "
        "the same bounds.",
        "- Tie cells (a device whose gate sits on a supply rail) switch nothing and are outside "
        "this rule.", ""]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(gen_path("docs/sizing.md")))
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    res = run()
    el = time.monotonic() - t0
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(res))
    print(f"sizing: wrote {out} ({el:.1f} s)")
    for cell, pts in res.items():
        ch, _ = choose(cell, pts)
        wn, wp = drawn_sizes(cell)
        print(f"sizing: {cell}: chosen Wn={ch.wn} Wp={ch.wp}; drawn Wn={wn} Wp={wp}; "
              f"{'agree' if agrees(ch, wn, wp) else 'DISAGREE'}")


if __name__ == "__main__":
    cli.run(main)
