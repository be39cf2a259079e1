"""The synthesized block (blocks/tdcro, our RTL of a TDC readout) through Yosys/ABC and ORFS on
sky130hs twice, with the wt333 cells and with the kit's sky130_fd_sc_hs, side by side.

    python -m witrack.synth run --lib wt333|hs   # flows + clock search -> build/synth/<lib>/result.json
    python -m witrack.synth signoff              # wt333 sign-off (witrack.block) -> build/synth/wt333/stated/signoff.json
    python -m witrack.synth report               # reports/synthesis.md and its rows of reports/unmet.md

Each library gets two flow runs, both through witrack.block's ORFS driver:
- `stated`: the block at the stated clock (blocks/tdcro/constraint.sdc). Area, instances,
  histogram, route DRC and the worst setup slack at tt and ss come from this run, and for wt333
  the sign-off (Magic, KLayout, netgen LVS on the merged GDS).
- `search`: the clock search. OpenSTA bisects the clock period on the routed `stated` design
  (tt Liberty, its extracted SPEF); that period is the target of a second flow run, the
  confirming one, whose routed design is bisected again. The shortest clock that closes at tt is
  the shorter of the two bisected periods: a routed design (route DRC 0) meets setup and hold at
  tt there. It need not be the second: a flow pushed by a tighter target can come out faster
  than one aimed at its own limit, and the report shows both. A flow run costs minutes and an
  STA probe well under a second, so the search is two flows and ~20 probes each, not a flow per
  probe.
The kit's hs library has only tt Liberty files: its ss figures are "n/a".

Run times stay in the JSON files (per stage), not in the committed report.
"""
from __future__ import annotations

import argparse
import json
import re
import subprocess
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from witrack import ROOT, block, cli, kit, unmet
from witrack.committed import gen_path
from witrack.signoff.result import write_json
from witrack.signoff.tools import ToolError

DESIGN = "tdcro"
SRC = ROOT / "blocks" / DESIGN
OUT = ROOT / "build" / "synth"
SDC = SRC / "constraint.sdc"
REPORT = gen_path("reports/synthesis.md")
UNMET = gen_path("reports/unmet.md")
"""The unmet list as the build writes it: the committed one with this section rewritten."""
PERIOD_LINE = re.compile(r"^set clk_period (\S+)$", re.M)
RESOLUTION_NS = 0.01
"""Bisection stops when the bracket is this narrow; periods are reported on this grid."""
PHYSICAL = {"CORE_SPACER", "CORE_WELLTAP"}
"""Master types placed by the flow by rule (fill, tap): not counted as the design's cells."""
TARGETS = {"area": 1.00, "instances": 1.10, "clock": 1.30}
"""wt333 / kit hs ratios that issue 12 asks for at most."""


@dataclass(frozen=True)
class Flavour:
    """One library the block is built with: its design config and Liberty per corner (None
    where the library has none)."""
    name: str
    title: str
    config: Path
    corners: dict[str, Path | None]

    def run(self, kind: str) -> block.Run:
        return block.Run(DESIGN, self.config, OUT / self.name / kind)

    @property
    def tt(self) -> Path:
        return self.corners[block.SIGNOFF_CORNER]


def kit_lib(corner: str) -> Path | None:
    """The kit hs Liberty of a corner in the platform, None if the platform has none."""
    p = kit.liberty("hs", corner)
    return p if p.exists() else None


FLAVOURS = {
    "wt333": Flavour("wt333", "wt333 (ours)", SRC / "config_wt333.mk", dict(block.CORNERS)),
    "hs": Flavour("hs", "kit sky130_fd_sc_hs", SRC / "config_hs.mk", {c: kit_lib(c) for c in block.CORNERS}),
}


def log(msg: str) -> None:
    print(f"[synth] {msg}", flush=True)


def stated_period() -> float:
    m = PERIOD_LINE.search(SDC.read_text())
    if not m:
        raise ValueError(f"{SDC} has no line `set clk_period <ns>`")
    return float(m.group(1))


def sdc_for(period: float, out: Path) -> Path:
    """The block's SDC with its clock period set to `period` ns."""
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(PERIOD_LINE.sub(f"set clk_period {period:.3f}", SDC.read_text(), count=1))
    return out


def make_vars(fl: Flavour, run_: block.Run, period: float) -> list[str]:
    sdc = sdc_for(period, run_.out / "constraint.sdc")
    common = [f"WITRACK_ROOT={ROOT}", f"WITRACK_SDC={sdc}"]
    if fl.name == "wt333":
        return [*block.orfs_env(fl.tt, run_.out), *common]
    return common


# ---- figures of one routed run ----------------------------------------------------------------
def synth_stat(run_: block.Run) -> dict:
    """Cells and area right after Yosys/ABC (ORFS's synth_stat.txt), before any flow buffering."""
    text = (run_.reports / "synth_stat.txt").read_text()
    cells = re.search(r"Number of cells:\s+(\d+)", text) or re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", text, re.M)
    area = re.search(r"Chip area for (?:top )?module '[^']*':\s*([0-9.]+)", text)
    if not cells or not area:
        raise ToolError(f"{run_.reports / 'synth_stat.txt'}: no cell count or chip area")
    return {"cells": int(cells.group(1)), "area_um2": float(area.group(1))}


def bisect_period(run_: block.Run, lib: Path, start: float) -> dict:
    """Shortest clock period (ns, on the RESOLUTION_NS grid) at which the routed design meets
    setup with `lib`: OpenSTA reads the final netlist and SPEF once, then each probe re-reads the
    block's SDC with another period (propagated clock, as after CTS). The bracket starts at
    [0, start] and doubles its top until the top closes. Every probe is kept as [period, worst
    setup slack, worst hold slack] (the I/O budgets scale with the period, so hold is checked
    at the answer too)."""
    res = run_.results
    script = f"""
read_liberty {lib}
read_verilog {res / '6_final.v'}
link_design {DESIGN}
read_spef {res / '6_final.spef'}
set tmpl [read [open {SDC}]]
proc probe {{p}} {{
  set f [open probe.sdc w]
  puts $f [regsub -line {{^set clk_period \\S+$}} $::tmpl "set clk_period $p"]
  close $f
  read_sdc probe.sdc
  set_propagated_clock [all_clocks]
  set s [expr {{[sta::worst_slack_cmd max] * 1e9}}]
  set h [expr {{[sta::worst_slack_cmd min] * 1e9}}]
  puts "WITRACK probe $p $s $h"
  return $s
}}
set lo 0.0
set hi {start}
set n 0
while {{[probe $hi] < 0}} {{
  set lo $hi
  set hi [expr {{2 * $hi}}]
  if {{[incr n] > 6}} {{ puts "WITRACK open"; exit 1 }}
}}
while {{$hi - $lo > {RESOLUTION_NS / 2}}} {{
  set mid [expr {{($lo + $hi) / 2}}]
  if {{[probe $mid] >= 0}} {{ set hi $mid }} else {{ set lo $mid }}
}}
set p [expr {{ceil($hi / {RESOLUTION_NS} - 1e-6) * {RESOLUTION_NS}}}]
puts "WITRACK closes [probe $p]"
puts "WITRACK period $p"
"""
    with tempfile.TemporaryDirectory(prefix="witrack-clk-") as d:
        Path(d, "search.tcl").write_text(script)
        p = subprocess.run(["sta", "-no_init", "-exit", "search.tcl"], cwd=d, stdin=subprocess.DEVNULL,
                           capture_output=True, text=True)
    text = p.stdout + p.stderr
    (run_.out / "clock_search.log").write_text(text)
    m = re.search(r"WITRACK period (\S+)", text)
    if p.returncode != 0 or not m:
        raise ToolError(f"clock search on {res} failed (log {run_.out / 'clock_search.log'}):\n"
                        + "\n".join(text.splitlines()[-15:]))
    probes = [[float(v) for v in t] for t in re.findall(r"WITRACK probe (\S+) (\S+) (\S+)", text)]
    if probes[-1][1] < 0:
        raise ToolError(f"clock search on {res}: {m.group(1)} ns, the bisection's answer, fails "
                        f"setup ({probes[-1][1]:.3f} ns): slack is not monotonic in the period here")
    return {"period_ns": round(float(m.group(1)), 3), "hold_ns": probes[-1][2], "probes": probes}


def figures(fl: Flavour, run_: block.Run, period: float) -> dict:
    """What one routed run measures: route DRC, cells (final odb), STA per corner, and the
    bisected period at tt."""
    odb = block.openroad_dump(run_)
    return {"route_drc": block.route_drc(run_), "synth": synth_stat(run_), **odb,
            "sta": {c: (block.sta(c, lib, run_) if lib else None) for c, lib in fl.corners.items()},
            "search": bisect_period(run_, fl.tt, period)}


def flow_run(fl: Flavour, kind: str, period: float) -> dict:
    run_ = FLAVOURS[fl.name].run(kind)
    run_.out.mkdir(parents=True, exist_ok=True)
    log(f"{fl.name} {kind}: ORFS at {period:.3f} ns")
    fr = block.flow(fl.tt, run_, make_vars(fl, run_, period))
    t0 = time.monotonic()
    f = figures(fl, run_, period)
    f["seconds"] = {**fr["seconds"], "figures": round(time.monotonic() - t0, 1)}
    f["period_ns"] = period
    log(f"{fl.name} {kind}: route DRC {f['route_drc']}, tt WNS {f['sta'][block.SIGNOFF_CORNER]['wns_ns']:.3f} ns, "
        f"STA closes at {f['search']['period_ns']:.3f} ns")
    return f


def run_flavour(name: str) -> dict:
    """Both flow runs of one library and the clock search -> build/synth/<name>/result.json."""
    fl = FLAVOURS[name]
    if not fl.tt or not fl.tt.exists():
        raise FileNotFoundError(f"{name}: tt Liberty {fl.tt} missing")
    (OUT / name / "result.json").unlink(missing_ok=True)
    stated = flow_run(fl, "stated", stated_period())
    search = flow_run(fl, "search", stated["search"]["period_ns"])
    runs = {"stated": stated, "search": search}
    closing = {k: r["search"]["period_ns"] for k, r in runs.items()
               if r["route_drc"] == 0 and r["search"]["hold_ns"] >= 0}
    if not closing:
        raise ToolError(f"{name}: neither routed design closes (route DRC or hold at tt): "
                        + ", ".join(f"{k} route DRC {r['route_drc']}, hold {r['search']['hold_ns']:.3f} ns"
                                    for k, r in runs.items()))
    best = min(closing, key=lambda k: (closing[k], k))
    return write_json(OUT / name / "result.json", {
        "lib": name, **runs, "closing_run": best, "closing_ns": closing[best]})


# ---- report -----------------------------------------------------------------------------------
def result(name: str) -> dict:
    p = OUT / name / "result.json"
    if not p.exists():
        raise FileNotFoundError(f"{p} missing: run `make synth`")
    return json.loads(p.read_text())


def logic(r: dict) -> dict[str, int]:
    """Instances per master, tap and fill left out."""
    return {k: n for k, n in r["instances"].items() if r["masters"][k]["type"] not in PHYSICAL}


def cell_area(r: dict) -> float:
    return sum(n * r["masters"][k]["area_um2"] for k, n in logic(r).items())


def short(master: str) -> str:
    return master.split("__", 1)[-1]


def ratios(wt: dict, hs: dict) -> dict[str, tuple[float, float, float]]:
    """(wt333, kit hs, wt333 / kit) of each targeted figure."""
    a = (cell_area(wt["stated"]), cell_area(hs["stated"]))
    n = (sum(logic(wt["stated"]).values()), sum(logic(hs["stated"]).values()))
    c = (wt["closing_ns"], hs["closing_ns"])
    return {k: (x, y, x / y) for k, (x, y) in {"area": a, "instances": n, "clock": c}.items()}


FIGURE = {"area": ("cell area", "um^2", "{:.1f}"), "instances": ("instances", "", "{:d}"),
          "clock": ("shortest clock closing at tt", "ns", "{:.2f}")}


def unmet_rows(wt: dict, hs: dict) -> list[unmet.Row]:
    """A row of reports/unmet.md for every target the measured figures miss."""
    rows = []
    for k, (x, y, q) in ratios(wt, hs).items():
        if q > TARGETS[k] + 1e-9:
            name, unit, fmt = FIGURE[k]
            rows.append(unmet.Row("12", f"{DESIGN}: wt333 / kit hs {name}", f"<= {TARGETS[k]:.2f}x",
                                  f"{q:.2f}x ({fmt.format(x)} / {fmt.format(y)}{' ' + unit if unit else ''})",
                                  "reports/synthesis.md"))
    return rows


def slack(r: dict, corner: str) -> str:
    s = r["sta"].get(corner)
    if s is None:
        return "n/a (no Liberty)"
    if not s.get("read"):
        return f"not read: {s.get('error', '')}"
    bb = f"; not timed: {', '.join(s['black_boxes'])}" if s.get("black_boxes") else ""
    return f"{s['wns_ns']:+.3f} ns (hold {s['whs_ns']:+.3f}){bb}"


def report(out: Path = REPORT, unmet_file: Path = unmet.PATH) -> None:
    """reports/synthesis.md and the synthesis section of the unmet list, from the JSON files."""
    wt, hs = result("wt333"), result("hs")
    so = json.loads((OUT / "wt333" / "stated" / "signoff.json").read_text())
    q = ratios(wt, hs)
    ok = lambda b: "pass" if b else "FAIL"  # noqa: E731
    met = lambda k: "met" if q[k][2] <= TARGETS[k] + 1e-9 else "**missed**"  # noqa: E731
    P = wt["stated"]["period_ns"]
    L = [f"# Synthesized block {DESIGN}: wt333 against the kit's sky130_fd_sc_hs "
         "(generated by `python -m witrack.synth report`; do not edit)", "",
         f"blocks/{DESIGN}/{DESIGN}.v (a 32-tap TDC readout: capture, bubble fix, ones count, "
         "offset, accumulator, counter, min/max, a 4 x 12 register file behind a serial interface) "
         "through Yosys/ABC (ABC_AREA) and ORFS on PLATFORM sky130hs, once per library, same RTL, "
         f"SDC and flow settings (blocks/{DESIGN}/design.mk). Figures of the run at the stated "
         f"clock, {P:.2f} ns at the tt corner; the kit's hs library has only tt Liberty files, so its ss slack is n/a.",
         "", "## Side by side", "",
         "| figure | wt333 | kit hs | wt333 / kit | target |", "|---|---|---|---|---|"]
    for k, (x, y, r) in q.items():
        name, unit, fmt = FIGURE[k]
        L.append(f"| {name}{' (' + unit + ')' if unit else ''} | {fmt.format(x)} | {fmt.format(y)} | "
                 f"{r:.2f}x | <= {TARGETS[k]:.2f}x: {met(k)} |")
    ws, hs_ = wt["stated"], hs["stated"]
    L += [f"| cells after Yosys/ABC | {ws['synth']['cells']} | {hs_['synth']['cells']} | "
          f"{ws['synth']['cells'] / hs_['synth']['cells']:.2f}x | |",
          f"| cell area after Yosys/ABC (um^2) | {ws['synth']['area_um2']:.1f} | {hs_['synth']['area_um2']:.1f} | "
          f"{ws['synth']['area_um2'] / hs_['synth']['area_um2']:.2f}x | |",
          f"| core (um) | {ws['core_um'][0]:.1f} x {ws['core_um'][1]:.1f} | {hs_['core_um'][0]:.1f} x "
          f"{hs_['core_um'][1]:.1f} | | |"]
    for corner in block.CORNERS:
        L.append(f"| worst setup slack at {corner}, {P:.2f} ns | {slack(ws, corner)} | {slack(hs_, corner)} | | |")
    L += [f"| route DRC (stated / search run) | {ws['route_drc']} / {wt['search']['route_drc']} | "
          f"{hs_['route_drc']} / {hs['search']['route_drc']} | | 0 |", "",
          "Instances and cell area count every cell of the final odb except fill and tap (placed by "
          "rule); they include the tie cells and the buffers that placement, CTS and timing repair add.", "",
          "## Clock search", "",
          "OpenSTA bisects the clock period (to "
          f"{RESOLUTION_NS * 1000:.0f} ps) on a routed design with the tt Liberty and the design's "
          "extracted SPEF, the I/O budgets scaling with the period. The stated-clock design gives "
          "the first period; a second flow run targets it (the confirming run) and its routed design "
          "is bisected again. The shortest clock closing at tt is the shorter of the two: that routed "
          "design meets setup and hold at tt there.", "",
          "| | wt333 | kit hs |", "|---|---|---|"]
    tt = block.SIGNOFF_CORNER
    for label, key in (("bisection on the stated-clock design (ns)", lambda r: f"{r['stated']['search']['period_ns']:.2f}"),
                       ("confirming run: tt WNS at that target (ns)", lambda r: f"{r['search']['sta'][tt]['wns_ns']:+.3f}"),
                       ("bisection on the confirming run's design (ns)", lambda r: f"{r['search']['search']['period_ns']:.2f}"),
                       ("**shortest clock closing at tt** (ns)",
                        lambda r: f"**{r['closing_ns']:.2f}** ({r['closing_run']} run; hold "
                                  f"{r[r['closing_run']]['search']['hold_ns']:+.3f} ns)")):
        L.append(f"| {label} | {key(wt)} | {key(hs)} |")
    L += ["", "## Cell types (top 10 by instances)", "", "| # | wt333 | n | kit hs | n |", "|---|---|---|---|---|"]
    tops = [sorted(logic(r["stated"]).items(), key=lambda kv: (-kv[1], kv[0]))[:10] for r in (wt, hs)]
    for i in range(max(map(len, tops))):
        cols = [(short(t[i][0]), str(t[i][1])) if i < len(t) else ("", "") for t in tops]
        L.append(f"| {i + 1} | {cols[0][0]} | {cols[0][1]} | {cols[1][0]} | {cols[1][1]} |")
    L += ["", f"Types used: wt333 {len(logic(ws))}, kit hs {len(logic(hs_))}.", "",
          "## wt333 sign-off of the stated-clock block", "",
          "| check | result | figure |", "|---|---|---|"]
    m, k, v = so["magic_drc"], so["klayout_drc"], so["lvs"]
    L += [f"| OpenROAD detailed-route DRC | {ok(so['route_drc'] == 0)} | {so['route_drc']} violations |",
          f"| merged GDS layers | {ok(so['layers']['pass'])} | {', '.join(so['layers']['routing_layers'])} |",
          f"| Magic DRC, drc(full) | {ok(m['pass'])} | {m['count']} errors {m['rules'] or ''} |",
          f"| KLayout kit deck (feol, beol, offgrid) | {ok(k['pass'])} | {k['count']} errors {k['rules'] or ''} |",
          f"| netgen LVS, extracted vs powered Verilog + CDLs | {ok(v['pass'])} | "
          f"{'match uniquely' if v['match_uniquely'] else 'no unique match'}; devices {v['devices']}, nets {v['nets']} |",
          "", "Targets missed are rows of reports/unmet.md (written from these figures by the same command).", ""]
    out.write_text("\n".join(L))
    unmet.write_section(unmet_file, "synthesis", unmet_rows(wt, hs), UNMET)
    secs = sum(sum(r[k]["seconds"].values()) for r in (wt, hs) for k in ("stated", "search"))
    log(f"wrote {out} and the synthesis rows of {UNMET}; flows + figures {secs:.0f} s, "
        f"sign-off {sum(so['seconds'].values()):.0f} s")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="witrack.synth", description=__doc__.splitlines()[0])
    ap.add_argument("cmd", choices=["run", "signoff", "report"])
    ap.add_argument("--lib", choices=sorted(FLAVOURS))
    a = ap.parse_args(argv)
    if a.cmd == "run":
        if not a.lib:
            ap.error("run needs --lib")
        run_flavour(a.lib)
    elif a.cmd == "signoff":
        r = block.signoff(FLAVOURS["wt333"].run("stated"))
        log(f"sign-off {'PASS' if r['pass'] else 'FAIL'}")
        return 0 if r["pass"] else 1
    else:
        report()
    return 0


if __name__ == "__main__":
    cli.run(main)
