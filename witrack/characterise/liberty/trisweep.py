"""A three-state output's enable and disable arcs (EINV_1 TE -> Z), each swept in one parsed deck.

Enable (one instance, Z on the load Cl): each point starts in the DC state with the output
driven to the opposite of its coming value (EN on, DATA at the level that drives it there), then
EN turns off with the fastest slew at T0, DATA turns to the value to be driven (the output,
released, holds its charge), and EN turns on with the table's slew at TM: the measured edge.
Delay EN 50 % -> Z 50 %, transition 20-80 %, energy drawn from VPWR from TM over a window that
ends in the run once Z has settled, checked like an arc's (`arcsweep`'s settle test); steps from
the row's predicted transition (`sweep.Rows`).

Disable (one instance, no load C): Z through a 0 V sense source and R_PULL to VDD/2 (the driver
turning off is a gate event; with a load C the figure fell with load as the held Z voltage
starved the driver's current; the Liberty repeats it along the load index). Each point starts in
the DC state with EN on and DATA driving Z high (then low) and turns EN off at T0 with the
table's slew. Delay = EN 50 % until the current out of Z has fallen to I_FRAC of its value at EN
50 %. (Referred to the steady on current instead, the delay went negative at ss with slow EN: the
weak series driver is below 10 % of the pull's current before EN reaches 50 %.) Referred to the
current at EN 50 %, the figure is positive by construction and grows with the EN slew.
"""
from __future__ import annotations

from pathlib import Path

from witrack.characterise.engine import floors, ngspice, sweep
from witrack.characterise.engine.corners import Corner
from witrack.characterise.engine.ports import pex_ports
from witrack.characterise.engine.settings import LIBERTY as S
from witrack.characterise.liberty import windows
from witrack.characterise.liberty.bench import LIB, OPTIONS, Deck, Table, internal_energy, need, settled

R_PULL = 10e3
"""Ohm: the disable bench's pull from Z to VDD/2 (sets the on current)."""
I_FRAC = 0.1
"""The disable delay ends when |I(Z)| has fallen to this fraction of its value at EN 50 %."""
T0 = 0.2e-9
"""s: the first edge of a point (EN off for the enable points, the measured edge for the
disable points)."""
HOLD = 0.3e-9
"""s: between the enable points' preset edges (fast edges; Z only holds its charge)."""
TM = T0 + 2 * HOLD
"""s: the enable points' measured EN edge starts here."""
TSTOP = 8
"""An enable run stops at the latest TSTOP x the corner's window after TM."""


def _body(cell: str, corner: Corner, data: str, en: str, out: str, disable: bool) -> list[str]:
    ports = pex_ports(LIB, cell)
    conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", data: "d", en: "en",
            out: "zc" if disable else "out"}
    inst = f"X1 {' '.join(conn.get(p, f'nc_{p.lower()}') for p in ports)} {LIB}__{cell}"
    lines = [f"Vdd vdd 0 {corner.vdd}", "Vp_d d 0 PWL(0 0 1 0)", "Vp_en en 0 PWL(0 0 1 0)", inst]
    if disable:
        return lines + [f"Vmid vmid 0 {corner.vdd / 2}", "Vz zc out 0", f"Rpull out vmid {sweep.fmt(R_PULL)}"]
    return lines + ["Cl out 0 0.5f"]


def _level(v: float, t: float | None, r: float, vdd: float) -> list[tuple[float, float]]:
    """PWL points of a signal at v (0 or 1) that turns at t (None: never) over ramp r."""
    if t is None:
        return [(0.0, v * vdd), (1.0, v * vdd)]
    return [(0.0, v * vdd)] + sweep.ramp(t, r, v * vdd, (1 - v) * vdd) + [(t + r + 1.0, (1 - v) * vdd)]


def enable_points(corner: Corner, loads: tuple[float, ...], inverting: bool
                  ) -> tuple[list[str], list[sweep.Point]]:
    """(vectors to declare, points) of the enable bench: rows of EN slews, loads ascending,
    Z rising (edge 1) then falling (edge 3)."""
    vdd, fast = corner.vdd, S.ramp(S.slews[0])
    declare, points = [], []
    mid, lo, hi = (sweep.fmt(x / 100 * vdd) for x in (S.delay_pct, S.slew_lo_pct, S.slew_hi_pct))
    abstol = floors.energy_floor(OPTIONS, 1.0, 1.0)
    for nth, up in ((1, True), (3, False)):
        g = f"en{nth}"
        declare += sweep.Rows.declare(g)
        # DATA before (driving Z to the opposite value) and after (driving the coming one)
        d_after = int(up) ^ int(inverting)
        edge = "rise" if up else "fall"
        a, b = (lo, hi) if up else (hi, lo)
        for si, s in enumerate(S.slews):
            r = S.ramp(s)
            for li, cl in enumerate(loads):
                k = f"e{si}l{li}"
                meas = [f"meas tran d{nth}_{k} trig v(en) val={mid} rise=1 td={sweep.fmt(TM)} "
                        f"targ v(out) val={mid} {edge}=1 td={sweep.fmt(TM)}",
                        f"meas tran t{nth}_{k} trig v(out) val={a} {edge}=1 td={sweep.fmt(TM)} "
                        f"targ v(out) val={b} {edge}=1 td={sweep.fmt(TM)}",
                        f"meas tran e{nth}_{k} integ i(vdd) from={sweep.fmt(TM)} to=$&tw",
                        "let tso = tw - 1e-12", f"let tq = {sweep.fmt(TM)} + {windows.QUARTER} * (tw - {sweep.fmt(TM)})",
                        f"meas tran so{nth}_{k} find v(out) at=$&tso",
                        f"meas tran sq{nth}_{k} integ i(vdd) from=$&tq to=$&tw"]
                check = sweep.settle_check(f"so{nth}_{k}", f"sq{nth}_{k}", f"e{nth}_{k}",
                                           vdd if up else 0.0, vdd, S.settle, abstol, TM,
                                           cl * 1e-12 * vdd)
                setup = [f"alter cl = {sweep.fmt(cl * 1e-12)}",
                         sweep.alter_pwl("vp_en", [(0.0, vdd)] + sweep.ramp(T0, fast, vdd, 0.0)
                                         + sweep.ramp(TM, r, 0.0, vdd) + [(TM + r + 1.0, vdd)]),
                         sweep.alter_pwl("vp_d", _level(1 - d_after, T0 + HOLD, fast, vdd))]
                points.append(sweep.Point(f"{nth}_{k}", setup, sweep.Rows.before(g, li, loads), TM,
                                          meas, check=check,
                                          settle=("out", windows.settle_level(vdd, up), up, r),
                                          tstop=TM + TSTOP * corner.window,
                                          after=sweep.Rows.after(g, li, f"t{nth}_{k}")))
    return declare, points


def _disable_points(corner: Corner) -> list:
    vdd, h = corner.vdd, sweep.fmt(corner.vdd / 2)
    points = []
    for si, s in enumerate(S.slews):
        r = S.ramp(s)
        for nth, data in ((0, 0), (1, 1)):   # DATA 0: Z was 1 (1 -> Z); DATA 1: Z was 0
            k = f"z{si}"
            tmx = min(sweep.TMAX_CAP, max(sweep.TMAX_MIN, max(s * 1e-9, 50e-12) / sweep.K))
            points.append(sweep.Point(
                f"{nth}_{k}",
                [sweep.alter_pwl("vp_d", _level(data, None, 0.0, vdd)),
                 sweep.alter_pwl("vp_en", _level(1, T0, r, vdd))], [f"let tmx = {sweep.fmt(tmx)}"],
                T0,
                [f"meas tran ion{nth}_{k} find i(vz) when v(en)={h} fall=1",
                 f"let thr = {I_FRAC} * ion{nth}_{k}",
                 f"meas tran z{nth}_{k} trig v(en) val={h} fall=1 "
                 f"targ i(vz) val=$&thr {'fall' if data == 0 else 'rise'}=1 td={sweep.fmt(T0)}"],
                window=corner.window + r, tstop=T0 + corner.window + r))
    return points


def run_enable(cell: str, corner: Corner, data: str, en: str, out: str, declare: list[str],
               pts: list[sweep.Point], stem: Path) -> dict[str, float]:
    """The measurements of a deck of enable points."""
    head = sweep.header(cell, LIB, corner, "tristate enable", OPTIONS)
    return ngspice.simulate(sweep.deck(head, _body(cell, corner, data, en, out, False), declare, pts,
                                       windows.MARGIN, windows.QUARTER), stem)


def arcs(cell: str, corner: Corner, data: str, en: str, out: str, loads: tuple[float, ...],
         inverting: bool, work: Path) -> list[dict]:
    """The enable arc (delay, transition, internal energy of the enabling edges, windows
    settled) and the disable arc (delay only) of a three-state output driven by `data` and
    enabled by `en` high (`inverting`: Z = !data)."""
    vdd = corner.vdd
    declare, pts = enable_points(corner, loads, inverting)
    m = run_enable(cell, corner, data, en, out, declare, pts, work / f"{cell}_tristate_enable")
    head = sweep.header(cell, LIB, corner, "tristate disable", OPTIONS)
    m.update(ngspice.simulate(sweep.deck(head, _body(cell, corner, data, en, out, True), ["let thr = 0"],
                                         _disable_points(corner), windows.MARGIN, windows.QUARTER),
                              work / f"{cell}_tristate_disable"))
    ctx = Deck(cell, corner, "tristate")
    for si in range(len(S.slews)):
        for li in range(len(loads)):
            k = f"e{si}l{li}"
            for nth, rail in ((1, vdd), (3, 0.0)):
                settled(m, ctx, k, nth, rail, [f"e1_{k}", f"e3_{k}"],
                        need(m, f"tw_{nth}_{k}", ctx.where) - TM)
    en_t = {"rise": Table([], [], []), "fall": Table([], [], [])}
    dis = {"rise": [], "fall": []}
    for si in range(len(S.slews)):
        for t in en_t.values():
            t.delay.append([]), t.trans.append([]), t.energy.append([])
        dis["rise"].append([]), dis["fall"].append([])
        for li, cl in enumerate(loads):
            k = f"e{si}l{li}"
            for edge, nth in (("rise", 1), ("fall", 3)):
                t = en_t[edge]
                t.delay[-1].append(need(m, f"d{nth}_{k}", ctx.where))
                t.trans[-1].append(need(m, f"t{nth}_{k}", ctx.where))
                t.energy[-1].append(internal_energy(-vdd * need(m, f"e{nth}_{k}", ctx.where), cl, vdd))
            dis["fall"][-1].append(need(m, f"z0_z{si}", ctx.where))   # 1 -> Z
            dis["rise"][-1].append(need(m, f"z1_z{si}", ctx.where))   # 0 -> Z
    wins = {edge: [[[need(m, f"tw_{nth}_e{si}l{li}", ctx.where) - TM for li in range(len(loads))]
                    for si in range(len(S.slews))]] for edge, nth in (("rise", 1), ("fall", 3))}
    return [{"pin": en, "out": out, "sense": "positive_unate", "type": "three_state_enable",
             "conds": [], **{e: vars(t) for e, t in en_t.items()}, "windows": wins},
            {"pin": en, "out": out, "sense": "negative_unate", "type": "three_state_disable",
             "conds": [], "rise": {"delay": dis["rise"]}, "fall": {"delay": dis["fall"]}}]
