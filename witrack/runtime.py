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

Two older commits run the same way, each in a clean clone of its own, HOME empty, every recipe
line timed by the same wrapper, each a section of the report:
- today's Liberty engine (witrack.engines.BASELINE, the commit before issue 19), `make -j<jobs>
  liberty` in build/bench/baseline: its stages, its jobs against the new tree's, and the
  Liberty's CPU against today's (issue 35's target);
- the verifier's baseline (VERIFIER_BASELINE), `make -j<jobs>` of its verifier's json targets
  (read from its make database) in build/bench/verifier, on the same CPUs as the tree's run and
  just before it: each verifier stage against the new tree's, and the verifier's CPU against
  that commit's (issue 36's target).

The Liberty's baseline takes about 70 minutes on 2 CPUs, the verifier's baseline and the tree
about 60 together. Where this process may use twice <cpus> CPUs, the Liberty's baseline runs on
the first <cpus> of them at the same time as the other two, which run one after the other on the
last <cpus>; with fewer, all three run one after another on the last <cpus>, the Liberty's
baseline first. Either way the tree is cloned only once the verifier's baseline has finished,
and the report names the CPUs of each run.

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
from collections.abc import Callable, Iterable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from witrack import ROOT, WitrackError, cli, engines, unmet
from witrack.signoff.tools import make_env

WORK = ROOT / "build" / "bench"
REPORT = ROOT / "reports" / "runtime.md"
SECTION = "bench"
"""The generated section of reports/unmet.md that this bench writes."""


VERIFIER_BASELINE = "029cda2"
"""The verifier's baseline: the commit whose whole check took 1 h 49 min on 2 cores, and whose
independent verifier issue 36 measured at 769 + 778 + 147 CPU seconds (wt333's two shipped
corners and the kit calibration). Issue 36's target (the verifier at half of that CPU) is
measured against it, so it is this commit, not whatever HEAD holds when the bench runs."""


class BenchError(WitrackError):
    """The bench could not measure (a failed build or test run, too few CPUs)."""


# ---- what a recipe belongs to ------------------------------------------------------------------
LIBERTY = "Liberty (both corners)"
"""The stage of the recipe that writes the shipped corners' Liberty files (one run for both)."""
VERIFIER_KIT = "independent verifier: kit calibration"
VERIFIER = (*(f"independent verifier: wt333 {c}" for c in engines.SHIPPED), VERIFIER_KIT)
"""The verifier's stages whose CPU issue 36's target sums: wt333's Liberty at each shipped corner
(as STAGES names build/libcheck/wt333__<corner>.json) and the kit calibration."""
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
    (r"^build/libcheck/kit_[\w.-]*\.json$", VERIFIER_KIT),
    (r"^build/libcheck/([a-z0-9]+)__([\w.-]+)\.json$", "independent verifier: {1} {2}"),
    (r"^build/gen/reports/libcheck\.md$", "independent verifier: report"),
    (r"^build/wt333/pin_access/", "router pin access"),
    (r"^build/block/flow\.json$", "demo block: ORFS"),
    (r"^build/block/signoff\.json$", "demo block: sign-off"),
    (r"^build/gen/reports/(block|importance)\.md$", "demo block: reports"),
    (r"^build/synth/wt333/result\.json$", "synthesized block: ORFS with wt333"),
    (r"^build/synth/hs/result\.json$", "synthesized block: ORFS with kit hs"),
    (r"^build/synth/wt333/stated/signoff\.json$", "synthesized block: sign-off"),
    # one recipe writes both (a grouped target: $@ is whichever of them make was after)
    (r"^build/gen/reports/(synthesis|unmet)\.md$", "synthesized block: report, unmet list"),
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
    with `ratio`, the function that reads a CPU ratio against an older commit's run (no unit)."""
    figure: str
    limit: float
    issue: str
    origin: str
    stage: str | None = None
    ratio: Callable[[dict], float] | None = None

    def measured(self, run: dict) -> float:
        if self.ratio:
            return self.ratio(run)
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


def verifier_stages(run: dict) -> list[tuple[dict, dict]]:
    """Each stage of VERIFIER in the verifier's baseline run (run["verifier"]) and in the new
    tree's; a stage that either run lacks is an error naming the run and the stage."""
    why = f"the independent verifier's CPU against {VERIFIER_BASELINE}'s"
    return [(run_stage(run["verifier"], s, f"{why}, in {VERIFIER_BASELINE}'s run"),
             run_stage(run, s, f"{why}, in the tree's run")) for s in VERIFIER]


def verifier_ratio(run: dict) -> float:
    """The verifier's CPU seconds (both shipped corners and the kit calibration, from the timing
    logs) in the new tree's run over the verifier's baseline's."""
    pairs = verifier_stages(run)
    return sum(new["cpu"] for _, new in pairs) / sum(base["cpu"] for base, _ in pairs)


TARGETS = (
    Target("whole check: `make test` from a clean clone, 2 jobs on 2 cores", 3600, "18",
           "the whole check's budget: 60 minutes on 2 cores"),
    Target("`bash .ci/run` on a clean clone on 2 cores (measured: its `make -j2 test`)", 45 * 60, "19",
           "the CI run's budget: 45 minutes on 2 cores"),
    Target("Liberty CPU, new engine over today's (both shipped corners)", 1 / 4, "35",
           "the characterisation's budget: a quarter of ee1d42a's CPU", ratio=liberty_ratio),
    Target(f"independent verifier CPU, new over {VERIFIER_BASELINE}'s (both corners and the kit calibration)",
           1 / 2, "36", f"the verifier's budget: half of {VERIFIER_BASELINE}'s CPU", ratio=verifier_ratio),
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
def cpu_pairs(n: int, allowed: set[int]) -> tuple[frozenset[int], frozenset[int]]:
    """The CPUs of today's Liberty engine's run, and those of the verifier's baseline and the tree
    (the same n for both: their figures are compared stage by stage). With 2n CPUs `allowed`, the
    first n and the last n, so that the Liberty's baseline runs beside the rest instead of before
    it; with fewer, the last n for all three, which then run one after another."""
    have = sorted(allowed)
    if len(have) < n:
        raise BenchError(f"the bench runs on {n} CPUs; this process may use {len(have)}")
    last = frozenset(have[-n:])
    return (frozenset(have[:n]) if len(have) >= 2 * n else last), last


def alongside(liberty_cpus: Iterable[int], cpus: Iterable[int]) -> bool:
    """Whether today's Liberty engine runs at the same time as the rest: on CPUs of its own."""
    return set(liberty_cpus).isdisjoint(cpus)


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


PIN = "import os, sys; os.sched_setaffinity(0, map(int, sys.argv[1].split(','))); os.execvp(sys.argv[2], sys.argv[2:])"
"""`python -c PIN <cpu,cpu> <command...>`: the process holds itself to the CPUs, then becomes the
command (the same process, so its rusage is the command's). A preexec_fn would do the same in the
child between fork and exec, which Python calls unsafe while another thread runs, and the
Liberty's baseline runs make from a thread of its own beside the rest."""

PROGRESS = re.compile(r"^\[(retarget|block|synth|pin_access)\] |^\[liberty\] .* done in "
                      r"|^(sizing|dco|tdc|logic): |^\d+ (passed|failed)")
"""Lines of the run worth showing as it goes: which cell and which step (all of it is in the log)."""


def run_make(tree: Path, goals: list[str], jobs: int, cpus: frozenset[int]) -> dict:
    """`make -j<jobs> <goals>` in a clone, held to `cpus`, every recipe line timed; the goals, the
    CPUs, the whole run's wall and CPU and its stages. The wrapper is this tree's
    witrack/timed_shell.py, by absolute path: the same for every clone, whether or not the clone
    holds one (make runs SHELL as given, from anywhere). HOME, the timing log and make's output
    are <tree>.home, <tree>.recipes.jsonl and <tree>.log beside the clone."""
    home, timings, log = (tree.parent / f"{tree.name}.{x}" for x in ("home", "recipes.jsonl", "log"))
    home.mkdir()
    env = {**make_env(), "HOME": str(home)}
    flags = f"-I -S {ROOT / 'witrack' / 'timed_shell.py'} {timings} target=$@ -ec"
    make = ["make", f"-j{jobs}", *goals]
    cmd = [sys.executable, "-I", "-S", "-c", PIN, ",".join(map(str, sorted(cpus))),
           *make, f"SHELL={sys.executable}", f".SHELLFLAGS={flags}"]
    print(f"[bench] {' '.join(make)} in {tree} on CPUs {sorted(cpus)}; output in {log}", flush=True)
    t0 = time.time()
    with open(log, "w") as out:
        p = subprocess.Popen(cmd, cwd=tree, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
        for line in p.stdout:           # all of it to the log; the tools' progress lines to us
            out.write(line)
            if PROGRESS.match(line):
                print(f"[bench {tree.name} {clock(time.time() - t0)}] {line.rstrip()}", flush=True)
        _, status, use = os.wait4(p.pid, 0)
    t1 = time.time()
    # reaped here: Popen must not wait for this pid later, which the other run's make may then hold
    p.returncode = rc = os.waitstatus_to_exitcode(status)
    if rc != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise BenchError(f"make {' '.join(goals)} failed in {tree} (exit {rc}); nothing written. Log {log}:\n{tail}")
    records = [json.loads(l) for l in timings.read_text().splitlines()]
    return {"goals": goals, "wall": t1 - t0, "cpu": use.ru_utime + use.ru_stime, "jobs": jobs,
            "cpus": len(cpus), "cpu_ids": sorted(cpus), "stages": [s.__dict__ for s in stages(records, t0)]}


VERIFIER_GOAL = re.compile(r"(?<!# Not a target:\n)^(build/libcheck/[\w.-]+\.json):", re.M)
"""A json target of the verifier in a make database (`make -p`): a rule's target line, not a
file make only names as a prerequisite, nor a rule template with `$(1)` in it."""


def verifier_goals(tree: Path) -> list[str]:
    """The verifier's json targets in a clone, from its make database (`make -pn libcheck`: its
    rules as make read them, a dry run that builds nothing): one per Liberty file its lib/ holds,
    and the kit calibration; not paths typed here, which that tree may not have. Refused, before
    anything is built, if a stage of VERIFIER has no target there."""
    p = subprocess.run(["make", "-pn", "libcheck"], cwd=tree, env=make_env(), stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f"no make database of {tree}: make -pn libcheck (exit {p.returncode}): {p.stderr.strip()}")
    goals = sorted(set(VERIFIER_GOAL.findall(p.stdout)))
    lacks = [s for s in VERIFIER if s not in {stage_of(g) for g in goals}]
    if lacks:
        raise BenchError(f"the make database of {tree} has no verifier target for: {', '.join(lacks)}")
    return goals


def liberty_baseline(jobs: int, cpus: frozenset[int]) -> dict:
    """Today's Liberty engine: `make liberty` in a clean clone of engines.BASELINE, and its jobs."""
    tree = clone(WORK, "baseline", engines.BASELINE)
    return run_make(tree, ["liberty"], jobs, cpus) | {"liberty": liberty_jobs(tree)}


def verifier_baseline(jobs: int, cpus: frozenset[int]) -> dict:
    """The verifier's baseline: its json targets (and what they need) built in a clean clone of
    VERIFIER_BASELINE."""
    tree = clone(WORK, "verifier", VERIFIER_BASELINE)
    return run_make(tree, verifier_goals(tree), jobs, cpus)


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
         f"the run held to {run['cpus']} CPUs of the machine ({on_cpus(run)}; processor: {run['machine']}; "
         f"`nproc` is {run['cpus']}), HOME empty. "
         "Wall and CPU seconds of every recipe line, as make ran it (witrack/timed_shell.py). "
         "Nothing here is asserted by a test; a target not met is a row of reports/unmet.md.", "",
         f"Whole run: **{clock(run['wall'])}** wall, {clock(run['cpu'])} CPU "
         f"({run['cpu'] / run['wall']:.2f} cores busy on average).", "", runs_line(run), "",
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
    L += verifier_section(run)
    L += ["", "## Tests, per file", "", "| file | tests | wall |", "|---|---|---|"]
    L += [f"| {t['file']} | {t['tests']} | {clock(t['wall'])} |" for t in run["tests"]]
    return "\n".join(L) + "\n"


def on_cpus(run: dict) -> str:
    """The CPUs a run was held to, as the report names them."""
    return "CPUs " + ", ".join(map(str, run["cpu_ids"]))


def runs_line(run: dict) -> str:
    """Which CPUs each of the bench's three runs used, and in what order they ran."""
    base, ver = run["baseline"], run["verifier"]
    lib = f"today's Liberty engine ({engines.BASELINE}, `make -j{base['jobs']} liberty`) on {on_cpus(base)}"
    then = (f"the verifier's baseline ({VERIFIER_BASELINE}, its verifier's json targets) on {on_cpus(ver)}, then "
            f"this tree (cloned once the verifier's baseline had finished) on {on_cpus(run)}")
    each = "each in a clean clone of its own, HOME empty, every recipe line timed by the same wrapper"
    if alongside(base["cpu_ids"], run["cpu_ids"]):
        return (f"Three runs, {each}: {then}; and at the same time {lib}, alongside them on other CPUs of the same "
                "machine (sharing its memory and caches, not its CPUs).")
    return f"Three runs, {each}, one after another: {lib}, {then}."


def engines_section(run: dict) -> list[str]:
    """Today's engine (run["baseline"]) against the new: the baseline run's stages, the Liberty's
    CPU of each from the timing logs (the target's figure), and each job's CPU from its result."""
    base = run["baseline"]
    rows = engines.compare(base["liberty"], run["liberty"])
    today, new = engines.totals(rows)
    lib = [run_stage(r, LIBERTY, "the Liberty's CPU against today's")["cpu"] for r in (base, run)]
    when = (f"on {on_cpus(base)}, alongside the verifier's baseline and this tree, which ran on other CPUs of the "
            f"same machine ({on_cpus(run)})" if alongside(base["cpu_ids"], run["cpu_ids"])
            else f"first, on {on_cpus(base)} (this tree's run: {on_cpus(run)})")
    L = ["", "## Liberty: today's engine against the new", "",
         f"Today's engine is {engines.BASELINE} (the commit before issue 19), run in a clean clone of it "
         f"(build/bench/baseline): `make -j{base['jobs']} liberty` {when}, HOME empty, "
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


def verifier_section(run: dict) -> list[str]:
    """The verifier's baseline (run["verifier"]) against the new: its run's stages, and each
    verifier stage's CPU and wall in both runs with the ratio of its CPU; then the total (the
    target's figure)."""
    base = run["verifier"]
    pairs = verifier_stages(run)
    old, new = (sum(p[k]["cpu"] for p in pairs) for k in (0, 1))
    v = VERIFIER_BASELINE
    L = ["", f"## Independent verifier: {v} against the new", "",
         f"The verifier's baseline is {v} (its whole check took 1 h 49 min on 2 cores), run in a clean clone of it "
         f"(build/bench/verifier) just before this tree: `make -j{base['jobs']} {' '.join(base['goals'])}` (its "
         f"verifier's json targets, read from its make database) on {on_cpus(base)} (this tree's "
         f"`make -j{run['jobs']} test`: {on_cpus(run)}), HOME empty, every recipe line timed by the same "
         f"wrapper. What those targets need was built in the same run, each a stage of its own. Its whole run: "
         f"{clock(base['wall'])} wall, {clock(base['cpu'])} CPU.", "",
         f"| stage of {v}'s run | recipe lines | summed wall | CPU |", "|---|---|---|---|"]
    L += [f"| {s['name']} | {s['jobs']} | {clock(s['wall'])} | {clock(s['cpu'])} |" for s in base["stages"]]
    L += ["", "Each stage of the verifier in both runs (its recipe's wall and CPU, from the timing logs):", "",
          f"| stage | {v}'s CPU | new CPU | new / {v}'s | {v}'s wall | new wall |", "|---|---|---|---|---|---|"]
    L += [f"| {b['name']} | {clock(b['cpu'])} | {clock(n['cpu'])} | {n['cpu'] / b['cpu']:.4f} | {clock(b['wall'])} | "
          f"{clock(n['wall'])} |" for b, n in pairs]
    L += ["", f"The verifier's CPU (both shipped corners and the kit calibration): {v}'s {clock(old)}, the new "
          f"{clock(new)}: **{verifier_ratio(run):.4f}** of {v}'s (the target above)."]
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
    liberty_cpus, cpus = cpu_pairs(a.cpus, os.sched_getaffinity(0))
    shutil.rmtree(WORK, ignore_errors=True)
    with ThreadPoolExecutor(max_workers=1) as pool:
        liberty = pool.submit(liberty_baseline, a.jobs, liberty_cpus)
        if not alongside(liberty_cpus, cpus):
            liberty.result()        # no CPUs of its own: today's engine first, on the same CPUs
        verifier = verifier_baseline(a.jobs, cpus)
        tree = clone(WORK, "tree")
        # the commit the clone holds (HEAD when the clone was made, after the verifier's baseline
        # ran), not HEAD when the bench started: a commit made meanwhile is the one measured
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tree, capture_output=True, text=True,
                              check=True, stdin=subprocess.DEVNULL).stdout.strip()
        run = run_make(tree, ["test"], a.jobs, cpus)
        run |= {"liberty": liberty_jobs(tree), "tests": test_files(tree), "machine": machine(),
                "baseline": liberty.result(), "verifier": verifier}
    (WORK / "runtime.json").write_text(json.dumps(run, indent=1))     # kept even if the report is refused
    a.out.write_text(report(run, head))
    unmet.write_section(a.unmet, SECTION, unmet_rows(run))
    print(f"[bench] wrote {a.out} and the {SECTION} rows of {a.unmet}: whole run {clock(run['wall'])}", flush=True)
    return 0


if __name__ == "__main__":
    cli.run(main)
