"""DCO proof: a 7-stage ring oscillator of wt333 cells (Magic-extracted netlists with parasitic C),
simulated in ngspice at the corners of use `proof` (witrack/characterise/engine/corners.py: the
Liberty's tt_025C_1v80 and ss_100C_1v60) over every control word.

`python -m witrack.characterise.proofs.dco [--out reports/dco.md] [--cached]`

Ring (all cells are the wt333__<cell> subcircuits of build/wt333/pex/, VPB = VPWR, VNB = VGND):

    EN --A[NAND2_1]Y--> s0 -> 6 x ( [DLY_TRIM2] A->X  -> [INV_1] A->Y ) -> s6
    s6 -> IN[DLY_COARSE 0]OUT -> IN[DLY_COARSE 1] ... [DLY_COARSE 3]     (forward chain)
    fb <- RETO[DLY_COARSE 0]RET <- RETO[DLY_COARSE 1] ... RET[3] = VPWR  (return chain)
    fb -> B of the NAND2_1

Seven inverting stages: stage 1 is the NAND2_1 enable gate (runs when EN = 1), stages 2-7 are
DLY_TRIM2 (non-inverting buffer with 2 switched loads on its internal node) followed by an INV_1.
The coarse segment is a DLY_COARSE delay line, which is non-inverting for every setting (2k + 2
NAND gates on the path), so the ring always has an odd number (7) of inversions.

Control word (4 bits) = coarse C (2 bits, MSBs) x fine F (2 bits, LSBs), code = 4 C + F:
- coarse C in 0..3: DLY_COARSE cells 0..C-1 have EN = 1, cell C turns the edge around (EN = 0),
  cells > C have EN = 0 (thermometer EN; cell 3's EN is always 0).  Each coarse step adds two
  NAND gates (forward OUT and return RETO) to the loop.
- fine F in 0..3: thermometer over three groups of trim bits (FINE_GROUPS): T0 of cells 0..2,
  T0 of cells 3..5, T1 of cells 0..1; F groups are on.  Every fine step switches three 1x loads
  (or two 2x loads) more onto DLY_TRIM2 internal nodes and none off, so the delay can only grow,
  by ~2 % of the period per step.  (The earlier 3-bit fine code switched one load per step:
  steps of 0.25 % of f, the same size as the simulation's own error - changing the transient
  max step from 10 to 40 ps moved neighbouring-code differences by ~0.3 % and one step went
  the wrong way.)
The fine range must stay below one coarse step for the whole code to be monotonic; the
simulation checks that.

Numerical noise is measured, not assumed: every code is simulated twice, with transient max
steps TMAXES (the finer one is the result); the largest frequency difference between the two
runs over all codes of a corner is that corner's noise.  A step counts only if it exceeds twice
the noise (both neighbours could be off by the noise in opposite directions).

Each corner's codes are split into decks by coarse setting (DECK_CODES: one deck per C, its
four fine codes), every deck one ngspice process holding one ring; its control-bit sources are
`alter`ed and a transient is run for each of its codes and each max step.  All decks of both
corners run through engine.ngspice.simulate_all and share its job slots; their measurements are
merged into the same per-code results.  EN rises at T_EN; the period is averaged over N_PER
period(s) from rising edge SETTLE at the NAND output; the energy per cycle is the supply energy
over those periods divided by N_PER.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import resource
import time
from dataclasses import dataclass, asdict
from pathlib import Path
from typing import Sequence

from witrack import ROOT, cli, kit
from witrack.committed import gen_path
from witrack.characterise.engine import corners, ngspice
from witrack.characterise.engine.floors import printed
from witrack.characterise.engine.models import spice_setup, pdk_lib
from witrack.characterise.engine.pool import jobs_cap
from witrack.characterise.engine.ports import POWER, pex_netlist, pex_ports
from witrack.characterise.proofs import fresh

LIB = "wt333"
CORNERS = corners.used_for("proof")
N_TRIM = 6                 # DLY_TRIM2 + INV_1 stages (stages 2..7)
N_COARSE = 4               # DLY_COARSE cells (the last one always turns the edge around)
COARSE_BITS, FINE_BITS = 2, 2
N_CODES = 1 << (COARSE_BITS + FINE_BITS)
CELLS = ("nand2_1", "dly_trim2", "inv_1", "dly_coarse")
T_EN = 0.1e-9              # EN rises (100 ps edge)
SETTLE = 2                 # the measurement starts at this rising edge of s0
N_PER = 2                  # periods averaged
TSTEP = 5e-12
TMAXES = (5e-12, 10e-12)   # transient max steps: the first gives the result, the second the noise
# transient length per corner: SETTLE + N_PER + margin periods of the slowest code; checked: a
# missing measurement raises (the run never silently reports a truncated window)
TSTOP = {"tt_025C_1v80": (11e-9, 12.5e-9, 14.5e-9, 16.5e-9),     # per coarse C, per proof corner
         "ss_100C_1v60": (20e-9, 23e-9, 26e-9, 29e-9)}
SLOWER = ("ss_100C_1v60", "tt_025C_1v80")
"""(slow, typical): the slow corner's ring must run slower than the typical one's at every code."""
OPTIONS = ".option nomod klu"
F_RANGE = (100e6, 5e9)     # plausible frequency range (Hz): a sanity range, not a floor
# the ring nodes that swing rail to rail once per cycle, as (count, the cell ports on the node):
# s0, s1..s5, s6, m0..m5 and fb (the deck's names)
RING_NODES = ((1, (("nand2_1", "Y"), ("dly_trim2", "A"))),
              (N_TRIM - 1, (("inv_1", "Y"), ("dly_trim2", "A"))),
              (1, (("inv_1", "Y"), ("dly_coarse", "IN"))),
              (N_TRIM, (("dly_trim2", "X"), ("inv_1", "A"))),
              (1, (("dly_coarse", "RETO"), ("nand2_1", "B"))))


def inst(name: str, cell: str, conn: dict[str, str]) -> str:
    conn = {"VPB": "vdd", "VNB": "0", "VGND": "0", "VPWR": "vdd", **conn}
    ps = pex_ports(LIB, cell)
    missing = set(ps) - set(conn)
    if missing:
        raise ValueError(f"{name}: unconnected ports {sorted(missing)} of {cell}")
    return f"X{name} {' '.join(conn[p] for p in ps)} {LIB}__{cell}"


# ---- code mapping ------------------------------------------------------------------------
def split(code: int) -> tuple[int, int]:
    return code >> FINE_BITS, code & ((1 << FINE_BITS) - 1)


FINE_GROUPS = ([("t0", 0), ("t0", 1), ("t0", 2)], [("t0", 3), ("t0", 4), ("t0", 5)], [("t1", 0), ("t1", 1)])
"""Trim bits switched on by fine steps 1, 2, 3: three 1x loads, three more, two 2x loads."""


def fine_bits(fine: int) -> dict[str, int]:
    """Trim bits for fine code F: the first F groups of FINE_GROUPS on (thermometer)."""
    if not 0 <= fine <= len(FINE_GROUPS) or len(FINE_GROUPS) != (1 << FINE_BITS) - 1:
        raise ValueError(f"fine code {fine} out of range")
    on = {b for g in FINE_GROUPS[:fine] for b in g}
    return {f"{t}_{i}": int((t, i) in on) for t in ("t0", "t1") for i in range(N_TRIM)}


def bits(code: int) -> dict[str, int]:
    """Logic value of every control source for a code: t0_i, t1_i (trims), en_j (coarse)."""
    c, f = split(code)
    out = fine_bits(f)
    for j in range(N_COARSE):
        out[f"en_{j}"] = 1 if j < c else 0
    return out


def trim_word(code: int) -> str:
    """The 12 trim bits as T1T0 pairs, DLY_TRIM2 cell 0 first."""
    b = bits(code)
    return " ".join(f"{b[f't1_{i}']}{b[f't0_{i}']}" for i in range(N_TRIM))


def coarse_word(code: int) -> str:
    b = bits(code)
    return "".join(str(b[f"en_{j}"]) for j in range(N_COARSE))


# ---- deck --------------------------------------------------------------------------------
DECK_CODES = tuple(tuple(range(c << FINE_BITS, (c + 1) << FINE_BITS)) for c in range(1 << COARSE_BITS))
"""The codes of each of a corner's decks: one deck per coarse setting C, its 1 << FINE_BITS fine
codes at every max step (8 transients, 11-28 s of one CPU per deck). A fixed split, not one by
the machine's CPU count, so the decks and their logs are the same on any machine; several decks
per corner let more cores (or job slots) share the proof, and a deck of 8 transients keeps
ngspice's parse and model load (0.5-0.7 s) a few per cent of it. Each transient starts from its
own DC operating point after the `alter`s, so a code's figures do not depend on which deck ran
it or what ran before it in that deck: against one deck per corner, the ss decks ran the same
Newton iterations and time points (ngspice's `rusage`, summed over the decks) and every value
in build/dco/results.json came out the same."""


def deck(corner: str, codes: Sequence[int]) -> str:
    p = corners.corner(corner)
    vdd = p.vdd
    L = [f"* DCO ring, {LIB} extracted cells, {corner}: {p.section} models, {vdd} V, {p.temp:g} C, "
         f"{len(codes)} codes x max steps {', '.join(f'{t * 1e12:g} ps' for t in TMAXES)}",
         spice_setup(p.section), f".temp {p.temp:g}", OPTIONS]
    L += [f".include {pex_netlist(LIB, c)}" for c in CELLS]
    L += [f"Vdd vdd 0 {vdd}",
          f"Ven en 0 PWL(0 0 {T_EN} 0 {T_EN + 100e-12} {vdd})"]
    b0 = bits(codes[0])
    L += [f"V{k} {k} 0 {vdd * v}" for k, v in b0.items()]
    L.append(inst("nand", "nand2_1", {"A": "en", "B": "fb", "Y": "s0"}))
    for i in range(N_TRIM):
        L.append(inst(f"trim{i}", "dly_trim2", {"A": f"s{i}", "X": f"m{i}",
                                                "T0": f"t0_{i}", "T1": f"t1_{i}"}))
        L.append(inst(f"inv{i}", "inv_1", {"A": f"m{i}", "Y": f"s{i + 1}"}))
    for j in range(N_COARSE):
        L.append(inst(f"crs{j}", "dly_coarse", {
            "IN": f"s{N_TRIM}" if j == 0 else f"co{j - 1}", "OUT": f"co{j}", "EN": f"en_{j}",
            "RET": "vdd" if j == N_COARSE - 1 else f"cr{j + 1}",
            "RETO": "fb" if j == 0 else f"cr{j}"}))
    ctl = [".control", "set noaskquit", "save v(s0) i(vdd)"]
    a, z = SETTLE, SETTLE + N_PER
    for j, tmax in enumerate(TMAXES):
        for code in codes:
            for k, v in bits(code).items():
                ctl.append(f"alter v{k} dc={vdd * v}")
            ctl += [f"tran {TSTEP} {TSTOP[corner][split(code)[0]]} 0 {tmax}",
                    f"meas tran t0_c{code}_s{j} when v(s0)={vdd / 2} rise={a}",
                    f"meas tran t1_c{code}_s{j} when v(s0)={vdd / 2} rise={z}",
                    f"let p_c{code} = -{vdd}*i(vdd)",
                    f"meas tran e_c{code}_s{j} integ p_c{code} from=t0_c{code}_s{j} to=t1_c{code}_s{j}",
                    "destroy all"]
    ctl += ["quit", ".endc", ".end", ""]
    return "\n".join(L + ctl)


@dataclass
class Point:
    code: int
    coarse: int
    fine: int
    freq: float     # Hz, at the finest max step (TMAXES[0])
    energy: float   # J per cycle (supply of the whole ring)
    freq_alt: float  # Hz, at the other max step (TMAXES[1]): the noise reference


def stem(corner: str, coarse: int, outdir: Path) -> Path:
    """<outdir>/<corner>_c<C>/dco_<corner>_c<C>: each deck (a corner's codes of coarse C) in a
    folder of its own (the decks run side by side, so none shares a run folder)."""
    name = f"{corner}_c{coarse}"
    return outdir / name / f"dco_{name}"


def points(corner: str, codes: Sequence[int], m: dict[str, float], log: Path) -> list[Point]:
    """The points of one deck's codes from its measurements; every one of them must be there."""
    missing = [f"{k}_c{c}_s{j}" for j in range(len(TMAXES)) for c in codes
               for k in ("t0", "t1", "e") if f"{k}_c{c}_s{j}" not in m]
    if missing:
        raise RuntimeError(f"ngspice dco {corner}: missing {missing[:6]} (see {log})")
    pts = []
    for c in codes:
        f = [N_PER / (m[f"t1_c{c}_s{j}"] - m[f"t0_c{c}_s{j}"]) for j in range(len(TMAXES))]
        pts.append(Point(c, *split(c), f[0], m[f"e_c{c}_s0"] / N_PER, f[1]))
    return pts


def inputs() -> list[Path]:
    """What a cached run depends on: this module, the engine modules that make and run its deck
    (corners, models, floors, ports, ngspice) and the extracted netlists."""
    engine = ROOT / "witrack/characterise/engine"
    return [Path(__file__), *(engine / f"{m}.py" for m in ("corners", "models", "floors", "ports")),
            Path(ngspice.__file__)] + [pex_netlist(LIB, c) for c in CELLS]


def cache_file() -> Path:
    return ROOT / "build" / "dco" / "results.json"


def run(outdir: Path | None = None, verbose=True) -> dict:
    """Every deck of both corners (DECK_CODES; deck C holds coarse C) through one simulate_all,
    the longest stop times first, so that the last deck to start is a short one. Writes
    <outdir>/results.json."""
    outdir = outdir or cache_file().parent
    t0 = time.monotonic()
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    load = os.getloadavg()[0]
    jobs = sorted(((c, k) for c in CORNERS for k in range(len(DECK_CODES))), key=lambda j: -TSTOP[j[0]][j[1]])
    stems = {j: stem(*j, outdir) for j in jobs}
    runs = ngspice.simulate_all([(deck(c, DECK_CODES[k]), stems[c, k], f"dco {c} C={k}") for c, k in jobs],
                                min(len(jobs), jobs_cap()))
    found = {j: points(j[0], DECK_CODES[j[1]], m, ngspice.files(stems[j])[1]) for j, m in zip(jobs, runs)}
    res = {c: [p for k in range(len(DECK_CODES)) for p in found[c, k]] for c in CORNERS}
    if verbose:
        print(f"dco: {', '.join(CORNERS)}: {N_CODES} codes each in {len(DECK_CODES)} decks, done after "
              f"{time.monotonic() - t0:.1f} s", flush=True)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    data = {"runtime_s": time.monotonic() - t0,
            "cpu_s": (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime), "load": load,
            "corners": {c: [asdict(p) for p in ps] for c, ps in res.items()}}
    (outdir / "results.json").write_text(json.dumps(data, indent=1))
    return data


def cached_or_run(verbose=True) -> dict:
    """The cached run under build/dco/ if it is newer than every input, else a fresh run."""
    if fresh(cache_file(), inputs()):
        return json.loads(cache_file().read_text())
    return run(verbose=verbose)


# ---- checks ------------------------------------------------------------------------------
def freqs(data: dict, corner: str) -> list[float]:
    pts = sorted(data["corners"][corner], key=lambda p: p["code"])
    return [p["freq"] for p in pts]


def monotonic_violations(f: list[float]) -> list[int]:
    """Codes k where f(k+1) >= f(k) (frequency must fall strictly as the code rises)."""
    return [k for k in range(len(f) - 1) if not f[k + 1] < f[k]]


def is_monotonic(f: list[float]) -> bool:
    return not monotonic_violations(f)


def steps(f: list[float]) -> list[float]:
    return [f[k] - f[k + 1] for k in range(len(f) - 1)]


def freqs_alt(data: dict, corner: str) -> list[float]:
    pts = sorted(data["corners"][corner], key=lambda p: p["code"])
    return [p["freq_alt"] for p in pts]


def noise(data: dict, corner: str) -> float:
    """Largest change of a neighbouring-code step f(k) - f(k+1) between the runs at max step
    TMAXES[0] and TMAXES[1] (Hz): the simulation's own error on a step, measured, against which
    every step is judged. (A coarser max step also shifts every frequency by about the same
    amount - a bias that cancels in a step and is reported separately.)"""
    return max(abs(a - b) for a, b in zip(steps(freqs(data, corner)), steps(freqs_alt(data, corner))))


def bias(data: dict, corner: str) -> float:
    """Largest |f(TMAXES[0]) - f(TMAXES[1])| over the codes (Hz): the common shift."""
    return max(abs(a - b) for a, b in zip(freqs(data, corner), freqs_alt(data, corner)))


def print_noise(data: dict, corner: str) -> float:
    """Hz: the largest change of a step between the two runs that the printing of `meas` alone
    can cause. Each crossing time t0, t1 is printed with floors.MEAS_DIGITS digits and is at
    most the run's stop time, so f = N_PER / (t1 - t0) is off by up to
    f^2 x 2 x printed(tstop) / N_PER. A step between two codes carries two such errors, and a
    difference of steps between runs carries four. Measured noise at or below this is
    printing, not simulation."""
    return max(4 * p["freq"] ** 2 * 2 * printed(TSTOP[corner][p["coarse"]]) / N_PER
               for p in data["corners"][corner])


_SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def rail_cap(cell: str, port: str) -> float:
    """F: the extracted capacitance (C lines of the cell's pex netlist) between `port` and the
    rails. Devices' own junction and gate capacitances are not in these lines."""
    total = 0.0
    for a, b, v, unit in re.findall(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fpnum]?)\s*$",
                                    pex_netlist(LIB, cell).read_text(), re.M):
        if port in (a, b) and ({a, b} - {port}) <= set(POWER) and a != b:
            total += float(v) * _SPICE_SCALE.get(unit, 1.0)
    return total


def energy_floor(corner: str) -> float:
    """J per cycle: each RING_NODES node swings rail to rail once per cycle. A capacitance C
    from a swinging node to a rail is charged from the supply once per cycle, which draws
    C x VDD^2. The extracted rail capacitance of the cell ports on these nodes therefore sets
    a lower bound on the ring's supply energy per cycle. Gate and junction capacitance, the
    coupling between nodes and short-circuit current come on top of it."""
    return corners.corner(corner).vdd ** 2 * sum(n * sum(rail_cap(c, port) for c, port in node)
                                                  for n, node in RING_NODES)


def margin(data: dict, corner: str) -> float:
    """A step must exceed twice the measured step noise, so that it keeps its sign even if the
    result's own error is twice the change seen between the two max steps."""
    return 2 * noise(data, corner)


def weak_steps(f: list[float], need: float) -> list[int]:
    """Codes k whose step f(k) - f(k+1) is not above `need` (Hz)."""
    return [k for k, d in enumerate(steps(f)) if not d > need]


# ---- report ------------------------------------------------------------------------------
def _mhz(x):
    return f"{x / 1e6:.1f}"


def _mhz2(x):
    return f"{x / 1e6:.2f}"


def report(data: dict) -> str:
    cs = list(data["corners"])
    pts = {c: sorted(data["corners"][c], key=lambda p: p["code"]) for c in cs}
    F = {c: freqs(data, c) for c in cs}
    o = ["# DCO proof (generated by `python -m witrack.characterise.proofs.dco`; do not edit)", "",
         "## Topology", "",
         f"Ring of {LIB} cells, each instantiated as its Magic-extracted subcircuit with parasitic "
         f"capacitance (build/{LIB}/pex/{LIB}__<cell>.spice, ports in the order of the .subckt line, "
         "VPB = VPWR, VNB = VGND):", "",
         "```",
         "EN -> A [NAND2_1] Y = s0",
         "s(i) -> A [DLY_TRIM2 i] X -> A [INV_1 i] Y = s(i+1)      i = 0..5, trims T0_i, T1_i",
         "s6 -> IN [DLY_COARSE 0] OUT -> IN [DLY_COARSE 1] OUT -> ... [DLY_COARSE 3]",
         "fb <- RETO [DLY_COARSE 0] RET <- RETO [DLY_COARSE 1] RET <- ... RET [3] = VPWR",
         "fb -> B [NAND2_1]",
         "```", "",
         "- 7 inverting stages: stage 1 NAND2_1 (enable: the ring runs when EN = 1, EN = 0 holds "
         "s0 = 1), stages 2-7 DLY_TRIM2 (non-inverting, 2 switched loads on its internal node) + "
         "INV_1.",
         "- Coarse segment: a DLY_COARSE delay line (non-inverting for every setting: the edge goes "
         "forward through the enabled cells' OUT NANDs, turns around in the first disabled cell and "
         "returns through the RETO NANDs), so the loop always has 7 inversions.", "",
         "## Code mapping", "",
         f"Control word: {COARSE_BITS + FINE_BITS} bits, code = {1 << FINE_BITS} x C + F (C coarse, "
         f"{COARSE_BITS} bits; F fine, {FINE_BITS} bits). Frequency falls as the code rises.", "",
         "- Coarse C = 0..3: DLY_COARSE EN = thermometer, cells 0..C-1 enabled, cell C turns the "
         "edge around (cell 3's EN is tied 0). Each step adds 2 NAND delays per traversal.",
         f"- Fine F = 0..{(1 << FINE_BITS) - 1}: thermometer over groups of trim bits: F = 1 switches "
         "T0 of DLY_TRIM2 cells 0..2 (three 1x loads), F = 2 adds T0 of cells 3..5, F = 3 adds T1 "
         "of cells 0..1 (two 2x loads). Every fine step switches loads on and none off. (The "
         "earlier 3-bit fine code switched one 1x load per step: ~0.25 % steps, no larger than "
         "the simulation error, and one step came out the wrong way after a re-route.)", "",
         "| F | trim bits T1T0, cell 0..5 |", "|---|---|"]
    for f in range(1 << FINE_BITS):
        o.append(f"| {f} | {trim_word(f)} |")
    o += ["", "| C | EN cell 0..3 |", "|---|---|"]
    for c in range(1 << COARSE_BITS):
        o.append(f"| {c} | {coarse_word(c << FINE_BITS)} |")
    o += ["", "## Method", "",
          f"- ngspice, {kit.shown(pdk_lib())}; corners named as in the Liberty: " + "; ".join(
              f"{c} = {p.section} models, {p.temp:g} C, VDD {p.vdd:.2f} V"
              for c, p in zip(cs, map(corners.corner, cs))) + ".",
          f"- {len(DECK_CODES)} ngspice processes per corner, one per coarse C with its "
          f"{1 << FINE_BITS} fine codes (all decks side by side); every code twice: the "
          "control sources are `alter`ed and a transient run per code and max step "
          f"(step {TSTEP * 1e12:.0f} ps; max step {TMAXES[0] * 1e12:.0f} ps for the result, "
          f"{TMAXES[1] * 1e12:.0f} ps for the noise; stop time per coarse C = 0..3: "
          + "; ".join(f"{c} " + ", ".join(f"{t * 1e9:g}" for t in TSTOP[c]) + " ns" for c in cs)
          + "; a code whose measurement window does not fit raises an error).",
          f"- EN rises at {T_EN * 1e9:.1f} ns; f = {N_PER} / (time from rising edge {SETTLE} to "
          f"rising edge {SETTLE + N_PER} of s0 at VDD/2); energy per cycle = supply energy over "
          f"the same window / {N_PER} (whole ring incl. the idle DLY_COARSE cells).",
          f"- Noise = the largest change of a step f(k) - f(k+1) between max step {TMAXES[0] * 1e12:.0f} ps "
          f"and {TMAXES[1] * 1e12:.0f} ps over a corner's codes (the common shift of all frequencies, "
          "which cancels in a step, is the bias column). Robust: every step > 2 x noise. (With 10 "
          "and 40 ps the tt noise was 4.8 MHz, above the smallest step: a 40 ps max step is too "
          "coarse to be the reference for a 2.4 ns period.)",
          "- Run time (wall, ngspice CPU, host load at start) is printed by the run and kept in "
          "build/dco/results.json, not here: this file is committed and changes only with a figure.", "",
          "## Results", "",
          "| code | C | F | " + " | ".join(
              f"f {c} MHz | f {c} @{TMAXES[1] * 1e12:.0f} ps MHz | E {c} fJ" for c in cs) + " |",
          "|---|---|---|" + "---|---|---|" * len(cs)]
    for k in range(N_CODES):
        c, f = split(k)
        o.append(f"| {k} | {c} | {f} | " + " | ".join(
            f"{_mhz2(pts[x][k]['freq'])} | {_mhz2(pts[x][k]['freq_alt'])} | {pts[x][k]['energy'] * 1e15:.1f}"
            for x in cs) + " |")
    o += ["", f"| corner | f max MHz (code 0) | f min MHz (code {N_CODES - 1}) | ratio | bias MHz | noise MHz | "
          "min step MHz (%) | min step / noise | max fine step MHz | coarse boundary steps MHz | "
          "monotonic | every step > 2 x noise |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in cs:
        f, s = F[c], steps(F[c])
        n = noise(data, c)
        k = min(range(len(s)), key=lambda i: s[i])
        fine = [s[i] for i in range(len(s)) if (i + 1) % (1 << FINE_BITS)]
        coarse = [s[i] for i in range(len(s)) if (i + 1) % (1 << FINE_BITS) == 0]
        v, w = monotonic_violations(f), weak_steps(f, margin(data, c))
        o.append(f"| {c} | {_mhz(f[0])} | {_mhz(f[-1])} | {f[0] / f[-1]:.2f} | {_mhz2(bias(data, c))} | {_mhz2(n)} | "
                 f"{_mhz2(s[k])} ({100 * s[k] / f[k]:.2f} %, code {k} -> {k + 1}) | "
                 f"{s[k] / n:.1f} | {_mhz(max(fine))} | {', '.join(_mhz(x) for x in coarse)} | "
                 + ("yes (strictly decreasing)" if not v else f"NO at codes {v}") + " | "
                 + ("yes" if not w else f"NO at codes {w}") + " |")
    slow, typical = SLOWER
    slower = all(F[slow][k] < F[typical][k] for k in range(N_CODES)) if set(SLOWER) <= set(cs) else None
    o += ["", f"{slow} slower than {typical} at every code: {'yes' if slower else 'NO'}.", ""]
    return "\n".join(o)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(gen_path("reports/dco.md")))
    ap.add_argument("--cached", action="store_true", help="reuse build/dco/results.json if fresh")
    a = ap.parse_args(argv)
    data = cached_or_run() if a.cached else run()
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(data))
    print(f"dco: wrote {out} ({data['runtime_s']:.1f} s simulation, ngspice CPU {data['cpu_s']:.1f} s, "
          f"host load average at start {data['load']:.1f} on {os.cpu_count()} CPUs)")
    for c in data["corners"]:
        f = freqs(data, c)
        print(f"dco: {c}: {f[-1] / 1e6:.1f} .. {f[0] / 1e6:.1f} MHz, "
              f"monotonic {'yes' if is_monotonic(f) else 'NO'}, min step {min(steps(f)) / 1e6:.2f} MHz, "
              f"noise {noise(data, c) / 1e6:.2f} MHz")


if __name__ == "__main__":
    cli.run(main)
