"""One parsed circuit, many transients: the deck the Liberty's arc, flop and constraint benches
are written as.

Reading a deck (the FET models, the extracted cell's expansion) costs ngspice more than most of
the transients it runs: 0.13 CPU-s for NAND2_1, 0.25 s for FA_1 and 0.7 s for four DFF_1
(../shared/studies/ngspice-parse-once.md, finding 1), paid once per deck. A swept deck holds one
instance of the cell with its own sources and load, and a `.control` block that sets each point
with `alter` and runs a transient of its own, so the circuit is read once for the whole table.

Each point's largest step follows its edge (`step_lines`): K time points per predicted 20-80 %
output transition, capped at TMAX_CAP for the stages inside a cell (finding 5). A fixed step is
too coarse for the fastest edges (NAND2_1's 23 ps transitions missed by 1.3 % at 5 ps) and far
finer than a 0.9 ns edge needs; ngspice's own error control keeps the solution at the time
points, not the straight line `meas` reads between them (finding 6), so the points across an edge
must come from the step limit. The prediction is made in the run from the transitions the same
row has measured (`Rows`). An input ramp is written with SEGMENTS collinear pieces (`ramp`):
each corner is a breakpoint, so the response during the ramp is resolved whatever the step
(finding 4: without them delays erred by up to 1.2 %).

A point's window can end in the run (`Point.settle`): the transient stops when the output comes
within the settle level of its rail, the window is set from that time by the geometry of
`witrack.characterise.liberty.windows` (`window_lines`), and the same transient resumes to the
window's end; nothing is simulated past it (finding 2). Whether the window then passed the
settle test is decided afterwards from the printed figures (`bench.settled`); a point that did
not is run again with a fixed, longer window by its bench.

Every value a point needs from an earlier one lives in a vector declared before the first
transient: ngspice keeps those in its constant plot, while a vector first made after a `tran`
belongs to that run's plot, which `destroy all` removes after each point.
"""
from __future__ import annotations

import hashlib
from dataclasses import dataclass, field, replace

from witrack.characterise.engine.corners import Corner
from witrack.characterise.engine.models import spice_setup
from witrack.characterise.engine.ports import pex_netlist

K = 10
"""Time points per predicted 20-80 % output transition (the study's V4: transitions within
0.62 %, delays within 0.16 % of a 0.5 ps reference; K = 8 left 0.96 %)."""
TMAX_CAP = 20e-12
"""s: the largest step of any point: the stages inside a cell (FA_1's, a flop's clock buffer and
latches) switch faster than its output (finding 5: FA_1's delay erred 0.42 % at 75 ps steps,
0.16 % at 20 ps; DFF_1's Q-fall energy 2 % at 41-73 ps, 0.65 % at 20 ps)."""
TMAX_MIN = 0.1e-12
"""s: the least step a prediction may ask for (a transition predicted at 1 ps or less)."""
TR_FIRST = 10e-12
"""s: the transition assumed for a row's first point when nothing was measured before it: less
than any cell's fastest edge, so the first step is fine, never coarse."""
RETRIES = 3
"""Doublings of a window ended in the run whose `check` failed."""
SEGMENTS = 6
"""Collinear pieces of an input ramp: 5 breakpoints inside it."""
TSTEP = "2p"
"""The print step of every transient (time points are set by the step limit)."""
STATE = ("tmx", "trp", "tsx", "tw", "ws", "notok", "wlen")
"""Scratch vectors every swept deck declares before its first transient."""


def fmt(x: float) -> str:
    return f"{x:.6g}"


def ramp(t0: float, r: float, v0: float, v1: float) -> list[tuple[float, float]]:
    """PWL points of a linear ramp from v0 at t0 to v1 at t0 + r, in SEGMENTS equal pieces."""
    return [(t0 + r * i / SEGMENTS, v0 + (v1 - v0) * i / SEGMENTS) for i in range(SEGMENTS + 1)]


def pwl_vector(points: list[tuple[float, float]]) -> str:
    """`[ t v t v ... ]`: a PWL source's points as `alter @V[pwl] = ...` takes them."""
    return "[ " + " ".join(f"{fmt(t)} {fmt(v)}" for t, v in points) + " ]"


def alter_pwl(source: str, points: list[tuple[float, float]]) -> str:
    """The control line that gives PWL source `source` the points `points`."""
    return f"alter @{source}[pwl] = {pwl_vector(points)}"


def step_lines(tr: str) -> list[str]:
    """Control lines setting `tmx`, the largest step of the next transient, to the predicted
    transition `tr` (a control expression) / K, within [TMAX_MIN, TMAX_CAP]."""
    return [f"let tmx = ({tr}) / {K}",
            f"let tmx = tmx + (tmx lt {fmt(TMAX_MIN)}) * ({fmt(TMAX_MIN)} - tmx)",
            f"let tmx = tmx - (tmx gt {fmt(TMAX_CAP)}) * (tmx - {fmt(TMAX_CAP)})"]


class Rows:
    """The in-run prediction of each point's output transition, for tables swept row by row:
    every row (a group `g`: one arc, condition and edge, at one input slew) runs its loads in
    ascending order.

    - the first load of the first row: TR_FIRST;
    - the first load of a later row: the first load's transition of the row before (a slower
      input slew gives a slower edge, so the step errs fine);
    - the second load: the first load's transition;
    - later loads: the straight line in C through the two loads before, capped at the last
      transition x C / C_last (the transition of a load-dominated edge grows no faster than C),
      and never below the last transition.
    A measurement ngspice could not make leaves the vectors as they were (the point itself is
    missing, and its bench fails or reruns it)."""

    @staticmethod
    def declare(g: str) -> list[str]:
        return [f"let pa_{g} = 0", f"let pb_{g} = 0", f"let p0_{g} = {fmt(TR_FIRST)}",
                f"let pw_{g} = 0"]

    @staticmethod
    def floor(g: str, li: int) -> str:
        """The least window of load li: the window the load before it in the row ended with
        (none for the first). A row's windows then grow with its load, as its edges do:
        where a node left by the edge drifts slowly after the output has settled, the energy
        still grows a little with the window, and a small load whose window had to double
        beside a larger one that did not left a kink in the row (AOI21_1 A2->Y fall_power at
        ss_100C_1v60, slew index 0: 1.49 fJ over 3.1 ns at 0.5 fF, 0.42 fJ over 0.43 ns at 1.1 fF,
        -1.20 fJ over 0.54 ns at 2.4 fF; read off the build of this code before the floor, before
        4fe125b, with a script outside the repository)."""
        return f"pw_{g}" if li else ""

    @staticmethod
    def before(g: str, li: int, loads: tuple[float, ...]) -> list[str]:
        if li == 0:
            tr = f"p0_{g}"
        elif li == 1:
            tr = f"pb_{g}"
        else:
            ca, cb, c = loads[li - 2], loads[li - 1], loads[li]
            line = f"pb_{g} + (pb_{g} - pa_{g}) * {fmt((c - cb) / (cb - ca))}"
            cap = f"pb_{g} * {fmt(c / cb)}"
            return [f"let trp = {line}",
                    f"let trp = trp - (trp gt {cap}) * (trp - ({cap}))",
                    f"let trp = trp + (trp lt pb_{g}) * (pb_{g} - trp)", *step_lines("trp")]
        return step_lines(tr)

    @staticmethod
    def after(g: str, li: int, measured: str) -> list[str]:
        """Lines that keep the transition `measured` (a meas vector) and the window end of
        load li."""
        if li == 0:
            return [f"let p0_{g} = {measured}", f"let pb_{g} = {measured}", f"let pw_{g} = wlen"]
        return [f"let pa_{g} = pb_{g}", f"let pb_{g} = {measured}", f"let pw_{g} = wlen"]


def window_lines(t0: float, r: float, margin: float, quarter: float) -> list[str]:
    """Control lines setting `tw`, the window's absolute end, from `tsx`, when the output came
    within the settle level: the window holds the settling time or the ramp, whichever is
    longer, times margin / quarter (windows.window's geometry)."""
    return [f"let ws = tsx - {fmt(t0)}",
            f"let ws = ws + (ws lt {fmt(r)}) * ({fmt(r)} - ws)",
            f"let tw = {fmt(t0)} + ws * {fmt(margin / quarter)}"]


@dataclass
class Point:
    """One transient of a swept deck."""
    key: str
    """Names the point's measurements (and its `tw_<key>` echo: the window's absolute end)."""
    setup: list[str]
    """Control lines that set the circuit for this point (alter)."""
    step: list[str]
    """Control lines that set `tmx`, the point's largest step (`step_lines`, `Rows.before`)."""
    t0: float
    """s: when the measured edge starts (the window starts here)."""
    meas: list[str]
    """Measurement lines; `$&tw` is the window's absolute end."""
    window: float | None = None
    """s: the window from t0 when it does not end in the run (`settle` None)."""
    settle: tuple[str, float, bool, float] | None = None
    """(node, level, rising, ramp): the run stops once v(node) passes the level in the edge's
    direction, and the window is set from that time and the input ramp (`window_lines`)."""
    tstop: float = 0.0
    """s: the longest the run may go (the window and its doublings must fit)."""
    check: list[str] = field(default_factory=list)
    """Control lines that set `notok` to 1 when the window has not settled by the measurements
    (the bench's settle test, or a stricter one); the same transient then resumes to a window
    twice as long (never past `tstop`) and measures again, at most RETRIES times."""
    after: list[str] = field(default_factory=list)
    """Control lines after the measurements (the predictions the next points read)."""
    floor: str = ""
    """A control expression: the least length of a window that ends in the run
    (`Rows.floor`); empty for none."""


def settle_check(so: str, sq: str, e: str, rail: float, vdd: float, settle: float, abstol: float,
                 t0: float, extra: float = 0.0) -> list[str]:
    """Lines setting `notok` from a point's settle figures (the meas vectors `so`: the output
    just inside the window's end, `sq`: the supply charge of the window's last quarter, `e`: the
    window's): the output within settle x VDD of `rail`, and the last quarter within settle x
    (|e| + `extra`, a charge in C standing for what the point's other edge will draw) plus the
    current tolerance `abstol` over the quarter: `bench.settled`'s test in the run."""
    scale = f"(abs({e}) + {fmt(extra)})" if extra else f"abs({e})"
    return [f"let okv = abs({so} - {fmt(rail)}) le {fmt(settle * vdd)}",
            f"let oke = abs({sq}) le ({settle} * {scale} + {fmt(abstol)} * (tw - {fmt(t0)}) / 4)",
            "let notok = 1 - (okv and oke)"]


def point_lines(p: Point, margin: float, quarter: float) -> list[str]:
    """The control lines of one point: its setup, the transient (ended in the run or at its
    fixed window), the measurements (again over doubled windows while `check` fails), the
    window's echo and length (`wlen`), its updates, then the run's plot freed. (A measurement ngspice prints again
    replaces the earlier one: `ngspice.measurements` keeps a name's last line.)"""
    if p.settle is None and p.window is None:
        raise ValueError(f"point {p.key}: neither a fixed window nor a settle level")
    L = p.setup + p.step + ["delete all"]
    if p.settle is None:
        L += [f"let tw = {fmt(p.t0 + p.window)}", "stop when time > $&tw",
              f"tran {TSTEP} {fmt(p.tstop)} 0 $&tmx"]
    else:
        node, level, rising, r = p.settle
        L += [f"stop when v({node}) {'gt' if rising else 'lt'} {fmt(level)}",
              f"tran {TSTEP} {fmt(p.tstop)} 0 $&tmx",
              "let tsx = time[length(time) - 1]",
              *window_lines(p.t0, r, margin, quarter),
              *([f"let ws = {fmt(p.t0)} + {p.floor}", "let tw = tw + (tw lt ws) * (ws - tw)"]
                if p.floor else []),
              f"let tw = tw - (tw gt {fmt(p.tstop)}) * (tw - {fmt(p.tstop)})",
              "delete all", "stop when time > $&tw", "resume"]
    L += p.meas
    if p.check:
        end = fmt(p.tstop)
        L += ["let notok = 1", *p.check, f"repeat {RETRIES}", "if notok",
              f"let tw = {fmt(p.t0)} + 2 * (tw - {fmt(p.t0)})",
              f"let tw = tw - (tw gt {end}) * (tw - {end})",
              "delete all", "stop when time > $&tw", "resume", *p.meas,
              "let notok = 1", *p.check, "end", "end"]
    L += [f"echo tw_{p.key} = $&tw", f"let wlen = tw - {fmt(p.t0)}", *p.after, "destroy all"]
    return L


def converged(points: list[Point], windows: dict[str, float], tmax: float) -> list[Point]:
    """The points of `windows` ({key: window in s}) as a converged reference runs them: the same
    circuit and stimulus, the window the point ended with, a fixed step `tmax`, and none of the
    in-run window, check or predictions."""
    return [replace(p, step=[f"let tmx = {fmt(tmax)}"], window=windows[p.key], settle=None,
                    tstop=p.t0 + windows[p.key], check=[], after=[], floor="")
            for p in points if p.key in windows]


def header(cell: str, lib: str, corner: Corner, title: str, options: str) -> list[str]:
    """The lines every deck of a cell starts with: title, single-thread option and models,
    temperature, simulator options, the extracted netlist (its hash in the text, so a finished
    log is reused only for the same deck on the same extraction) and the logic-high source."""
    net = pex_netlist(lib, cell)
    return [f"* {title}: {lib}__{cell}, {corner.name}",
            spice_setup(corner.section), f".temp {corner.temp}", options,
            f"* {net.name} sha256 {hashlib.sha256(net.read_bytes()).hexdigest()}",
            f".include {net}", f"Vhi vhi 0 {corner.vdd}"]


def deck(head: list[str], body: list[str], declare: list[str], points: list[Point],
         margin: float, quarter: float) -> str:
    """A swept deck: `head`, the circuit `body`, then a control block that declares the state
    vectors (STATE and `declare`) and runs every point in turn."""
    ctl = ["set noaskquit", *(f"let {v} = 0" for v in STATE), *declare]
    for p in points:
        ctl += point_lines(p, margin, quarter)
    return "\n".join(head + body + [".control", *ctl, "quit", ".endc", ".end", ""])
