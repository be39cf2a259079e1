"""reports/energy.md: our measured energy (wt272, wt333) beside the kit hd and hs internal power.

`python -m witrack.characterise.proofs.energy_report [--results build/energy] [--out reports/energy.md]`

Reads the per-cell results of witrack.characterise.proofs.energy (build/energy/<lib>/<corner>/<cell>.json)
and the kit Liberty files in place; the kit figures are interpolated bilinearly at the bench's
input slew and load.  Deterministic: the same results give the same file (no dates, no run times).
"""
from __future__ import annotations

import argparse
from dataclasses import dataclass
from pathlib import Path

from witrack.committed import gen_path
from witrack import ROOT, cells as cells_mod, cli, kit, liberty
from witrack.characterise.engine import corners
from witrack.characterise.engine.expr import evaluate
from witrack.characterise.proofs.energy import (HOLD, LEAK_HOLD, LOAD, RAMP, SLEW, WIN, Result,
                                                is_logic, load)

LIBS = ("wt272", "wt333")
FAIR_RATIO = 1.5                        # wt333 / wt272 energy must lie in [1/F, F] (same devices)


def kit_corners() -> tuple[str, ...]:
    """The energy corners at which the kit ships a Liberty of at least one family (its corner
    names are the table's): each gets the kit columns. Asked of the kit, not listed here, so a
    kit that adds a corner gets compared there."""
    return tuple(c for c in corners.used_for("energy")
                 if any(kit.liberty(fam, c).exists() for fam in kit.FAMILIES))


def own_corners() -> tuple[str, ...]:
    """The energy corners with no kit Liberty at all: ours only, in a table without kit columns."""
    return tuple(c for c in corners.used_for("energy") if c not in kit_corners())


@dataclass
class KitFigure:
    rise: float          # J, the kit internal_power at the matched slew/load (output rising)
    fall: float
    leakage: float       # W, cell_leakage_power
    source: str          # which groups were used

    @property
    def mean(self) -> float:
        return (self.rise + self.fall) / 2


def kit_figure(cell: str, family: str, corner: str, arc: dict) -> KitFigure | None:
    """The kit equivalent's internal energy for the same arc, or None if the kit ships no
    Liberty for that family at that corner (hs has tt only). Where other outputs switch on
    the same input edge (arc["others"]: HA_1's and FA_1's SUM with COUT), their internal_power
    for that edge is added: an STA tool adds up every switching output's figure, and our
    measurement holds the whole event."""
    path = kit.liberty(family, corner)
    if not path.exists() or cells_mod.kit_name(cell) is None:
        return None
    head = liberty.read_header(path)
    twin = f"sky130_fd_sc_{family}__{cells_mod.kit_name(cell)}"
    g = liberty.read_cell(path, twin)
    pin, side = arc["pin"], arc["side"]
    lo = float(head.attrs["slew_lower_threshold_pct_rise"])
    hi = float(head.attrs["slew_upper_threshold_pct_rise"])
    derate = float(head.attrs.get("slew_derate_from_library", 1.0))
    slew_ns = RAMP * (hi - lo) / 100 / derate * 1e9
    cap = _unit(head.attrs["capacitive_load_unit"])       # F per Liberty unit
    load_u = LOAD / cap
    e_unit = cap * 1.0                                    # C unit x V^2 (voltage_unit 1 V)
    if str(head.attrs.get("voltage_unit")) != "1V":
        raise ValueError(f"{path}: voltage_unit {head.attrs.get('voltage_unit')} not handled")

    def matches(ip) -> bool:
        w = ip.attrs.get("when")
        if w is None:
            return True
        try:
            return bool(evaluate(w, side))
        except ValueError:
            return False

    sources = []

    def power(out: str, kind: str) -> float:
        """One output's internal_power related to pin, `kind` rise_power or fall_power."""
        groups = [ip for ip in g.get("pin", out).all("internal_power")
                  if ip.attrs.get("related_pin") == pin]
        if not groups:
            raise KeyError(f"{twin}: no internal_power of {out} related to {pin}")
        chosen = [ip for ip in groups if matches(ip)] or groups
        vs = [liberty.table(t, head).at(input_transition_time=slew_ns,
                                        total_output_net_capacitance=load_u)
              for ip in chosen for t in ip.all(kind)]
        whens = sorted(ip.attrs.get("when", "-") for ip in chosen)
        src = f"{out}<-{pin} when {', '.join(whens)}"
        if src not in sources:
            sources.append(src)
        return sum(vs) / len(vs) * e_unit

    outs = {arc["out"]: True, **arc.get("others", {})}
    rise = sum(power(o, "rise_power" if same else "fall_power") for o, same in outs.items())
    fall = sum(power(o, "fall_power" if same else "rise_power") for o, same in outs.items())
    leak_unit = _unit(head.attrs["leakage_power_unit"])
    return KitFigure(rise, fall, float(g.attrs["cell_leakage_power"]) * leak_unit,
                     f"{twin} {' + '.join(sources)}")


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _unit(v) -> float:
    """'1nW' -> 1e-9, ['1.0', 'pf'] -> 1e-12."""
    if isinstance(v, list):
        return float(v[0]) * UNITS[v[1].strip().lower()[0]]
    s = str(v).strip()
    num = s.rstrip("abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ")
    prefix = s[len(num):-1] if len(s) - len(num) > 1 else ""
    return float(num or 1) * UNITS[prefix.lower()]


def logic_cells() -> list[str]:
    return [c for c in cells_mod.names() if is_logic(c)]


def results(root: Path) -> dict[tuple[str, str, str], Result]:
    """Every (lib, corner, cell) result; a clear error naming what is missing."""
    out, missing = {}, []
    for lib in LIBS:
        for corner in corners.used_for("energy"):
            for cell in logic_cells():
                p = root / lib / corner / f"{cell}.json"
                if p.exists():
                    out[lib, corner, cell] = load(p)
                else:
                    missing.append(str(p))
    if missing:
        raise FileNotFoundError(f"{len(missing)} energy results missing, e.g. {missing[:3]} "
                                "(make build/energy/...)")
    return out


def fj(x: float) -> str:
    return f"{x * 1e15:.2f}"


def pw(x: float) -> str:
    return f"{x * 1e12:.1f}"


def arc_text(a: dict) -> str:
    side = ", ".join(f"{k}={v}" for k, v in a["side"].items())
    also = ", ".join(f"{o} {'with' if same else 'against'} it" for o, same in a.get("others", {}).items())
    return f"{a['pin']}->{a['out']}" + (f" ({side})" if side else "") + (f"; {also}" if also else "")


def ratios(res, corner: str) -> dict[str, float]:
    return {c: res["wt333", corner, c].e_mean / res["wt272", corner, c].e_mean
            for c in logic_cells()}


def report(res: dict) -> str:
    cells = logic_cells()
    o = ["# Energy per transition (generated by `python -m witrack.characterise.proofs.energy_report`; "
         "do not edit)", ""]
    o += ["## Method", "",
          "- Netlists: each library's own Magic extraction with parasitic C "
          "(build/<lib>/pex/<lib>__<cell>.spice), models "
          "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice.",
          f"- Stimulus: ideal linear ramp on one input, {SLEW * 1e12:.0f} ps 20-80 % "
          f"({RAMP * 1e12:.1f} ps 0-100 %); every output loaded with {LOAD * 1e15:.1f} fF; "
          "VPWR and VPB on one supply source. The arc (which input switches, what the other "
          "inputs are held at) is derived from the cell's FUNCTION/FLOP in its script: the "
          "first input that sensitises the first output; tri-state outputs enabled; flops "
          f"CLK->Q with the data input set up {HOLD * 1e9:.0f} ns before the clock edge, an "
          "enable on and a clear inactive (a flop without a clear is first stored 0 by a "
          "clock pulse).",
          "- Supply energy E: integral of VDD x supply current over a window from 50 ps before "
          f"the input edge to {WIN * 1e9:.0f} ns after it, one window "
          "with the output rising (E rise) and one falling (E fall); E = (E rise + E fall) / 2. "
          "The output edge is checked to lie in its window.",
          "- Internal energy (the kit Liberty convention, so the columns compare): each edge's "
          "supply energy minus half the load's C VDD^2, i.e. internal rise = E rise - C V^2/2, "
          "internal fall = E fall - C V^2/2 (the kit's fall_power tables go to -C V^2/2 at large "
          "loads, which is this convention); their mean is the energy the cell itself dissipates "
          "per output transition beyond charging the external load.",
          "- Cells with two outputs (HA_1, FA_1): the other output switches on the same input "
          "edge (SUM with COUT) and its edge falls in the same window, so E is the whole event's "
          "supply energy; the internal energy takes C VDD^2/2 off for every output that switches, "
          "and the kit figure is the sum of the switching outputs' internal_power for that edge "
          "(what an STA tool adds up).",
          "- Kit: internal_power of the kit equivalent (KIT in the cell script) for the same "
          "output and related input, groups whose `when` holds for our side-input values "
          "(all groups averaged if none is given), interpolated bilinearly at the same slew "
          "(the kit's own 20-80 % thresholds) and load; flops: the Q internal_power related to "
          "CLK (the kit's CLK pin power for clock edges that do not change Q is not included, "
          "as our window covers only the Q-changing clock edge). hd kit cells use nfet_01v8 / "
          "pfet_01v8_hvt like ours; hs kit cells use low-Vt (lvt) nfets, so their internal and "
          "especially leakage figures are not like-for-like.",
          "- Leakage: combinational cells: DC operating point of every input vector, mean over "
          "the vectors. Flops: mean supply power over the last tenth of six (D, CLK, Q) states, "
          f"each held {LEAK_HOLD * 1e6:g} us (internal nodes settle through subthreshold "
          "current for microseconds). Kit: cell_leakage_power.",
          "- Corners (witrack/characterise/engine/corners.py, named as the kit names its Liberty "
          "corners): " + "; ".join(f"{c.name} = {c.section} models, {c.temp:g} C, {c.vdd:.2f} V"
                                   for c in map(corners.corner, corners.used_for("energy")))
          + ". A corner at which the kit ships a Liberty is compared with it; the others are "
          "ours only, each in a table of its own below with no kit column ("
          + ", ".join(own_corners()) + "). The issue asks for ss at 1.8 V: the kit's and our Liberty's slow corner "
          "ss_100C_1v60 is at **1.60 V**, and the kit ships no ss 100 C 1.80 V Liberty. The kit "
          "hs has only tt_025C_1v80 and tt_100C_1v80 Liberty files, so the hs column at ss is "
          "n/a; so are both kit columns of a special cell without a kit twin (the delay line and "
          "TDC cells, KIT = None).",
          "- One ngspice run per cell x library x corner (build/energy/<lib>/<corner>/), run "
          "in parallel by make.", ""]
    for corner in kit_corners():
        c = corners.corner(corner)
        o += [f"## {corner}: {c.section} models, {c.temp:g} C, {c.vdd:.2f} V", "",
              "Supply energy per output transition (fJ):", "",
              "| cell | arc | wt272 rise | wt272 fall | wt272 E | wt333 rise | wt333 fall "
              "| wt333 E | wt333/wt272 |", "|---|---|---|---|---|---|---|---|---|"]
        for cell in cells:
            a, b = res["wt272", corner, cell], res["wt333", corner, cell]
            o.append(f"| {cell} | {arc_text(b.arc)} | {fj(a.e_rise)} | {fj(a.e_fall)} | "
                     f"{fj(a.e_mean)} | {fj(b.e_rise)} | {fj(b.e_fall)} | {fj(b.e_mean)} | "
                     f"{b.e_mean / a.e_mean:.3f} |")
        o += ["", "Internal energy per output transition, rise / fall / mean (fJ), beside the "
              "kit's internal_power at the same slew and load:", "",
              "| cell | kit cell | wt272 | wt333 | kit hd | kit hs |", "|---|---|---|---|---|---|"]
        for cell in cells:
            cols = []
            for lib in LIBS:
                r, f, m = res[lib, corner, cell].internal()
                cols.append(f"{fj(r)} / {fj(f)} / **{fj(m)}**")
            for fam in ("hd", "hs"):
                k = kit_figure(cell, fam, corner, res["wt333", corner, cell].arc)
                cols.append("n/a" if k is None else f"{fj(k.rise)} / {fj(k.fall)} / **{fj(k.mean)}**")
            o.append(f"| {cell} | {cells_mod.kit_name(cell) or '-'} | " + " | ".join(cols) + " |")
        o += ["", "Leakage, mean over states (pW):", "",
              "| cell | wt272 | wt333 | kit hd | kit hs |", "|---|---|---|---|---|"]
        for cell in cells:
            ks = [kit_figure(cell, fam, corner, res["wt333", corner, cell].arc)
                  for fam in ("hd", "hs")]
            o.append(f"| {cell} | {pw(res['wt272', corner, cell].leakage)} | "
                     f"{pw(res['wt333', corner, cell].leakage)} | " +
                     " | ".join("n/a" if k is None else pw(k.leakage) for k in ks) + " |")
        rs = ratios(res, corner)
        lo, hi = min(rs, key=rs.get), max(rs, key=rs.get)
        o += ["", f"wt333 / wt272 supply energy at {corner}: {rs[lo]:.3f} ({lo}) to "
              f"{rs[hi]:.3f} ({hi}); the check requires every ratio within "
              f"[{1 / FAIR_RATIO:.2f}, {FAIR_RATIO:.2f}] (same devices, different wiring).", ""]
    for corner in own_corners():
        c = corners.corner(corner)
        o += [f"## {corner}: {c.section} models, {c.temp:g} C, {c.vdd:.2f} V (ours only)", "",
              "| cell | wt272 E rise | wt272 E fall | wt272 E | wt333 E rise | wt333 E fall | wt333 E "
              "| wt272 leak pW | wt333 leak pW |", "|---|---|---|---|---|---|---|---|---|"]
        for cell in cells:
            a, b = res["wt272", corner, cell], res["wt333", corner, cell]
            o.append(f"| {cell} | {fj(a.e_rise)} | {fj(a.e_fall)} | {fj(a.e_mean)} | {fj(b.e_rise)} "
                     f"| {fj(b.e_fall)} | {fj(b.e_mean)} | {pw(a.leakage)} | {pw(b.leakage)} |")
        o.append("")
    o += ["Cells without logic (TAP, FILL_*, TIEHI, TIELO) switch nothing and are not "
          "listed; the kit groups used for each comparison are in build/energy/kit.txt.", ""]
    return "\n".join(o)


def kit_sources(res: dict) -> str:
    lines = []
    for corner in kit_corners():
        for cell in logic_cells():
            for fam in ("hd", "hs"):
                k = kit_figure(cell, fam, corner, res["wt333", corner, cell].arc)
                lines.append(f"{corner} {cell} {fam}: " + ("no Liberty" if k is None else k.source))
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--results", default=str(ROOT / "build" / "energy"))
    ap.add_argument("--out", default=str(gen_path("reports/energy.md")))
    a = ap.parse_args(argv)
    res = results(Path(a.results))
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(res))
    (Path(a.results) / "kit.txt").write_text(kit_sources(res))
    print(f"energy report: wrote {out}")
    return 0


if __name__ == "__main__":
    cli.run(main)
