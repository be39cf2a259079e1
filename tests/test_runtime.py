"""`make bench` (witrack.runtime, witrack.timed_shell): recipes timed as make runs them, grouped into
stages, speed targets turned into rows of reports/unmet.md, each just past its limit on both
sides, and the CPUs each of its runs is given. The bench itself runs the whole check (an hour on
2 cores), so these tests feed it runs of their own."""
import json
import os
import subprocess
import sys

import pytest

from witrack import ROOT, engines, runtime, unmet


def test_targets_name_stages_the_bench_knows():
    names = {name for _, name in runtime.STAGES}
    assert all(t.stage is None or t.stage in names for t in runtime.TARGETS)


@pytest.mark.parametrize("target,stage", [
    (".venv/.installed", "install (venv)"),
    ("build/wt272/gds/wt272__inv_1.gds", "draw wt272 cells"),
    ("build/wt333/gds/wt333__inv_1.gds", "retarget to wt333"),
    ("build/wt333/signoff/wt333__inv_1/drc_magic.json", "sign-off: drc_magic"),
    ("build/wt272/signoff/array/drc_klayout.json", "sign-off: arrays (Magic, KLayout)"),
    ("build/gen/lib/wt333__tt_025C_1v80.lib", "Liberty (both corners)"),
    ("build/energy/wt272/ss_100C_1v60/inv_1.json", "energy benches"),
    ("build/synth/hs/result.json", "synthesized block: ORFS with kit hs"),
    ("build/libcheck/wt333__tt_025C_1v80.json", "independent verifier: wt333 tt_025C_1v80"),
    ("build/libcheck/wt333__ss_100C_1v60.json", "independent verifier: wt333 ss_100C_1v60"),
    ("build/libcheck/wt272__tt_025C_1v80.json", "independent verifier: wt272 tt_025C_1v80"),
    ("build/libcheck/kit_hd__tt_025C_1v80.json", "independent verifier: kit calibration"),
    ("build/gen/reports/libcheck.md", "independent verifier: report"),
    ("build/gen/reports/unmet.md", "synthesized block: report, unmet list"),     # one grouped recipe
    ("build/gen/reports/synthesis.md", "synthesized block: report, unmet list"),
    ("test", "pytest"),
    ("build/nokit", "other: build/nokit"),
])
def test_stage_of(target, stage):
    assert runtime.stage_of(target) == stage


def test_the_verifier_stages_the_target_sums_are_names_stage_of_gives():
    """Both shipped corners' json and the kit calibration's, as mk/libcheck.mk names them."""
    got = [runtime.stage_of(f"build/libcheck/wt333__{c}.json") for c in engines.SHIPPED]
    assert (*got, runtime.stage_of("build/libcheck/kit_hd__tt_025C_1v80.json")) == runtime.VERIFIER


def test_stages_sum_jobs_and_span_their_overlap():
    recs = [{"target": "build/wt272/gds/wt272__a.gds", "start": 100.0, "end": 104.0, "cpu": 3.0, "rc": 0},
            {"target": "build/wt272/gds/wt272__b.gds", "start": 101.0, "end": 103.0, "cpu": 2.0, "rc": 0},
            {"target": "", "start": 99.0, "end": 99.5, "cpu": 0.1, "rc": 0}]
    got = {s.name: s for s in runtime.stages(recs, 99.0)}
    s = got["draw wt272 cells"]
    assert (s.jobs, s.start, s.end, s.wall, s.cpu) == (2, 1.0, 5.0, 6.0, 5.0)
    assert got["make reading the Makefile"].jobs == 1


def run_with(wall: float, liberty: tuple[float, float] = (3.0, 1.0), verifier: tuple[float, float] = (4.0, 1.0),
             **stage_walls: float) -> dict:
    """A run with the stages its targets read, each of summed wall `stage_walls` (default 1 s); the
    Liberty's CPU seconds in today's engine's run and in the new (`liberty`), and the verifier's
    in 029cda2's run and in the new (`verifier`, spread over its stages a quarter, a quarter and
    a half: sums exact in binary)."""
    def stage(name: str, cpu: float) -> dict:
        return {"name": name, "jobs": 1, "start": 0.0, "end": 1.0, "wall": 1.0, "cpu": cpu}

    def verifier_stages(cpu: float) -> list[dict]:
        return [stage(name, cpu * share) for name, share in zip(runtime.VERIFIER, (0.25, 0.25, 0.5))]
    stages = [stage(t.stage, 1.0) | {"wall": stage_walls.get(t.stage, 1.0)} for t in runtime.TARGETS if t.stage]
    job = {"cell": "inv_1", "corner": "tt_025C_1v80", "wall": 3.0, "cpu": 2.5}
    baseline = {"goals": ["liberty"], "wall": 10.0, "cpu": 9.0, "jobs": 2, "cpus": 2, "cpu_ids": [0, 1],
                "stages": [stage(runtime.LIBERTY, liberty[0])], "liberty": [job | {"cpu": 7.5}]}
    goals = ["build/libcheck/wt333__tt_025C_1v80.json"]
    old = {"goals": goals, "wall": 10.0, "cpu": 9.0, "jobs": 2, "cpus": 2, "cpu_ids": [6, 7],
           "stages": verifier_stages(verifier[0])}
    return {"goals": ["test"], "wall": wall, "cpu": 2 * wall, "jobs": 2, "cpus": 2, "cpu_ids": [6, 7],
            "stages": stages + [stage(runtime.LIBERTY, liberty[1]), *verifier_stages(verifier[1])],
            "machine": "test machine", "liberty": [job], "baseline": baseline, "verifier": old,
            "tests": [{"file": "tests/test_x.py", "tests": 3, "wall": 1.5}]}


RATIO_INPUT = {runtime.liberty_ratio: "liberty", runtime.verifier_ratio: "verifier"}
"""The argument of run_with that sets each ratio target's figure."""


@pytest.mark.parametrize("target", runtime.TARGETS, ids=lambda t: t.figure.split()[0])
def test_each_target_is_met_at_its_limit_and_missed_just_past_it(target):
    """The limit holds at the limit and fails just past it (0.1 s; 0.001 for a ratio); a miss is
    one row naming the figure and the issue of its target."""
    def rows(v):
        if target.ratio:
            run = run_with(100.0, **{RATIO_INPUT[target.ratio]: (1.0, v)})
        else:
            run = run_with(v if target.stage is None else 100.0, **({target.stage: v} if target.stage else {}))
        return [r for r in runtime.unmet_rows(run) if r.figure == target.figure]
    assert rows(target.limit) == []
    (row,) = rows(target.limit + (0.001 if target.ratio else 0.1))
    assert row.issue == target.issue and row.target == f"<= {target.show(target.limit)}"


def test_the_report_gives_back_the_rows_it_was_written_with(tmp_path):
    run = run_with(3700.0, liberty=(3.0, 2.0), verifier=(4.0, 3.0), **{"TDC proof": 181.0})
    report = tmp_path / "runtime.md"
    report.write_text(runtime.report(run, "abc1234"))
    got = runtime.rows_of_report(report)
    assert got == runtime.unmet_rows(run) and {r.figure for r in got} == {t.figure for t in runtime.TARGETS
                                                                      if t.stage in (None, "TDC proof")}


def test_the_unmet_list_holds_what_the_committed_runtime_report_says():
    """The bench section of reports/unmet.md is the committed reports/runtime.md's misses (every
    target, as not measured, while the bench has not run)."""
    assert runtime.section_rows() == runtime.rows_of_report()


def test_a_bench_row_added_by_hand_or_a_report_that_disagrees_is_seen(tmp_path):
    """The comparison above fails on each side: a row written into the section by hand, and a
    report whose verdict on a target is turned over; with no report at all, every target is owed
    as not measured."""
    begin, _ = unmet.markers(runtime.SECTION)
    forged = unmet.Row("18", "nokit", "<= 1.0 s", "2.0 s", "hand")
    listed = tmp_path / "unmet.md"
    text = unmet.PATH.read_text()
    listed.write_text(text.replace(begin + "\n" + unmet.HEADER, begin + "\n" + unmet.HEADER + "\n" + forged.line()))
    assert runtime.section_rows(listed) == [forged, *runtime.section_rows()] != runtime.rows_of_report()
    report = tmp_path / "runtime.md"
    lines = runtime.REPORT.read_text().splitlines()
    k = next(n for n, l in enumerate(lines) if l.startswith(f"| {runtime.TARGETS[0].figure} |"))
    lines[k] = lines[k].replace("| no |", "| YES |").replace("| yes |", "| no |").replace("| YES |", "| yes |")
    report.write_text("\n".join(lines) + "\n")
    assert runtime.rows_of_report(report) != runtime.rows_of_report() == runtime.section_rows()
    assert runtime.rows_of_report(tmp_path / "nokit.md") == runtime.unmet_rows(None)


def test_the_report_is_not_a_file_the_build_must_reproduce():
    from witrack import committed
    assert not committed.is_generated("reports/runtime.md") and committed.is_generated("reports/tdc.md")


def test_the_timed_shell_logs_each_recipe_line_and_keeps_its_exit_code(tmp_path):
    (tmp_path / "Makefile").write_text(
        "WORDS := $(shell echo two words)\n"
        "all: burn quick\n"
        "burn:\n\t@python3 -c 'sum(range(3 * 10**7))'\n\t@echo $(WORDS) > words.txt\n"
        "quick:\n\t@true\n"
        "broken:\n\t@exit 3\n")
    log = tmp_path / "recipes.jsonl"
    flags = f"-I -S {ROOT / 'witrack/timed_shell.py'} {log} target=$@ -ec"
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    def make(goal):
        return subprocess.run(["make", "-j2", goal, f"SHELL={sys.executable}", f".SHELLFLAGS={flags}"],
                              cwd=tmp_path, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert make("all").returncode == 0
    assert (tmp_path / "words.txt").read_text() == "two words\n"      # $(shell) ran as under /bin/sh
    recs = [json.loads(l) for l in log.read_text().splitlines()]
    by = {}
    for r in recs:
        by.setdefault(r["target"], []).append(r)
    assert len(by["burn"]) == 2 and len(by["quick"]) == 1 and "" in by
    assert by["burn"][0]["cpu"] > 0.1 and by["quick"][0]["cpu"] < by["burn"][0]["cpu"]
    assert all(r["end"] >= r["start"] and r["rc"] == 0 for r in recs)
    assert make("broken").returncode != 0
    assert json.loads(log.read_text().splitlines()[-1]) | {"start": 0, "end": 0, "cpu": 0} == \
        {"target": "broken", "start": 0, "end": 0, "cpu": 0, "rc": 3}


def test_too_few_cpus_is_named():
    with pytest.raises(runtime.BenchError, match="the bench runs on 2 CPUs; this process may use 1"):
        runtime.cpu_pairs(2, {5})


@pytest.mark.parametrize("allowed,liberty,rest", [
    (set(range(8)), {0, 1}, {6, 7}),
    ({0, 1, 2, 3}, {0, 1}, {2, 3}),
    ({3, 5, 8, 13, 21}, {3, 5}, {13, 21}),
    ({0, 1, 2}, {1, 2}, {1, 2}),
    ({4, 9}, {4, 9}, {4, 9}),
])
def test_the_liberty_baseline_gets_a_pair_of_its_own_only_from_four_cpus(allowed, liberty, rest):
    """With 4 CPUs or more, today's Liberty engine on the first 2 and the verifier's baseline and
    the tree on the last 2, disjoint, so the Liberty's baseline runs alongside; with 2 or 3, one
    pair (the last 2) for all three, one after another."""
    got = runtime.cpu_pairs(2, allowed)
    assert got == (liberty, rest)
    assert runtime.alongside(*got) == (len(allowed) >= 4) == liberty.isdisjoint(rest)
