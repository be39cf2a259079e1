"""`make bench`: how long the whole check takes, stage by stage, on a machine of CI's size.

Speed is measured here and nowhere else: no test passes or fails on wall time (a loaded machine
would fail it, a fast one would hide a slowdown), so the figures that timed tests once held are
targets of this report, and a target not met is a row of reports/unmet.md.

The bench clones the committed tree (HEAD: what CI would check) into build/bench/tree and runs
`make -j<jobs> test` there, as .ci/run does, with HOME an empty folder and the run held to
<cpus> CPUs of this machine (so `nproc`, the Liberty's worker pool and every tool see a 2-core
machine). make runs every recipe line through witrack.timed_shell, which logs its target, wall
and CPU seconds; the Liberty logs each (cell, corner) job, pytest each test. From these:
reports/runtime.md (stages, Liberty jobs, test files, targets) and the `bench` section of
reports/unmet.md.

    python -m witrack.runtime [--jobs 2] [--cpus 2]
"""
from __future__ import annotations

import argparse
import json
import os
import platform
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

from witrack import ROOT, WitrackError, cli, unmet
from witrack.signoff.tools import make_env

WORK = ROOT / "build" / "bench"
REPORT = ROOT / "reports" / "runtime.md"
SECTION = "bench"
"""The generated section of reports/unmet.md that this bench writes."""


class BenchError(WitrackError):
    """The bench could not measure (a failed build or test run, too few CPUs)."""


# ---- what a recipe belongs to ------------------------------------------------------------------
STAGES: tuple[tuple[str, str], ...] = (
    (r"^\.venv/", "install (venv)"),
    (r"^build/wt272/gds/", "draw wt272 cells"),
    (r"^build/wt333/gds/|^build/gen/reports/compaction\.md$", "retarget to wt333"),
    (r"^build/gen/lef/", "LEF views"),
    (r"^build/gen/docs/sizing\.md$", "sizing study"),
    (r"^build/wt(272|333)/pex/", "extraction with parasitics"),
    (r"^build/wt(272|333)/signoff/array/", "sign-off: arrays (Magic, KLayout)"),
    (r"^build/wt(272|333)/signoff/[^/]+/(\w+)\.json$", "sign-off: {2}"),
    (r"^build/gen/reports/signoff\.md$", "sign-off report"),
    (r"^verify$", "sign-off verdict (make verify)"),
    (r"^build/gen/reports/dco\.md$", "DCO proof"),
    (r"^build/gen/reports/tdc\.md$", "TDC proof"),
    (r"^build/energy/", "energy benches"),
    (r"^build/gen/reports/energy\.md$", "energy report"),
    (r"^build/gen/lib/", "Liberty (both corners)"),
    (r"^build/gen/verilog/", "Verilog"),
    (r"^build/logic/", "logic check (extracted vs Verilog)"),
    (r"^build/gen/reports/logic\.md$", "logic report"),
    (r"^build/gen/docs/datasheets/", "datasheets"),
    (r"^build/wt333/pin_access/", "router pin access"),
    (r"^build/block/flow\.json$", "demo block: ORFS"),
    (r"^build/block/signoff\.json$", "demo block: sign-off"),
    (r"^build/gen/reports/(block|importance)\.md$", "demo block: reports"),
    (r"^build/synth/wt333/result\.json$", "synthesized block: ORFS with wt333"),
    (r"^build/synth/hs/result\.json$", "synthesized block: ORFS with kit hs"),
    (r"^build/synth/wt333/stated/signoff\.json$", "synthesized block: sign-off"),
    (r"^build/gen/reports/synthesis\.md$", "synthesized block: report"),
    (r"^test$", "pytest"),
)
"""Target (relative to the tree) -> stage, first match; `{n}` is the n-th group of the match."""


def stage_of(target: str) -> str:
    for pat, name in STAGES:
        m = re.search(pat, target)
        if m:
            return re.sub(r"\{(\d)\}", lambda g: m.group(int(g.group(1))) or "", name)
    return f"other: {target}"


@dataclass
class Stage:
    name: str
    jobs: int
    start: float      # s after the run's start
    end: float
    wall: float       # summed over its recipe lines (several run at once under -j)
    cpu: float


def stages(records: list[dict], t0: float) -> list[Stage]:
    """The recipe lines of a run grouped into stages, in the order they started. Lines with no
    target ($(shell ...) calls while make reads the Makefile) are make's own reading time."""
    out: dict[str, Stage] = {}
    for r in records:
        name = stage_of(r["target"]) if r["target"] else "make reading the Makefile"
        s = out.setdefault(name, Stage(name, 0, r["start"] - t0, r["end"] - t0, 0.0, 0.0))
        s.jobs += 1
        s.start, s.end = min(s.start, r["start"] - t0), max(s.end, r["end"] - t0)
        s.wall += r["end"] - r["start"]
        s.cpu += r["cpu"]
    return sorted(out.values(), key=lambda s: (s.start, s.name))


# ---- targets --------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Target:
    """A speed target: the figure, its limit in seconds, where the limit comes from, and how it is
    read off a run (a stage's summed wall, or the whole run's)."""
    figure: str
    limit_s: float
    origin: str
    stage: str | None      # None: the whole run

    def measured(self, run: dict) -> float:
        if self.stage is None:
            return run["wall"]
        hit = [s for s in run["stages"] if s["name"] == self.stage]
        if not hit:
            raise BenchError(f"target {self.figure!r}: the run has no stage {self.stage!r}")
        return hit[0]["wall"]


TARGETS = (
    Target("whole check: `make test` from a clean clone, 2 jobs on 2 cores", 3600,
           "the statement of work: 60 minutes on 2 cores for the whole check", None),
    Target("sizing study (docs/sizing.md)", 60, "tests/test_sizing.py held it under 60 s until issue 18", "sizing study"),
    Target("TDC proof, both corners (reports/tdc.md)", 180, "tests/test_tdc.py's stated target, 3 min on 2 cores",
           "TDC proof"),
    Target("retarget of every cell to wt333 (one run)", 20, "tests/test_retarget.py held it under 20 s until issue 18",
           "retarget to wt333"),
)


def verdicts(run: dict) -> list[tuple[Target, float, bool]]:
    return [(t, m, m <= t.limit_s) for t in TARGETS for m in [t.measured(run)]]


NOT_MEASURED = "not measured: `make bench` has not run on this tree"


def unmet_rows(run: dict | None) -> list[unmet.Row]:
    """The bench section of reports/unmet.md: each target the run missed; with no run yet, every
    target (a figure nobody measured is not met)."""
    if run is None:
        return [unmet.Row("18", t.figure, f"<= {clock(t.limit_s)}", NOT_MEASURED, "`make bench`") for t in TARGETS]
    return [unmet.Row("18", t.figure, f"<= {clock(t.limit_s)}", clock(m), "reports/runtime.md (`make bench`)")
            for t, m, ok in verdicts(run) if not ok]


def rows_of_report(path: Path = REPORT) -> list[unmet.Row]:
    """The unmet rows a committed reports/runtime.md implies (its Targets table, met = no), or
    those of no run if the bench has not written it: what the bench section must hold."""
    if not path.exists():
        return unmet_rows(None)
    text = path.read_text()
    table = text[text.index("## Targets"):text.index("## Stages")]
    rows = []
    for line in table.splitlines()[4:]:
        if line.startswith("|"):
            figure, target, measured, met, _ = [c.strip() for c in line.strip("|").split("|")]
            if met == "no":
                rows.append(unmet.Row("18", figure, target, measured, "reports/runtime.md (`make bench`)"))
    return rows


def section_rows(path: Path = unmet.PATH) -> list[unmet.Row]:
    """The rows of the bench section of an unmet list, as they stand in it."""
    text = path.read_text()
    begin, end = unmet.markers(SECTION)
    section = text[text.index(begin):text.index(end)]
    return [r for r in unmet.parse(path) if r.line() in section]


def clock(s: float) -> str:
    """Seconds as the report shows them: '42.0 s', '3 min 05 s', '1 h 02 min'."""
    if s < 60:
        return f"{s:.1f} s"
    m, sec = divmod(round(s), 60)
    if m < 60:
        return f"{m} min {sec:02d} s"
    return f"{m // 60} h {m % 60:02d} min"


# ---- the run ----------------------------------------------------------------------------------------
def cpus_for(n: int) -> set[int]:
    have = sorted(os.sched_getaffinity(0))
    if len(have) < n:
        raise BenchError(f"the bench runs on {n} CPUs; this process may use {len(have)}")
    return set(have[-n:])


def clone(work: Path) -> Path:
    """A fresh clone of the committed tree (what CI checks): no build/, no .venv."""
    shutil.rmtree(work, ignore_errors=True)
    tree = work / "tree"
    tree.parent.mkdir(parents=True)
    subprocess.run(["git", "clone", "--quiet", "--no-local", str(ROOT), str(tree)], check=True,
                   stdin=subprocess.DEVNULL)
    return tree


PROGRESS = re.compile(r"^\[(retarget|block|synth|pin_access)\] |^\[liberty\] .* done in "
                      r"|^(sizing|dco|tdc|logic): |^\d+ (passed|failed)")
"""Lines of the run worth showing as it goes: which cell and which step (all of it is in the log)."""


def run_make(tree: Path, jobs: int, cpus: set[int], log: Path) -> dict:
    """`make -j<jobs> test` in the clone, every recipe line timed; the whole run's wall and CPU."""
    home = tree.parent / "home"
    home.mkdir()
    env = {**make_env(), "HOME": str(home)}
    timings = tree.parent / "recipes.jsonl"
    flags = f"-I -S {ROOT / 'witrack' / 'timed_shell.py'} {timings} target=$@ -ec"
    cmd = ["make", f"-j{jobs}", "test", f"SHELL={sys.executable}", f".SHELLFLAGS={flags}"]
    print(f"[bench] {' '.join(cmd[:3])} in {tree} on CPUs {sorted(cpus)}; output in {log}", flush=True)
    t0 = time.time()
    with open(log, "w") as out:
        p = subprocess.Popen(cmd, cwd=tree, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True,
                             preexec_fn=lambda: os.sched_setaffinity(0, cpus))
        for line in p.stdout:           # all of it to the log; the tools' progress lines to us
            out.write(line)
            if PROGRESS.match(line):
                print(f"[bench {clock(time.time() - t0)}] {line.rstrip()}", flush=True)
        _, status, use = os.wait4(p.pid, 0)
    t1 = time.time()
    rc = os.waitstatus_to_exitcode(status)
    if rc != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise BenchError(f"make test failed in the clone (exit {rc}); nothing written. Log {log}:\n{tail}")
    records = [json.loads(l) for l in timings.read_text().splitlines()]
    return {"wall": t1 - t0, "cpu": use.ru_utime + use.ru_stime, "jobs": jobs, "cpus": len(cpus),
            "stages": [s.__dict__ for s in stages(records, t0)],
            "liberty": liberty_jobs(tree), "tests": test_files(tree)}


def liberty_jobs(tree: Path) -> list[dict]:
    """The Liberty's (cell, corner) jobs as the characteriser logged them (build/wt333/char/)."""
    out = []
    for f in sorted((tree / "build" / "wt333" / "char").glob("*.json")):
        for r in json.loads(f.read_text()):
            if "seconds" in r:
                out.append({"cell": r["cell"], "corner": f.stem, "wall": r["seconds"], "cpu": r["cpu_seconds"]})
    if not out:
        raise BenchError(f"{tree}/build/wt333/char/ holds no timed Liberty job")
    return sorted(out, key=lambda r: (-r["cpu"], r["cell"], r["corner"]))


def test_files(tree: Path) -> list[dict]:
    """Seconds per test file, from pytest's JUnit XML (the tests run one after another)."""
    xml = tree / "build" / "test" / "junit.xml"
    per: dict[str, list[float]] = {}
    for case in ET.parse(xml).getroot().iter("testcase"):
        module = case.get("classname", "").rpartition(".")[2]      # tests.test_x -> test_x
        per.setdefault(module, []).append(float(case.get("time", 0)))
    return sorted(({"file": f"tests/{k}.py", "tests": len(v), "wall": sum(v)} for k, v in per.items()),
                  key=lambda r: -r["wall"])


# ---- the report -------------------------------------------------------------------------------------
def report(run: dict, head: str) -> str:
    ok = verdicts(run)
    L = ["# Runtime of the whole check", "",
         f"Written by `make bench` (witrack/runtime.py) from a clean clone of {head}: `make -j{run['jobs']} test`, "
         f"the run held to {run['cpus']} CPUs of the machine (processor: {run['machine']}; `nproc` is {run['cpus']}), HOME empty. "
         "Wall and CPU seconds of every recipe line, as make ran it (witrack/timed_shell.py). "
         "Nothing here is asserted by a test; a target not met is a row of reports/unmet.md.", "",
         f"Whole run: **{clock(run['wall'])}** wall, {clock(run['cpu'])} CPU "
         f"({run['cpu'] / run['wall']:.2f} cores busy on average).", "",
         "## Targets", "", "| figure | target | measured | met | origin of the target |", "|---|---|---|---|---|"]
    L += [f"| {t.figure} | <= {clock(t.limit_s)} | {clock(m)} | {'yes' if good else 'no'} | {t.origin} |"
          for t, m, good in ok]
    L += ["", "## Stages", "",
          "In the order they started. A stage's jobs overlap each other and other stages under -j, so "
          "its span (first start to last end) and its summed wall differ.", "",
          "| stage | recipe lines | start | end | summed wall | CPU |", "|---|---|---|---|---|---|"]
    L += [f"| {s['name']} | {s['jobs']} | {clock(s['start'])} | {clock(s['end'])} | {clock(s['wall'])} | "
          f"{clock(s['cpu'])} |" for s in run["stages"]]
    lib_cpu = sum(j["cpu"] for j in run["liberty"])
    L += ["", "## Liberty, per cell and corner", "",
          f"{len(run['liberty'])} jobs, {clock(lib_cpu)} CPU in all; most CPU first. Each job is one "
          "worker of the characteriser's pool (its own ngspice runs, one at a time).", "",
          "| cell | corner | wall | CPU | share of the Liberty's CPU |", "|---|---|---|---|---|"]
    L += [f"| {j['cell']} | {j['corner']} | {clock(j['wall'])} | {clock(j['cpu'])} | {100 * j['cpu'] / lib_cpu:.1f} % |"
          for j in run["liberty"]]
    L += ["", "## Tests, per file", "", "| file | tests | wall |", "|---|---|---|"]
    L += [f"| {t['file']} | {t['tests']} | {clock(t['wall'])} |" for t in run["tests"]]
    return "\n".join(L) + "\n"


def machine() -> str:
    """The processor, as /proc/cpuinfo names it (the figures are this machine's)."""
    try:
        m = re.search(r"^model name\s*:\s*(.+)$", Path("/proc/cpuinfo").read_text(), re.M)
    except OSError:
        m = None
    return m.group(1).strip() if m else platform.processor() or "unknown"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="witrack.runtime", description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2, help="make -j (default 2, as on CI's 2-core machine)")
    ap.add_argument("--cpus", type=int, default=2, help="CPUs the run is held to (default 2)")
    ap.add_argument("--out", type=Path, default=REPORT)
    ap.add_argument("--unmet", type=Path, default=unmet.PATH)
    a = ap.parse_args(argv)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True, stdin=subprocess.DEVNULL).stdout.strip()
    tree = clone(WORK)
    run = run_make(tree, a.jobs, cpus_for(a.cpus), WORK / "make.log")
    run["machine"] = machine()
    (WORK / "runtime.json").write_text(json.dumps(run, indent=1))
    a.out.write_text(report(run, head))
    unmet.write_section(a.unmet, SECTION, unmet_rows(run))
    print(f"[bench] wrote {a.out} and the {SECTION} rows of {a.unmet}: whole run {clock(run['wall'])}", flush=True)
    return 0


if __name__ == "__main__":
    cli.run(main)
