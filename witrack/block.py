"""The demo block (blocks/demo) through Yosys + OpenROAD (ORFS, PLATFORM sky130hs) and its
sign-off with our own harness: ORFS has no DRC/LVS deck on sky130hs, so the merged GDS is
checked by Magic full DRC and the kit KLayout deck, netgen compares the Magic-extracted block
with the powered final Verilog plus our CDLs, and OpenSTA reads our Liberty at both corners.

    python -m witrack.block flow     [--lib LIB]   # ORFS, stage by stage -> build/block/flow.json
    python -m witrack.block signoff                # checks            -> build/block/signoff.json
    python -m witrack.block report                 # reports/block.md

Every step prints what it runs and how long it took; the JSON files keep the figures so the
reports and tests read them without rerunning a tool. The run times stay in the JSON files
("seconds" in flow.json and signoff.json) and out of reports/block.md, which is committed and
must change only when a figure of the block does, not with the machine's speed.
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from witrack.committed import gen_path
from witrack import ROOT, cli, kit
from witrack.characterise.engine.corners import used_for
from witrack.signoff import klayout_drc, lvs as netgen, magic
from witrack.signoff.result import run, write_json
from witrack.signoff.tools import ToolError, make_env, require

LIB = "wt333"
PLATFORM = "sky130hs"


@dataclass(frozen=True)
class Run:
    """One ORFS run of a design config: the design's top module (also its ORFS nickname), the
    config, and our output folder, under which ORFS works in orfs/. The demo block is one run;
    the synthesized block (witrack.synth) makes several with the same machinery."""
    design: str
    config: Path
    out: Path

    @property
    def work(self) -> Path:
        return self.out / "orfs"

    def _orfs(self, kind: str) -> Path:
        return self.work / kind / PLATFORM / self.design / "base"

    @property
    def results(self) -> Path:
        return self._orfs("results")

    @property
    def reports(self) -> Path:
        return self._orfs("reports")

    @property
    def logs(self) -> Path:
        return self._orfs("logs")


DESIGN = "demo"
SRC = ROOT / "blocks" / DESIGN
OUT = ROOT / "build" / "block"
DEMO = Run(DESIGN, SRC / "config.mk", OUT)
CORNERS = {k: gen_path(f"lib/{LIB}__{k}.lib") for k in used_for("liberty")}
"""Our Liberty at each of its corners (the corner table's use `liberty`): OpenSTA signs the block
off at every one."""
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
ROUTE_LAYERS = {(66, 20): "poly", (67, 20): "li1", (68, 20): "met1", (69, 20): "met2",
                (70, 20): "met3", (71, 20): "met4", (72, 20): "met5"}
"""GDS layers a correctly merged block must carry its routing on (drawing datatype 20)."""


def log(msg: str) -> None:
    print(f"[block] {msg}", flush=True)


def site_lef(out_dir: Path = OUT) -> Path:
    """SC_LEF with our SITE first: ORFS reads one SC_LEF, and its MACROs name SITE wt333_site,
    which the sky130hs tech LEF does not define."""
    site = gen_path(f"lef/{LIB}_site.lef").read_text()
    lib = gen_path(f"lef/{LIB}.lef").read_text()
    site_body = site[site.index("SITE "):site.index("END LIBRARY")]
    head_end = lib.index("MACRO ")
    out = out_dir / f"{LIB}_with_site.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lib[:head_end] + site_body + "\n" + lib[head_end:])
    return out


def orfs_env(lib: Path, out_dir: Path = OUT) -> list[str]:
    """make variables for a design config bound to wt333 (blocks/wt333.mk reads them); the
    LEF with our SITE is written under the run's own folder (runs may go in parallel)."""
    return [f"WITRACK_ROOT={ROOT}", f"WITRACK_LEF={site_lef(out_dir)}", f"WITRACK_LIB={lib.resolve()}"]


def flow(lib: Path, run_: Run = DEMO, make_vars: list[str] | None = None) -> dict:
    """Run ORFS stage by stage from scratch (a stale run dir could mask a changed input).
    `make_vars` are the make variables the config reads (default: the wt333 binding of `lib`).

    The seed, the thread count and the router's iteration limit come from the design config
    (blocks/flow.mk, which every config includes; witrack.repeatable checks it), never from this
    machine: a run repeats on any machine, and a stage that does not converge ends at its
    iteration count rather than at a time limit."""
    if not lib.exists():
        raise FileNotFoundError(f"Liberty {lib} missing: the flow maps to this Liberty only")
    require("yosys", "openroad", "klayout")
    flow_home = kit.flow_home()
    shutil.rmtree(run_.work, ignore_errors=True)
    run_.work.mkdir(parents=True)
    base = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={run_.config}",
            f"WORK_HOME={run_.work}",
            *(orfs_env(lib, run_.out) if make_vars is None else make_vars)]
    env = make_env()
    times: dict[str, float] = {}
    for stage in STAGES:
        log(f"ORFS {stage} ...")
        t0 = time.monotonic()
        p = subprocess.run(base + [stage], cwd=flow_home, stdin=subprocess.DEVNULL, env=env,
                           capture_output=True, text=True)
        times[stage] = round(time.monotonic() - t0, 1)
        stage_log = run_.out / f"orfs_{stage}.log"
        stage_log.write_text(p.stdout + p.stderr)
        if p.returncode != 0:
            tail = "\n".join((p.stdout + p.stderr).splitlines()[-40:])
            raise ToolError(f"ORFS {stage} failed after {times[stage]} s (log {stage_log}):\n{tail}")
        log(f"ORFS {stage} done in {times[stage]} s")
    return write_json(run_.out / "flow.json", {"lib": str(lib), "seconds": times})


# ---- sign-off -------------------------------------------------------------------------------
def route_drc(run_: Run = DEMO) -> int:
    """Violations left by the detailed router: the last "Number of violations" of the route log
    and the items of 5_route_drc.rpt (empty when none remain) must agree; the larger is kept."""
    rpt, logf = run_.reports / "5_route_drc.rpt", run_.logs / "5_2_route.log"
    if not (run_.results / "5_route.odb").exists() or not logf.exists():
        raise ToolError("no 5_route.odb / 5_2_route.log: run the flow first")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", logf.read_text())
    if not counts:
        raise ToolError(f"{logf} reports no violation count (DRT-0199)")
    items = len(re.findall(r"^\s*violation type:", rpt.read_text(), re.M)) if rpt.exists() else 0
    return max(int(counts[-1]), items)


def openroad_dump(run_: Run = DEMO) -> dict:
    """From the final odb: the powered netlist (for LVS), the instance count per master and
    each used master's area and LEF class (so a report can tell logic from tap and filler)."""
    out = run_.out
    counts, masters = out / "instances.json", out / "masters.json"
    script = f"""
read_db {run_.results / '6_final.odb'}
write_verilog -include_pwr_gnd {out / f'{run_.design}_pwr.v'}
set f [open {counts} w]
puts $f "\\{{"
set first 1
set n [dict create]
foreach inst [[ord::get_db_block] getInsts] {{ dict incr n [[$inst getMaster] getName] }}
dict for {{k v}} $n {{ if {{!$first}} {{ puts $f "," }}; set first 0; puts -nonewline $f "\\"$k\\": $v" }}
puts $f "\\}}"
close $f
set m [open {masters} w]
puts $m "\\{{"
set first 1
foreach k [dict keys $n] {{
  set master [[ord::get_db] findMaster $k]
  if {{!$first}} {{ puts $m "," }}; set first 0
  puts -nonewline $m "\\"$k\\": \\{{\\"area_um2\\": [expr {{[$master getWidth] * [$master getHeight] / 1.0e6}}], \\"type\\": \\"[$master getType]\\"\\}}"
}}
puts $m "\\}}"
close $m
set core [ord::get_db_core]
set die [[ord::get_db_block] getDieArea]
set g [open {out / 'die.json'} w]
puts $g "{{\\"die_um\\": \\[[expr {{[$die dx] / 1000.0}}], [expr {{[$die dy] / 1000.0}}]\\], \\"core_um\\": \\[[expr {{[$core dx] / 1000.0}}], [expr {{[$core dy] / 1000.0}}]\\]}}"
close $g
"""
    with tempfile.TemporaryDirectory(prefix="witrack-or-") as d:
        Path(d, "dump.tcl").write_text(script)
        run(["openroad", "-no_init", "-exit", "dump.tcl"], "openroad", "final odb dump", Path(d))
    return {"instances": json.loads(counts.read_text()), "masters": json.loads(masters.read_text()),
            **json.loads((out / "die.json").read_text())}


def gds_layers(gds: Path, design: str = DESIGN) -> dict:
    """Routing layers present in the merged GDS: met1..met5 must be on their sky130 numbers,
    and no shapes on 1/0..12/0 (what sky130hs.lyt's empty DEF map produces)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(design)
    present = {(i.layer, i.datatype) for i in (ly.get_info(li) for li in ly.layer_indexes())
               if not top.begin_shapes_rec(ly.layer(i)).at_end()}
    bad = sorted(f"{l}/{d}" for l, d in present if d == 0 and 1 <= l <= 12)
    have = {name for key, name in ROUTE_LAYERS.items() if key in present}
    need = {"li1", "met1", "met2", "met3"}
    return {"routing_layers": sorted(have), "bad_layers": bad,
            "pass": need <= have and not bad}


def schematic(out: Path = OUT / f"{LIB}_cells.spice") -> Path:
    """One SPICE file of every cell CDL with subckts renamed to the library's cell names, the
    cells the powered Verilog instantiates (also the release bundle's CDL)."""
    parts = []
    for cdl in sorted((ROOT / "cells").glob("*.cdl")):
        text = cdl.read_text()
        parts.append(re.sub(rf"^\.subckt\s+{re.escape(cdl.stem)}\b", f".subckt {LIB}__{cdl.stem}",
                            text, flags=re.M | re.I))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts))
    return out


def extract(gds: Path, out: Path, design: str = DESIGN) -> Path:
    """LVS netlist of the routed block, parasitics off (the same result, ~100x faster)."""
    spice = magic._magic(f"""
gds read {{{gds.resolve()}}}
load {design}
select top cell
extract path .
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
extract all
ext2spice lvs
ext2spice -o answer
""", f"extraction of {design}", "answer")
    out.write_text(magic.diode_units(spice))
    return out


def block_lvs(layout: Path, verilog: Path, cells: Path, design: str = DESIGN,
              keep_report: Path = OUT / "lvs_report.txt") -> dict:
    """netgen: extracted block vs powered Verilog + cell CDLs, through the cell LVS's own
    invocation and verdict (witrack.signoff.lvs.compare), so both read netgen the same way."""
    c = netgen.compare(layout, design, [cells], design, verilog=verilog, keep_report=keep_report)
    return {"pass": c.passed, "match_uniquely": c.match_uniquely, "devices": c.devices,
            "nets": c.nets, "badnets": c.badnets, "badelements": c.badelements}


def antenna(run_: Run = DEMO) -> dict:
    """OpenROAD's antenna check (the sky130hs tech LEF's ratios against our LEF's gate and
    diffusion areas) of the final odb, verbose: violations, and the worst ratio against its
    limit per layer (li1 counts where the router drew li1). Also what the flow's repair did:
    the diode cell its repair_antennas calls named (blocks/antenna.tcl) in global and
    detailed routing, and the violations each found."""
    rpt = run_.out / "antenna.rpt"
    with tempfile.TemporaryDirectory(prefix="witrack-ant-") as d:
        Path(d, "ant.tcl").write_text(f"read_db {run_.results / '6_final.odb'}\n"
                                      f"puts \"WITRACK violations [check_antennas -verbose -report_file {rpt}]\"\n")
        log_text = run(["openroad", "-no_init", "-exit", "ant.tcl"], "openroad", "antenna check", Path(d))
    m = re.search(r"WITRACK violations (\d+)", log_text)
    nets = re.search(r"ANT-0002\] Found (\d+) net violations", log_text)
    if not m or not nets:
        raise ToolError(f"check_antennas gave no count:\n{log_text[-2000:]}")
    worst: dict[str, dict] = {}
    layer, pin, checked = None, None, 0
    lines = rpt.read_text().splitlines()
    for line, nxt in zip(lines, lines[1:] + [""]):
        if (p := re.match(r"\s+Pin:\s+(\S+)", line)):
            pin = p.group(1).replace("\\", "")
        elif (l := re.match(r"\s+Layer:\s+(\S+)", line)):
            layer = l.group(1)
        elif (r := re.match(r"\s+Partial area ratio:\s+([0-9.]+)", line)) and \
                (q := re.match(r"\s+Required ratio:\s+([0-9.]+) \((.*?)\)", nxt)) and float(q.group(1)) > 0:
            checked += 1
            ratio, limit = float(r.group(1)), float(q.group(1))
            if layer not in worst or ratio / limit > worst[layer]["ratio"] / worst[layer]["limit"]:
                worst[layer] = {"ratio": ratio, "limit": limit, "kind": q.group(2).strip(), "pin": pin}
    flow = {}
    for stage, f in (("global route", run_.logs / "5_1_grt.log"), ("detailed route", run_.logs / "5_2_route.log")):
        text = f.read_text()
        flow[stage] = {"named": re.findall(r"^witrack: repair_antennas (\S+)", text, re.M),
                       "found": [int(x) for x in re.findall(r"GRT-0012\] Found (\d+) antenna violations", text)],
                       "inserted": sum(int(x) for x in re.findall(r"Inserted (\d+) diodes", text))}
    return {"violations": int(m.group(1)), "net_violations": int(nets.group(1)), "checked": checked,
            "worst": worst, "flow": flow,
            "pass": int(m.group(1)) == 0 and int(nets.group(1)) == 0 and checked > 0
                    and all(f["named"] and set(f["named"]) == {f"{LIB}__diode"} for f in flow.values())}


SIGNOFF_CORNER = "tt_025C_1v80"
"""The corner whose STA must be complete (no warning, no black box) for the block to pass; the
others are run and reported, and a cell missing from their Liberty shows as a black box there."""


def sta(corner: str, lib: Path, run_: Run = DEMO) -> dict:
    """OpenSTA on the final netlist with a Liberty of one corner: worst setup/hold slack,
    TNS, and whether reading and linking raised any error."""
    if not lib.exists():
        return {"read": False, "error": f"{lib} missing"}
    res = run_.results
    spef = res / "6_final.spef"
    script = f"""
read_liberty {lib}
read_verilog {res / '6_final.v'}
link_design {run_.design}
read_sdc {res / '6_final.sdc'}
{f'read_spef {spef}' if spef.exists() else ''}
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min
puts "WITRACK wns [sta::worst_slack_cmd max] whs [sta::worst_slack_cmd min] tns [sta::total_negative_slack_cmd max]"
"""
    with tempfile.TemporaryDirectory(prefix="witrack-sta-") as d:
        Path(d, "sta.tcl").write_text(script)
        p = subprocess.run(["sta", "-no_init", "-exit", "sta.tcl"], cwd=d, stdin=subprocess.DEVNULL,
                           capture_output=True, text=True)
    text = p.stdout + p.stderr
    (run_.out / f"sta_{corner}.log").write_text(text)
    m = re.search(r"WITRACK wns (\S+) whs (\S+) tns (\S+)", text)
    errors = [l for l in text.splitlines() if l.startswith("Error")]
    if p.returncode != 0 or not m:
        return {"read": False, "error": "\n".join(errors or text.splitlines()[-10:])}
    ns = [float(m.group(k)) * 1e9 for k in (1, 2, 3)]  # the sta:: commands answer in seconds
    warnings = [l for l in text.splitlines() if l.startswith("Warning")]
    # a cell the Liberty lacks becomes a black box: read, but its paths are not timed
    black = sorted({b for l in warnings for b in re.findall(r"module (\S+) not found", l)})
    return {"read": not errors, "errors": errors, "wns_ns": ns[0], "whs_ns": ns[1], "tns_ns": ns[2],
            "warnings": warnings, "black_boxes": black}


def timed(name: str, fn, *args):
    log(f"{name} ...")
    t0 = time.monotonic()
    r = fn(*args)
    dt = round(time.monotonic() - t0, 1)
    log(f"{name} done in {dt} s")
    return r, dt


def signoff(run_: Run = DEMO) -> dict:
    """Every check of a routed wt333 block (route DRC, layers, Magic, KLayout, LVS, STA at both
    corners) into <out>/signoff.json, with a verdict."""
    require("magic", "netgen", "klayout", "openroad", "sta")
    d, out = run_.design, run_.out
    gds = run_.results / "6_final.gds"
    if not gds.exists():
        raise ToolError(f"{gds} missing: run the flow first")
    (out / "signoff.json").unlink(missing_ok=True)  # a crash must not leave an old verdict
    secs: dict[str, float] = {}
    res: dict = {"gds": str(gds)}
    res["route_drc"], secs["route_drc"] = timed("route DRC count", route_drc, run_)
    res["odb"], secs["odb_dump"] = timed("netlist + instance counts", openroad_dump, run_)
    res["layers"], secs["layers"] = timed("GDS layer check", gds_layers, gds, d)
    res["magic_drc"], secs["magic_drc"] = timed("Magic DRC", magic.drc, gds, d)
    res["magic_drc"].pop("boxes")
    res["klayout_drc"], secs["klayout_drc"] = timed("KLayout DRC", klayout_drc.drc, gds, d)
    ext, secs["extract"] = timed("Magic extraction", extract, gds, out / f"{d}_extracted.spice", d)
    res["lvs"], secs["lvs"] = timed("netgen LVS", block_lvs, ext, out / f"{d}_pwr.v",
                                    schematic(out / f"{LIB}_cells.spice"), d, out / "lvs_report.txt")
    res["antenna"], secs["antenna"] = timed("OpenROAD antenna check", antenna, run_)
    res["sta"] = {}
    for corner, lib in CORNERS.items():
        res["sta"][corner], secs[f"sta_{corner}"] = timed(f"OpenSTA {corner}", sta, corner, lib, run_)
    res["seconds"] = secs
    res["pass"] = (res["route_drc"] == 0 and res["layers"]["pass"] and res["magic_drc"]["pass"]
                   and res["klayout_drc"]["pass"] and res["lvs"]["pass"]
                   and res["antenna"]["pass"] and all(s.get("read") for s in res["sta"].values())
                   and not res["sta"][SIGNOFF_CORNER]["warnings"])
    return write_json(out / "signoff.json", res)


# ---- report ---------------------------------------------------------------------------------
def antenna_cells() -> list[str]:
    """Cells the library LEF calls CORE ANTENNACELL (DIODE): placed by the flow's antenna repair."""
    text = gen_path(f"lef/{LIB}.lef").read_text()
    return sorted(re.findall(rf"^MACRO {LIB}__(\S+)\n  CLASS CORE ANTENNACELL ;", text, re.M))


def row_cells() -> list[str]:
    """Cells a design instantiates for logic: everything but tap, fillers and antenna diodes
    (placed by the flow)."""
    return sorted(p.stem for p in (ROOT / "cells").glob("*.cdl")
                  if p.stem != "tap" and not p.stem.startswith("fill_") and p.stem not in antenna_cells())


def cell_areas() -> dict[str, float]:
    """Cell area (um^2) from the library LEF's SIZE (width x height)."""
    text = gen_path(f"lef/{LIB}.lef").read_text()
    return {m.group(1): float(m.group(2)) * float(m.group(3)) for m in
            re.finditer(rf"MACRO {LIB}__(\S+).*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.S)}


def report(out: Path) -> None:
    fl = json.loads((OUT / "flow.json").read_text())
    so = json.loads((OUT / "signoff.json").read_text())
    counts = {k.removeprefix(f"{LIB}__"): v for k, v in so["odb"]["instances"].items()}
    area = cell_areas()
    cell_area = sum(area[c] * n for c, n in counts.items())
    logic_area = sum(area[c] * n for c, n in counts.items() if c in row_cells())
    die, core = so["odb"]["die_um"], so["odb"]["core_um"]
    unused = [c for c in row_cells() if not counts.get(c)]
    ok = lambda b: "pass" if b else "FAIL"  # noqa: E731
    L = ["# Demo block (generated by `python -m witrack.block report`; do not edit)", "",
         f"blocks/demo through Yosys + OpenROAD (ORFS, PLATFORM sky130hs layers/tracks/pdn/RC) with "
         f"the wt333 LEF/GDS/SITE/TAP/FILL/TIE and Liberty `{Path(fl['lib']).name}` (the flow's "
         f"thread count is in build/block/flow.json: a committed report holds no machine figure).", "",
         "## Size", "",
         f"- die {die[0]:.2f} x {die[1]:.2f} um, core {core[0]:.2f} x {core[1]:.2f} um "
         f"({core[0] * core[1]:.1f} um^2)",
         f"- instances: {sum(counts.values())} in total, {sum(counts.get(c, 0) for c in row_cells())} "
         f"logic (row cells), {counts.get('tap', 0)} tap, "
         f"{sum(v for c, v in counts.items() if c.startswith('fill_'))} fill, "
         f"{sum(counts.get(c, 0) for c in antenna_cells())} antenna diode",
         f"- logic cell area {logic_area:.1f} um^2; utilisation (logic / core) "
         f"{100 * logic_area / (core[0] * core[1]):.1f} %; with tap and fill {cell_area:.1f} um^2",
         f"- row cells used: {len(row_cells()) - len(unused)} of {len(row_cells())}"
         + (f" (unused: {', '.join(unused)})" if unused else " (all)"), "",
         "| cell | instances |", "|---|---|"]
    L += [f"| {c} | {n} |" for c, n in sorted(counts.items())]
    m, k, v = so["magic_drc"], so["klayout_drc"], so["lvs"]
    L += ["", "## Sign-off", "", "| check | result | figure |", "|---|---|---|",
          f"| OpenROAD detailed-route DRC | {ok(so['route_drc'] == 0)} | {so['route_drc']} violations |",
          f"| merged GDS layers | {ok(so['layers']['pass'])} | {', '.join(so['layers']['routing_layers'])}"
          f"{'; bad ' + ', '.join(so['layers']['bad_layers']) if so['layers']['bad_layers'] else ''} |",
          f"| Magic DRC, drc(full) | {ok(m['pass'])} | {m['count']} errors {m['rules'] or ''} |",
          f"| KLayout kit deck (feol, beol, offgrid) | {ok(k['pass'])} | {k['count']} errors {k['rules'] or ''} |",
          f"| netgen LVS, extracted vs powered Verilog + CDLs | {ok(v['pass'])} | "
          f"{'match uniquely' if v['match_uniquely'] else 'no unique match'}; devices {v['devices']}, nets {v['nets']} |"]
    for corner, s in so["sta"].items():
        fig = (f"WNS {s['wns_ns']:.3f} ns, worst hold {s['whs_ns']:.3f} ns, TNS {s['tns_ns']:.3f} ns"
               if s.get("read") else s.get("error", ""))
        verdict = ok(s.get("read") and not s.get("warnings"))
        if s.get("black_boxes"):
            verdict = "incomplete"
            fig += f"; not timed (cells missing from this Liberty): {', '.join(s['black_boxes'])}"
        L.append(f"| OpenSTA, Liberty {corner} | {verdict} | {fig} |")
    a = so["antenna"]
    L += [f"| OpenROAD antenna check (check_antennas, final odb) | {ok(a['pass'])} | {a['violations']} "
          f"pin and {a['net_violations']} net violations over {a['checked']} checked ratios |"]
    L += ["", "## Antenna", "",
          f"Antenna repair after global and detailed routing with our diode, named by "
          f"blocks/antenna.tcl (ORFS passes none); the ratios are the sky130hs tech LEF's "
          f"(li1, met1..met5 side area, cuts area; allowed ratio from the PWL of the net's "
          f"diffusion area) against the gate and diffusion areas of lef/{LIB}.lef.", "",
          "| step | repair_antennas named | violations found | diodes inserted |", "|---|---|---|---|"]
    for stage, f in a["flow"].items():
        L.append(f"| {stage} | {', '.join(sorted(set(f['named']))) or 'none'} | "
                 f"{', '.join(map(str, f['found'])) or '-'} | {f['inserted']} |")
    L += ["", f"Final check: {a['violations']} pin / {a['net_violations']} net violations. "
          "Worst ratio per layer (ratio / limit, the pin):", "",
          "| layer | ratio | limit | of | ratio / limit | pin |", "|---|---|---|---|---|---|"]
    for layer, w in a["worst"].items():
        L.append(f"| {layer} | {w['ratio']:.2f} | {w['limit']:.2f} | {w['kind']} | "
                 f"{w['ratio'] / w['limit']:.3f} | {w['pin']} |")
    L += ["", "Timing: clocks `sclk` 5.0 ns (TDC sampling, I/O) and `dco` 2.5 ns (at the DCO clock "
          "buffer's output, counter); the DCO ring is a combinational loop and is broken by STA, "
          "not timed (its frequency is in reports/dco.md).", ""]
    out.write_text("\n".join(L))
    log(f"wrote {out}; run time ORFS {sum(fl['seconds'].values()):.1f} s, sign-off "
        f"{sum(so['seconds'].values()):.1f} s (per stage in build/block/flow.json, signoff.json)")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="witrack.block", description=__doc__.splitlines()[0])
    ap.add_argument("cmd", choices=["flow", "signoff", "report"])
    ap.add_argument("--lib", type=Path, default=CORNERS[SIGNOFF_CORNER], help="Liberty for synthesis/P&R")
    ap.add_argument("--out", type=Path, default=gen_path("reports/block.md"))
    a = ap.parse_args(argv)
    if a.cmd == "flow":
        flow(a.lib)
    elif a.cmd == "signoff":
        r = signoff()
        log(f"sign-off {'PASS' if r['pass'] else 'FAIL'}")
        return 0 if r["pass"] else 1
    else:
        report(a.out)
    return 0


if __name__ == "__main__":
    cli.run(main)
