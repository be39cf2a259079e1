"""TDC proof: an 8-tap line of extracted TDC_TAP cells swept against its sampling clock (ngspice).

`python -m witrack.characterise.proofs.tdc [--lib wt333] [--out reports/tdc.md]`

The line is built from the Magic-extracted subcircuit build/<lib>/pex/<lib>__tdc_tap.spice
(parasitic C, made by `python -m witrack signoff pex --lib <lib>`): DO of tap k drives D of
tap k+1, START rises at D of tap 0, every CLK pin is on one sampling clock, RESET_B pulses low at
the start, VPB = VPWR and VNB = VGND.  A ninth tap (its Q unused) loads DO of tap 7 exactly as
every other DO is loaded.

For each offset dt (50 % of START to 50 % of the CLK rising edge; both edges have the same
shape) the flops' Q[0..7] are read T_SETTLE after the edge; the code is the number of ones.  Each
corner's offsets are split into N_DECKS decks (`deck_points`); a deck holds one line, and its
control block moves the CLK edge with `alter` and re-runs the transient per dt, so one ngspice
process (one model load) measures a share of a corner.  All decks of the corners (use `proof` in
witrack/characterise/engine/corners.py) run through engine.ngspice.simulate_all and share its job
slots; their measurements are merged into one sweep per corner.  The run with the largest dt also
reports the 50 % crossing of every DO (analog tap delays, for comparison with the delays
recovered from the code transitions).

Resolution: the transition dt_k where the code goes from below k to k or more is the midpoint
between the last sweep point below and the first at or above; LSB = (dt_8 - dt_1) / 7 (the
spacing of the transitions, i.e. the mean delay of taps 1..7; tap 0's delay is merged with the
flop's setup offset in dt_1).  DNL_k = (dt_(k+1) - dt_k) / LSB - 1 for codes 1..7;
INL_k = (dt_k - dt_1) / LSB - (k - 1) for transitions 1..8.
"""
from __future__ import annotations

import argparse
import json
import time
from dataclasses import dataclass, field, asdict
from pathlib import Path
from typing import Sequence

from witrack.committed import gen_path
from witrack import ROOT, cli, kit
from witrack.characterise.engine import corners, ngspice
from witrack.characterise.engine.floors import printed
from witrack.characterise.engine.models import spice_setup, pdk_lib
from witrack.characterise.engine.pool import jobs_cap
from witrack.characterise.engine.ports import pex_netlist, pex_ports
from witrack.characterise.proofs import fresh
from witrack.characterise.proofs.sizing import SRC_EDGE

N_TAPS = 8
CORNERS = corners.used_for("proof")
# dt sweep per proof corner (s): start, stop, step.  Fixed before the run; check() verifies
# afterwards that the step is below a third of the measured LSB and that the range spans code 0 .. 8.
SWEEP = {
    "tt_025C_1v80": (0.0, 2000e-12, 40e-12),
    "ss_100C_1v60": (0.0, 3600e-12, 60e-12),
}
STEP_FRACTION = 1 / 3            # sweep step must be < this x LSB
T_RESET = 0.2e-9                 # RESET_B pulse: low from 20 ps, rising again here
T_START = 0.4e-9                 # START 50 % point
T_SETTLE = 1.5e-9                # Q read this long after the CLK edge (near the setup boundary
                                 # the flops resolve slowly: 0.6 ns left Q at 0.3-1.4 V)
LEVEL_LO, LEVEL_HI = 0.2, 0.8    # a Q between these x VDD is unresolved (metastable): the
                                 # library's logic levels (the Liberty's 20/80 % slew thresholds)
TSTEP = 20e-12                   # transient max step (5 ps gives the same DO crossings to 0.5 ps)
DECK_DIGITS = 5                  # source times are written '.4e' into the deck
DT_DIGITS = 15                   # sweep offsets are rounded to 1e-15 s (dts)


def pex_path(lib: str) -> Path:
    return pex_netlist(lib, "tdc_tap")


def pex_subckt(lib: str) -> tuple[str, list[str]]:
    return f"{lib}__tdc_tap", pex_ports(lib, "tdc_tap")


def dts(corner: str) -> list[float]:
    a, b, s = SWEEP[corner]
    n = int(round((b - a) / s))
    return [round(a + i * s, DT_DIGITS) for i in range(n + 1)]


def _edge_td(t50: float) -> float:
    """Delay of a PULSE/PWL rising edge of SRC_EDGE (0-100 %) whose 50 % point is t50."""
    return t50 - SRC_EDGE / 2


def offset_tol(dt: float) -> float:
    """s: how far the measured START-to-CLK offset (50 % to 50 %) can be from `dt` through
    rounding alone. The deck writes START's two PWL corners and CLK's delay and edge with
    DECK_DIGITS significant digits. Both ramps are linear, so `meas when` interpolates them
    exactly between their breakpoints. `meas` prints both crossings with floors.MEAS_DIGITS
    digits. Anything beyond the sum of these half-units is a CLK edge that `alter` did not
    put where it was asked."""
    td_s, td_c, e = _edge_td(T_START), _edge_td(T_START + dt), SRC_EDGE
    deck = (printed(td_s, DECK_DIGITS) + printed(td_s + e, DECK_DIGITS)) / 2 \
        + printed(td_c, DECK_DIGITS) + printed(e, DECK_DIGITS) / 2
    return deck + printed(T_START) + printed(T_START + dt)


N_DECKS = 3
"""Decks per corner. A fixed count, not one by the machine's CPU count, so the decks and their
logs are the same on any machine; several decks per corner let more cores (or job slots) share
the proof. Each deck costs its ngspice the model load and the instantiation of nine extracted
taps (1.4 s of CPU, measured with a control block that only quits) before its transients (0.5 s
each at tt, 0.6 s at ss), so a corner's 51 or 61 offsets go into 3 decks of 17 to 21 (10-14 s
of CPU each, 11-14 % of it the setup), not one deck per offset. (4 decks per corner, run
before: the same Newton iterations and time points as one deck, 20 % more CPU at tt.)"""


def deck_points(n: int, k: int) -> range:
    """The sweep indices of deck k of a corner's `n` offsets: every N_DECKS-th from k. Each deck
    spans the whole sweep, so the decks of a corner are about equally long (a transient runs to
    its own CLK edge plus T_SETTLE: the later offsets run longer). Every transient starts from
    its own DC operating point after the `alter`, so a point's figures do not depend on which
    deck ran it or what ran before it: against one deck per corner, the decks ran the same
    Newton iterations and time points (ngspice's `rusage`, summed over the decks) and every
    level and crossing in build/tdc/results.json came out the same."""
    return range(k, n, N_DECKS)


def deck(corner: str, lib: str, dt: list[float], which: Sequence[int]) -> str:
    """One line (taps 0..7 plus a dummy load tap) and a control block that re-runs the transient
    once per sweep point `which` (indices into the corner's offsets `dt`), moving the CLK edge
    with `alter` (one model load for all of them). The deck holding the last offset also
    measures the DO crossings."""
    name, ports = pex_subckt(lib)
    e = SRC_EDGE
    p = corners.corner(corner)
    vdd = p.vdd
    L = [f"* TDC line sweep: {N_TAPS}-tap {name} line, {len(which)} of {len(dt)} CLK offsets, {corner}: "
         f"{p.section} models, {vdd} V, {p.temp:g} C",
         spice_setup(p.section), f".temp {p.temp:g}", ".option nomod",
         f".include {pex_path(lib)}",
         f"Vdd vpwr 0 {vdd}",
         # reset pulse: high, low from 20 ps to T_RESET, high again
         f"Vrst rstb 0 PWL(0 {vdd} 20p {vdd} {20e-12 + e:.4e} 0 {T_RESET:.4e} 0 "
         f"{T_RESET + e:.4e} {vdd})",
         f"Vstart start 0 PWL(0 0 {_edge_td(T_START):.4e} 0 {_edge_td(T_START) + e:.4e} {vdd})",
         f"Vclk clk 0 PULSE(0 {vdd} {_edge_td(T_START + dt[which[0]]):.4e} {e:.4e} {e:.4e} 1u 2u)"]
    for k in range(N_TAPS + 1):          # tap N_TAPS: dummy load on the last DO
        conn = {"D": "start" if k == 0 else f"do{k - 1}", "DO": f"do{k}", "CLK": "clk",
                "RESET_B": "rstb", "Q": f"q{k}", "VGND": "0", "VNB": "0", "VPB": "vpwr",
                "VPWR": "vpwr"}
        L.append(f"X{k} {' '.join(conn[p] for p in ports)} {name}")
    ctl = [".control", "set noaskquit"]
    mid = vdd / 2
    for c in which:
        t_clk = T_START + dt[c]
        t_end = t_clk + T_SETTLE
        ctl += [f"alter @vclk[pulse] = [ 0 {vdd} {_edge_td(t_clk):.4e} {e:.4e} {e:.4e} 1e-6 2e-6 ]",
                f"tran {TSTEP:.4e} {t_end + 10e-12:.4e}"]
        ctl += [f"meas tran q_{c}_{k} find v(q{k}) at={t_end:.4e}" for k in range(N_TAPS)]
        if c == len(dt) - 1:      # latest edge: DO crossings with CLK still low
            ctl += [f"meas tran tdo_{k} when v(do{k})={mid} rise=1" for k in range(N_TAPS + 1)]
            ctl.append(f"meas tran tstart when v(start)={mid} rise=1")
            ctl.append(f"meas tran tclk when v(clk)={mid} rise=1")
        ctl.append("destroy all")
    ctl += ["quit", ".endc", ".end", ""]
    return "\n".join(L + ctl)


@dataclass
class Sweep:
    """One corner's sweep: the offsets and what the line read at each."""
    corner: str
    dts: list[float]
    levels: list[list[float]] = field(default_factory=list)   # V of Q[0..7] per dt
    do_times: list[float] = field(default_factory=list)       # DO_k 50 % crossing - START 50 %

    @property
    def vdd(self) -> float:
        return corners.corner(self.corner).vdd

    @property
    def bits(self) -> list[list[int]]:
        return [[int(v > self.vdd / 2) for v in lv] for lv in self.levels]

    @property
    def codes(self) -> list[int]:
        return [sum(b) for b in self.bits]

    @property
    def analog_tap_delays(self) -> list[float]:
        t = [0.0] + self.do_times
        return [b - a for a, b in zip(t, t[1:])]


def stem(corner: str, k: int, outdir: Path) -> Path:
    """<outdir>/<corner>_d<k>/tdc_<corner>_d<k>: each deck (deck k of a corner) in a folder of
    its own (the decks run side by side, so none shares a run folder)."""
    name = f"{corner}_d{k}"
    return outdir / name / f"tdc_{name}"


def measured(corner: str, n: int, which: Sequence[int], vals: dict[str, float],
             logp: Path) -> dict[str, float]:
    """One deck's measurements (the points `which` of a corner's `n` offsets), after checking
    that every one the deck asks for is there."""
    want = [f"q_{c}_{k}" for c in which for k in range(N_TAPS)]
    if n - 1 in which:
        want += [f"tdo_{k}" for k in range(N_TAPS + 1)] + ["tstart", "tclk"]
    missing = [w for w in want if w not in vals]
    if missing:
        raise RuntimeError(f"ngspice tdc {corner}: missing {missing[:6]} (see {logp})")
    return vals


def finish(res: Sweep, vals: dict[str, float], logp: Path) -> Sweep:
    """Fill one corner's sweep from the measurements of its decks (each checked by `measured`);
    the last CLK edge must sit where the deck (its log `logp`) asked for it."""
    off, dt = vals["tclk"] - vals["tstart"], res.dts[-1]
    if abs(off - dt) > offset_tol(dt):
        raise RuntimeError(f"ngspice tdc {res.corner}: {N_TAPS}-tap TDC_TAP line, "
                           f"last sweep point dt = {dt:.4e} s: CLK edge {off:.7e} s after START, "
                           f"{abs(off - dt):.2e} s off, beyond the {offset_tol(dt):.2e} s of "
                           f"rounding in the deck and in meas: CLK not moved by alter (see {logp})")
    res.levels = [[vals[f"q_{c}_{k}"] for k in range(N_TAPS)] for c in range(len(res.dts))]
    res.do_times = [vals[f"tdo_{k}"] - vals["tstart"] for k in range(N_TAPS + 1)]
    return res


def run(names: tuple[str, ...] = CORNERS, lib: str = "wt333", outdir: Path | None = None,
        verbose=True) -> dict[str, Sweep]:
    """Every deck of every corner (N_DECKS each) through one simulate_all, side by side, the
    longest simulated time first, so that the last deck to start is a short one (each deck's run
    time is on the runner's progress line)."""
    outdir = outdir or ROOT / "build" / "tdc"
    sweeps = {c: Sweep(c, dts(c)) for c in names}
    which = {(c, k): deck_points(len(sweeps[c].dts), k) for c in names for k in range(N_DECKS)}
    jobs = sorted(which, key=lambda j: -sum(T_START + sweeps[j[0]].dts[i] + T_SETTLE for i in which[j]))
    stems = {j: stem(*j, outdir) for j in jobs}
    if verbose:
        for c, r in sweeps.items():
            print(f"tdc: {c}: {len(r.dts)} CLK offsets in {N_DECKS} decks -> {outdir / c}_d*/", flush=True)
    runs = ngspice.simulate_all([(deck(c, lib, sweeps[c].dts, which[c, k]), stems[c, k], f"tdc {c} deck {k}")
                                 for c, k in jobs], min(len(jobs), jobs_cap()))
    vals, last = {c: {} for c in names}, {}
    for (c, k), m in zip(jobs, runs):
        log = ngspice.files(stems[c, k])[1]
        vals[c] |= measured(c, len(sweeps[c].dts), which[c, k], m, log)
        if len(sweeps[c].dts) - 1 in which[c, k]:
            last[c] = log
    res = {c: finish(sweeps[c], vals[c], last[c]) for c in names}
    (outdir / "results.json").write_text(json.dumps({c: asdict(r) for c, r in res.items()}, indent=1))
    return res


def cached_or_run(lib: str = "wt333", verbose=True) -> dict[str, Sweep]:
    """The sweep `make tdc` left in build/tdc/results.json if it is newer than every input (this
    module, sizing.py for SRC_EDGE, the engine modules that make and run its deck, the extracted
    TDC_TAP), else a fresh run: the tests check the same sweep that wrote reports/tdc.md instead
    of simulating it twice."""
    f = ROOT / "build" / "tdc" / "results.json"
    engine = ROOT / "witrack/characterise/engine"
    ins = [Path(__file__), ROOT / "witrack/characterise/proofs/sizing.py",
           *(engine / f"{m}.py" for m in ("corners", "models", "floors", "ports")),
           Path(ngspice.__file__), pex_path(lib)]
    if fresh(f, ins):
        return {c: Sweep(**r) for c, r in json.loads(f.read_text()).items()}
    return run(lib=lib, verbose=verbose)


# ---- analysis ------------------------------------------------------------------------------
def is_thermometer(bits: list[int]) -> bool:
    """Ones then zeros (Q0 is the first tap): no 0 followed by a 1."""
    return all(not (a == 0 and b == 1) for a, b in zip(bits, bits[1:]))


def transitions(dt: list[float], codes: list[int]) -> dict[int, float]:
    """dt_k for k = 1..N_TAPS: midpoint between the last point with code < k and the first with
    code >= k (the codes must be non-decreasing for this to be meaningful)."""
    out = {}
    for k in range(1, N_TAPS + 1):
        for i in range(1, len(codes)):
            if codes[i - 1] < k <= codes[i]:
                out[k] = (dt[i - 1] + dt[i]) / 2
                break
    return out


@dataclass
class Analysis:
    monotonic: bool
    bubbles: list[tuple[float, list[int]]]       # (dt, bits) of every non-thermometer code
    decreasing: list[tuple[float, int, int]]     # (dt, previous code, code)
    unresolved: list[tuple[float, int, float]]   # (dt, tap, V) of Q levels between the thresholds
    full_range: bool                             # first code 0, last code N_TAPS
    trans: dict[int, float]
    lsb: float | None
    tap_delays: list[float]                      # dt_(k+1) - dt_k, k = 1..7
    dnl: list[float]
    inl: list[float]
    step: float
    step_ok: bool

    @property
    def ok(self) -> bool:
        return (self.monotonic and not self.bubbles and not self.unresolved and self.full_range
                and self.step_ok)

    def problems(self) -> list[str]:
        p = [f"bubble at dt={d * 1e12:.1f} ps: {''.join(map(str, b))}" for d, b in self.bubbles]
        p += [f"code falls {a} -> {b} at dt={d * 1e12:.1f} ps" for d, a, b in self.decreasing]
        p += [f"Q{k} unresolved ({v:.2f} V) at dt={d * 1e12:.1f} ps" for d, k, v in self.unresolved]
        if not self.full_range:
            p.append("sweep does not span code 0 .. 8")
        if not self.step_ok:
            p.append(f"step {self.step * 1e12:.1f} ps not below {STEP_FRACTION:.2f} LSB")
        return p


def check(dt: list[float], bits: list[list[int]], levels: list[list[float]] | None = None,
          vdd: float | None = None) -> Analysis:
    """Monotonic-thermometer check and resolution of one corner's sweep (dt ascending); Q
    levels (if given) are judged against that corner's supply `vdd`."""
    if levels is not None and vdd is None:
        raise ValueError("Q levels need the corner's supply (vdd) to be judged")
    codes = [sum(b) for b in bits]
    bubbles = [(d, b) for d, b in zip(dt, bits) if not is_thermometer(b)]
    decreasing = [(dt[i], codes[i - 1], codes[i]) for i in range(1, len(codes))
                  if codes[i] < codes[i - 1]]
    unresolved = []
    for d, lv in zip(dt, levels or []):
        unresolved += [(d, k, v) for k, v in enumerate(lv) if LEVEL_LO * vdd < v < LEVEL_HI * vdd]
    full = bool(codes) and codes[0] == 0 and codes[-1] == N_TAPS
    tr = transitions(dt, codes) if not decreasing else {}
    step = max(b - a for a, b in zip(dt, dt[1:]))
    lsb, taps, dnl, inl = None, [], [], []
    if len(tr) == N_TAPS:
        lsb = (tr[N_TAPS] - tr[1]) / (N_TAPS - 1)
        taps = [tr[k + 1] - tr[k] for k in range(1, N_TAPS)]
        dnl = [w / lsb - 1 for w in taps]
        inl = [(tr[k] - tr[1]) / lsb - (k - 1) for k in range(1, N_TAPS + 1)]
    return Analysis(monotonic=not decreasing, bubbles=bubbles, decreasing=decreasing,
                    unresolved=unresolved, full_range=full, trans=tr, lsb=lsb, tap_delays=taps,
                    dnl=dnl, inl=inl, step=step,
                    step_ok=lsb is not None and step < STEP_FRACTION * lsb)


def analyse(r: Sweep) -> Analysis:
    return check(r.dts, r.bits, r.levels, r.vdd)


# ---- report --------------------------------------------------------------------------------
def _ps(x: float) -> str:
    return f"{x * 1e12:.1f}"


def report(res: dict[str, Sweep], lib: str) -> str:
    """The proof as Markdown. Run times stay out (printed by the runner per corner and by main()):
    the file is committed and changes only when a figure does."""
    an = {c: analyse(r) for c, r in res.items()}
    name, _ = pex_subckt(lib)
    o = ["# TDC proof (generated by `python -m witrack.characterise.proofs.tdc`; do not edit)", "",
         "## Setup", "",
         f"- Line: {N_TAPS} taps of `{name}` from {pex_path(lib).relative_to(ROOT)} (Magic "
         "extraction with parasitic C, no R); DO of tap k -> D of tap k+1; a ninth tap loads the "
         "last DO like every other DO; all CLK pins on one sampling clock; RESET_B pulsed low from "
         f"20 ps to {T_RESET * 1e9:.1f} ns; VPB = VPWR = the corner's VDD, VNB = VGND = 0.",
         "- Corners (named as in the Liberty): " + "; ".join(
             f"{c}: {p.section} models, {p.temp:g} C, VDD {p.vdd:.2f} V"
             for c, p in zip(res, map(corners.corner, res))) + ".",
         f"- Stimulus: ideal sources, {SRC_EDGE * 1e12:.0f} ps 0-100 % edges; START rises at "
         f"{T_START * 1e9:.1f} ns (50 %); CLK rises dt later (50 % to 50 %).",
         f"- Read-out: Q[0..7] levels {T_SETTLE * 1e9:.1f} ns after the latest CLK edge; a 1 is "
         f"> VDD / 2; a level between {LEVEL_LO:.1f} and {LEVEL_HI:.1f} x VDD counts as unresolved. "
         "Code = number of ones; it must be a thermometer code (Q0 first: ones then zeros) and "
         "non-decreasing in dt.",
         f"- Models: {kit.shown(pdk_lib())}; transient step {TSTEP * 1e12:.0f} ps.",
         f"- Batching: {N_DECKS} decks per corner (deck k holds offsets k, k + {N_DECKS}, k + "
         f"{2 * N_DECKS}, ...), each holding one line; its control block moves the CLK edge "
         "with `alter` and re-runs the transient (to CLK + read-out time) once per dt, so each "
         "deck is one ngspice process with one model load; all decks run side by side. (A deck "
         "with one line copy per dt was tried first: every copy then runs to the latest edge with "
         "the shared time step, and 11 copies took longer than 31 alter runs.)",
         "- Tap delays from the code are multiples of the sweep step (transition uncertainty "
         "+- step/2), so the DNL column is dominated by that quantisation (|DNL| <= step/LSB); "
         "the analog DO delays are the fine-grained figure.",
         "- Transition dt_k (code reaches k): midpoint of the two sweep points around it "
         "(uncertainty +- step/2). LSB = (dt_8 - dt_1) / 7 = mean delay of taps 1..7 (tap 0's "
         "delay is merged with the flop's setup offset in dt_1). DNL_k = (dt_(k+1) - dt_k) / LSB - 1 "
         "(codes 1..7), INL_k = (dt_k - dt_1) / LSB - (k - 1) (transitions 1..8), in LSB.",
         "- Analog check: 50 % crossing of each DO after START's 50 % point, in the copy with the "
         "largest dt.", ""]
    o += ["## Summary", "",
          "| corner | dt sweep ps | step ps | points | LSB ps/tap | step/LSB | monotonic | bubbles "
          "| unresolved | max abs DNL | max abs INL |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, r in res.items():
        a = an[c]
        lsb = _ps(a.lsb) if a.lsb else "n/a"
        o.append(f"| {c} | {_ps(r.dts[0])} .. {_ps(r.dts[-1])} | {_ps(a.step)} | {len(r.dts)} | "
                 f"{lsb} | {a.step / a.lsb:.2f} | {'yes' if a.monotonic else 'NO'} | "
                 f"{'none' if not a.bubbles else len(a.bubbles)} | "
                 f"{'none' if not a.unresolved else len(a.unresolved)} | "
                 f"{max(map(abs, a.dnl)):.2f} | {max(map(abs, a.inl)):.2f} |"
                 if a.lsb else
                 f"| {c} | {_ps(r.dts[0])} .. {_ps(r.dts[-1])} | {_ps(a.step)} | {len(r.dts)} | n/a | "
                 f"n/a | {'yes' if a.monotonic else 'NO'} | {len(a.bubbles) or 'none'} | "
                 f"{len(a.unresolved) or 'none'} | n/a | n/a |")
    o.append("")
    if all(a.ok for a in an.values()):
        o.append("Verdict: PASS - every corner's code is a monotonic thermometer code over the "
                 "full range, sampled with a step below a third of an LSB.")
    else:
        o.append("Verdict: FAIL - " + "; ".join(f"{c}: {', '.join(a.problems())}"
                                              for c, a in an.items() if not a.ok))
    o.append("")
    for c, r in res.items():
        a = an[c]
        o += [f"## {c}", "", "### Tap delays (CLK low, as while START propagates)", "",
              "| tap | analog DO delay ps | from code transitions ps | DNL LSB |", "|---|---|---|---|"]
        ad = r.analog_tap_delays
        for k in range(N_TAPS):
            td = _ps(a.tap_delays[k - 1]) if k >= 1 and a.tap_delays else "-"
            dn = f"{a.dnl[k - 1]:+.2f}" if k >= 1 and a.dnl else "-"
            o.append(f"| {k} | {_ps(ad[k])} | {td} | {dn} |")
        o += ["", f"Mean analog delay of taps 1..7: {_ps(sum(ad[1:N_TAPS]) / (N_TAPS - 1))} ps; "
              f"resolution from the code: **{_ps(a.lsb) if a.lsb else 'n/a'} ps/tap**.", "",
              "### Transitions", "", "| k | dt_k ps | INL LSB |", "|---|---|---|"]
        for k in range(1, N_TAPS + 1):
            if k in a.trans:
                inl = f"{a.inl[k - 1]:+.2f}" if a.inl else "-"
                o.append(f"| {k} | {_ps(a.trans[k])} | {inl} |")
        o += ["", "### dt -> code", "", "| dt ps | Q0..Q7 | code |", "|---|---|---|"]
        for d, b in zip(r.dts, r.bits):
            o.append(f"| {_ps(d)} | {''.join(map(str, b))} | {sum(b)} |")
        o.append("")
    return "\n".join(o)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib", default="wt333")
    ap.add_argument("--out", default=str(gen_path("reports/tdc.md")))
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    res = run(lib=a.lib)
    wall = time.monotonic() - t0
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(res, a.lib))
    print(f"tdc: wrote {out} ({N_DECKS} decks per corner, side by side: {wall:.1f} s)")
    # a failing check is reported (here and in the report's verdict), not an exit code: the
    # report stays on disk as the evidence; tests/test_tdc.py fails on it
    for c, r in res.items():
        an = analyse(r)
        lsb = f"{an.lsb * 1e12:.1f} ps/tap" if an.lsb else "n/a"
        print(f"tdc: {c}: LSB {lsb}; {'ok' if an.ok else 'FAIL: ' + '; '.join(an.problems())}")


if __name__ == "__main__":
    cli.run(main)
