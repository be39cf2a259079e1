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

Before that, in the same run, today's Liberty engine (witrack.engines.BASELINE, the commit
before issue 19) runs the same way in a clone of its own (build/bench/baseline): `make -j<jobs>
liberty`, on the same CPUs, HOME empty, every recipe line timed by the same wrapper. Its stages,
its jobs against the new tree's, and the Liberty's CPU against today's (issue 19's target) are a
section of the report.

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
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from witrack import ROOT, WitrackError, cli, engines, unmet
from witrack.signoff.tools import make_env

WORK = ROOT / "build" / "bench"
REPORT = ROOT / "reports" / "runtime.md"
SECTION = "bench"
"""The generated section of reports/unmet.md that this bench writes."""


class BenchError(WitrackError):
    """The bench could not measure (a failed build or test run, too few CPUs)."""


# ---- what a recipe belongs to ------------------------------------------------------------------
LIBERTY = "Liberty (both corners)"
"""The stage of the recipe that writes the shipped corners' Liberty files (one run for both)."""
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
    (r"^build/gen/lib/", LIBERTY),
    (r"^build/reference/", "Liberty reference (converged step)"),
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
    """A speed target: the figure, its limit, the issue and the text its limit comes from, and how
    it is read off a run: a stage's summed wall (`stage`), the whole run's wall (no stage), or,
    with `ratio`, the Liberty's CPU against today's engine (no unit)."""
    figure: str
    limit: float
    issue: str
    origin: str
    stage: str | None = None
    ratio: bool = False

    def measured(self, run: dict) -> float:
        if self.ratio:
            return liberty_ratio(run)
        if self.stage is None:
            return run["wall"]
        return run_stage(run, self.stage, self.figure)["wall"]

    def show(self, v: float) -> str:
        return f"{v:.4f}" if self.ratio else clock(v)


def run_stage(run: dict, name: str, why: str) -> dict:
    """A run's stage by name; one the run lacks is an error naming `why` it was read, not a zero."""
    hit = [s for s in run["stages"] if s["name"] == name]
    if not hit:
        raise BenchError(f"{why}: the run has no stage {name!r}")
    return hit[0]


def liberty_ratio(run: dict) -> float:
    """The Liberty's CPU seconds (its recipe, both shipped corners, from the timing logs) in the
    new tree's run over today's engine's (run["baseline"])."""
    why = "the Liberty's CPU against today's"
    return run_stage(run, LIBERTY, why)["cpu"] / run_stage(run["baseline"], LIBERTY, why)["cpu"]


TARGETS = (
    Target("whole check: `make test` from a clean clone, 2 jobs on 2 cores", 3600, "18",
           "the whole check's budget: 60 minutes on 2 cores"),
    Target("`bash .ci/run` on a clean clone on 2 cores (measured: its `make -j2 test`)", 45 * 60, "19",
           "the CI run's budget: 45 minutes on 2 cores"),
    Target("Liberty CPU, new engine over today's (both shipped corners)", 1 / 4, "35",
           "the characterisation's budget: a quarter of ee1d42a's CPU", ratio=True),
    Target("sizing study (docs/sizing.md)", 60, "18", "tests/test_sizing.py held it under 60 s until issue 18",
           "sizing study"),
    Target("TDC proof, both corners (reports/tdc.md)", 180, "18", "tests/test_tdc.py's stated target, 3 min on 2 cores",
           "TDC proof"),
    Target("retarget of every cell to wt333 (one run)", 20, "18",
           "tests/test_retarget.py held it under 20 s until issue 18", "retarget to wt333"),
)


def verdicts(run: dict) -> list[tuple[Target, float, bool]]:
    return [(t, m, m <= t.limit) for t in TARGETS for m in [t.measured(run)]]


NOT_MEASURED = "not measured: no `make bench` report of this tree holds it"
SOURCE = "reports/runtime.md (`make bench`)"


def not_measured(t: Target) -> unmet.Row:
    return unmet.Row(t.issue, t.figure, f"<= {t.show(t.limit)}", NOT_MEASURED, "`make bench`")


def unmet_rows(run: dict | None) -> list[unmet.Row]:
    """The bench section of reports/unmet.md: each target the run missed; with no run yet, every
    target (a figure nobody measured is not met)."""
    if run is None:
        return [not_measured(t) for t in TARGETS]
    return [unmet.Row(t.issue, t.figure, f"<= {t.show(t.limit)}", t.show(m), SOURCE)
            for t, m, ok in verdicts(run) if not ok]


def rows_of_report(path: Path = REPORT) -> list[unmet.Row]:
    """The unmet rows a committed reports/runtime.md implies (its Targets table, met = no), and a
    not-measured row for each target it does not show (all of them if the bench has not written
    it): what the bench section must hold."""
    if not path.exists():
        return unmet_rows(None)
    text = path.read_text()
    shown = {}
    for line in text[text.index("## Targets"):text.index("## Stages")].splitlines()[4:]:
        if line.startswith("|"):
            figure, target, measured, met, _ = [c.strip() for c in line.strip("|").split("|")]
            shown[figure] = (target, measured, met)
    rows = []
    for t in TARGETS:
        if t.figure not in shown:
            rows.append(not_measured(t))
        elif shown[t.figure][2] == "no":
            rows.append(unmet.Row(t.issue, t.figure, *shown[t.figure][:2], SOURCE))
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


def clone(work: Path, name: str, commit: str = "HEAD") -> Path:
    """A fresh clone of the committed tree at `commit` (HEAD: what CI checks) in work/<name>: no
    build/, no .venv."""
    tree = work / name
    tree.parent.mkdir(parents=True, exist_ok=True)
    git = dict(check=True, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    try:
        subprocess.run(["git", "clone", "--quiet", "--no-local", str(ROOT), str(tree)], **git)
        subprocess.run(["git", "checkout", "--quiet", "--detach", commit], cwd=tree, **git)
    except subprocess.CalledProcessError as e:
        raise BenchError(f"no clone of {commit} in {tree}: {' '.join(e.cmd)}: {e.stderr.strip()}") from e
    return tree


PROGRESS = re.compile(r"^\[(retarget|block|synth|pin_access)\] |^\[liberty\] .* done in "
                      r"|^(sizing|dco|tdc|logic): |^\d+ (passed|failed)")
"""Lines of the run worth showing as it goes: which cell and which step (all of it is in the log)."""


def run_make(tree: Path, goal: str, jobs: int, cpus: set[int]) -> dict:
    """`make -j<jobs> <goal>` in a clone, every recipe line timed; the whole run's wall and CPU and
    its stages. The wrapper is this tree's witrack/timed_shell.py, by absolute path: the same for
    every clone, whether or not the clone holds one (make runs SHELL as given, from anywhere).
    HOME, the timing log and make's output are <tree>.home, <tree>.recipes.jsonl and <tree>.log
    beside the clone."""
    home, timings, log = (tree.parent / f"{tree.name}.{x}" for x in ("home", "recipes.jsonl", "log"))
    home.mkdir()
    env = {**make_env(), "HOME": str(home)}
    flags = f"-I -S {ROOT / 'witrack' / 'timed_shell.py'} {timings} target=$@ -ec"
    cmd = ["make", f"-j{jobs}", goal, f"SHELL={sys.executable}", f".SHELLFLAGS={flags}"]
    print(f"[bench] {' '.join(cmd[:3])} in {tree} on CPUs {sorted(cpus)}; output in {log}", flush=True)
    t0 = time.time()
    with open(log, "w") as out:
        p = subprocess.Popen(cmd, cwd=tree, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True,
                             preexec_fn=lambda: os.sched_setaffinity(0, cpus))
        for line in p.stdout:           # all of it to the log; the tools' progress lines to us
            out.write(line)
            if PROGRESS.match(line):
                print(f"[bench {tree.name} {clock(time.time() - t0)}] {line.rstrip()}", flush=True)
        _, status, use = os.wait4(p.pid, 0)
    t1 = time.time()
    rc = os.waitstatus_to_exitcode(status)
    if rc != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise BenchError(f"make {goal} failed in {tree} (exit {rc}); nothing written. Log {log}:\n{tail}")
    records = [json.loads(l) for l in timings.read_text().splitlines()]
    return {"wall": t1 - t0, "cpu": use.ru_utime + use.ru_stime, "jobs": jobs, "cpus": len(cpus),
            "stages": [s.__dict__ for s in stages(records, t0)]}


def liberty_jobs(tree: Path) -> list[dict]:
    """The Liberty's (cell, corner) jobs in a clone, as its engine logged them (build/wt333/char/);
    refused if none was timed (the Liberty did not run there)."""
    char = tree / "build" / "wt333" / "char"
    jobs = engines.liberty_jobs(char)
    if not [j for j in jobs if j["cpu"] is not None]:
        raise BenchError(f"{char} holds no timed Liberty job")
    return jobs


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
    L += [f"| {t.figure} | <= {t.show(t.limit)} | {t.show(m)} | {'yes' if good else 'no'} | {t.origin} |"
          for t, m, good in ok]
    L += ["", "## Stages", "",
          "In the order they started. A stage's jobs overlap each other and other stages under -j, so "
          "its span (first start to last end) and its summed wall differ.", "",
          "| stage | recipe lines | start | end | summed wall | CPU |", "|---|---|---|---|---|---|"]
    L += [f"| {s['name']} | {s['jobs']} | {clock(s['start'])} | {clock(s['end'])} | {clock(s['wall'])} | "
          f"{clock(s['cpu'])} |" for s in run["stages"]]
    timed = sorted((j for j in run["liberty"] if j["cpu"] is not None),
                   key=lambda j: (-j["cpu"], j["cell"], j["corner"]))
    lib_cpu = sum(j["cpu"] for j in timed)
    L += ["", "## Liberty, per cell and corner", "",
          f"{len(timed)} timed jobs, {clock(lib_cpu)} CPU in all; most CPU first. Each job is one "
          "worker of the characteriser's pool (its own ngspice runs, one at a time).", "",
          "| cell | corner | wall | CPU | share of the Liberty's CPU |", "|---|---|---|---|---|"]
    L += [f"| {j['cell']} | {j['corner']} | {clock(j['wall'])} | {clock(j['cpu'])} | {100 * j['cpu'] / lib_cpu:.1f} % |"
          for j in timed]
    L += engines_section(run)
    L += ["", "## Tests, per file", "", "| file | tests | wall |", "|---|---|---|"]
    L += [f"| {t['file']} | {t['tests']} | {clock(t['wall'])} |" for t in run["tests"]]
    return "\n".join(L) + "\n"


def engines_section(run: dict) -> list[str]:
    """Today's engine (run["baseline"]) against the new: the baseline run's stages, the Liberty's
    CPU of each from the timing logs (the target's figure), and each job's CPU from its result."""
    base = run["baseline"]
    rows = engines.compare(base["liberty"], run["liberty"])
    today, new = engines.totals(rows)
    lib = [run_stage(r, LIBERTY, "the Liberty's CPU against today's")["cpu"] for r in (base, run)]
    L = ["", "## Liberty: today's engine against the new", "",
         f"Today's engine is {engines.BASELINE} (the commit before issue 19), run first in a clean clone of it "
         f"(build/bench/baseline): `make -j{base['jobs']} liberty` on the same {base['cpus']} CPUs, HOME empty, "
         f"every recipe line timed by the same wrapper. Its whole run: {clock(base['wall'])} wall, "
         f"{clock(base['cpu'])} CPU.", "",
         "| stage of today's run | recipe lines | summed wall | CPU |", "|---|---|---|---|"]
    L += [f"| {s['name']} | {s['jobs']} | {clock(s['wall'])} | {clock(s['cpu'])} |" for s in base["stages"]]
    L += ["", f"The Liberty's CPU (its recipe, both shipped corners, from the timing logs): today's {clock(lib[0])}, "
          f"the new {clock(lib[1])}: **{lib[1] / lib[0]:.4f}** of today's (the target above). "
          f"Summed over its jobs (each job's result.json): today's {clock(today)}, the new {clock(new)}: "
          f"{new / today:.4f} of today's.", "",
          f"Per job, {len(rows)} jobs of both shipped corners ({', '.join(engines.SHIPPED)}), most of today's CPU "
          "first; a cell with nothing to simulate has no time.", "",
          "| cell | corner | today's CPU | new CPU | new / today's |", "|---|---|---|---|---|"]
    L += [f"| {r['cell']} | {r['corner']} | {maybe(clock, r['today'])} | {maybe(clock, r['new'])} | "
          f"{maybe('{:.4f}'.format, r['ratio'])} |" for r in rows]
    return L


def maybe(fmt: Callable[[float], str], v: float | None) -> str:
    """A figure as `fmt` shows it, or '-' where there is none (a job that simulated nothing)."""
    return "-" if v is None else fmt(v)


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
    cpus = cpus_for(a.cpus)
    shutil.rmtree(WORK, ignore_errors=True)
    base_tree = clone(WORK, "baseline", engines.BASELINE)      # today's engine first, on the same CPUs
    base = run_make(base_tree, "liberty", a.jobs, cpus) | {"liberty": liberty_jobs(base_tree)}
    tree = clone(WORK, "tree")
    # the commit the clone holds (HEAD when the clone was made, after today's engine ran), not
    # HEAD when the bench started: a commit made meanwhile is the one measured
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tree, capture_output=True, text=True,
                          check=True, stdin=subprocess.DEVNULL).stdout.strip()
    run = run_make(tree, "test", a.jobs, cpus)
    run |= {"liberty": liberty_jobs(tree), "tests": test_files(tree), "machine": machine(), "baseline": base}
    (WORK / "runtime.json").write_text(json.dumps(run, indent=1))     # kept even if the report is refused
    a.out.write_text(report(run, head))
    unmet.write_section(a.unmet, SECTION, unmet_rows(run))
    print(f"[bench] wrote {a.out} and the {SECTION} rows of {a.unmet}: whole run {clock(run['wall'])}", flush=True)
    return 0


if __name__ == "__main__":
    cli.run(main)
