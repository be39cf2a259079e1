"""`make bench`'s comparisons with older commits (witrack.engines, witrack.runtime): today's Liberty
engine against the new, per job and in total, from the files both engines leave
(tests/cases/bench/: the jobs' result.json and the recipes' timing logs of two small runs), and
029cda2's independent verifier against the new, stage by stage; a job one engine lacks and a
verifier stage one run lacks are errors, the targets hold at their limits and fail just past
them, and the runs are held to the CPUs the bench gives each. The bench itself runs for over an
hour, so nothing here runs it."""
import json
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from witrack import ROOT, engines, runtime

CASES = ROOT / "tests" / "cases" / "bench"


def fixture_run(name: str, goals: list[str], cpu_ids: list[int]) -> dict:
    """A run of the bench as runtime.main assembles it, from the fixture's timing log and jobs."""
    recs = [json.loads(l) for l in (CASES / f"{name}.recipes.jsonl").read_text().splitlines()]
    t0 = recs[0]["start"]
    return {"goals": goals, "wall": max(r["end"] for r in recs) - t0, "cpu": sum(r["cpu"] for r in recs),
            "jobs": 2, "cpus": 2, "cpu_ids": cpu_ids, "stages": [s.__dict__ for s in runtime.stages(recs, t0)],
            "liberty": engines.liberty_jobs(CASES / name / "char")}


VERIFIER_GOALS = ["build/libcheck/kit_hd__tt_025C_1v80.json", "build/libcheck/wt333__ss_100C_1v60.json",
                  "build/libcheck/wt333__tt_025C_1v80.json"]


def verifier_stage(name: str, cpu: float, wall: float) -> dict:
    return {"name": name, "jobs": 1, "start": 0.0, "end": wall, "wall": wall, "cpu": cpu}


def both(liberty_cpus: list[int] = [0, 1], old: tuple[float, ...] = (769.0, 778.0, 147.0),
         new: tuple[float, ...] = (300.0, 330.0, 60.0)) -> dict:
    """The fixture's two Liberty runs, the new tree's on CPUs 6 and 7 and today's engine's on
    `liberty_cpus`, and a run of 029cda2's verifier on CPUs 6 and 7: the verifier's stages (in
    VERIFIER's order) at CPU seconds `old` there and `new` in the tree's run, each wall 10 s more."""
    run = fixture_run("new", ["test"], [6, 7])
    run["stages"] += [verifier_stage(s, c, c + 10) for s, c in zip(runtime.VERIFIER, new)]
    verifier = {"goals": VERIFIER_GOALS, "wall": 2000.0, "cpu": 2100.0, "jobs": 2, "cpus": 2, "cpu_ids": [6, 7],
                "stages": [verifier_stage("install (venv)", 15.0, 16.0),
                           *(verifier_stage(s, c, c + 10) for s, c in zip(runtime.VERIFIER, old))]}
    return run | {"baseline": fixture_run("today", ["liberty"], liberty_cpus), "verifier": verifier,
                  "machine": "test machine", "tests": [{"file": "tests/test_x.py", "tests": 3, "wall": 1.5}]}


def test_the_ratio_per_job_new_over_today():
    rows = engines.compare(fixture_run("today", ["liberty"], [0, 1])["liberty"],
                           fixture_run("new", ["test"], [6, 7])["liberty"])
    got = {(r["cell"], r["corner"]): (r["today"], r["new"], r["ratio"]) for r in rows}
    assert got == {("nand2_1", "ss_100C_1v60"): (80.0, 16.0, pytest.approx(0.2)),
                   ("nand2_1", "tt_025C_1v80"): (60.0, 20.0, pytest.approx(1 / 3)),
                   ("inv_1", "ss_100C_1v60"): (50.0, 25.0, pytest.approx(0.5)),
                   ("inv_1", "tt_025C_1v80"): (40.0, 10.0, pytest.approx(0.25)),
                   ("tap", "tt_025C_1v80"): (None, None, None)}      # a tap cell simulates nothing
    assert [r["today"] for r in rows] == [80.0, 60.0, 50.0, 40.0, None]       # most of today's CPU first


def test_the_ratio_in_total_from_the_timing_logs_and_from_the_jobs():
    run = both()
    assert runtime.liberty_ratio(run) == pytest.approx(90.0 / 300.0)
    assert engines.totals(engines.compare(run["baseline"]["liberty"], run["liberty"])) == (230.0, 71.0)
    text = runtime.report(run, "abc1234")
    section = text[text.index("## Liberty: today's engine against the new"):text.index("## Tests, per file")]
    assert f"**{90 / 300:.4f}** of today's" in section and f"{71 / 230:.4f} of today's" in section
    assert "| nand2_1 | tt_025C_1v80 | 1 min 00 s | 20.0 s | 0.3333 |" in section
    assert "| tap | tt_025C_1v80 | - | - | - |" in section
    assert "| Liberty (both corners) | 1 | 2 min 00 s | 5 min 00 s |" in section    # today's stages
    assert "| extraction with parasitics | 2 | 10.5 s | 9.5 s |" in section
    (ratio,) = [l for l in text.splitlines() if l.startswith("| Liberty CPU, new engine over today's")]
    assert "| <= 0.2500 | 0.3000 | no | the characterisation's budget:" in ratio


@pytest.mark.parametrize("side", ["today", "new"])
def test_a_job_one_engine_lacks_is_an_error_not_a_row_left_out(tmp_path, side):
    for name in ("today", "new"):
        shutil.copytree(CASES / name, tmp_path / name)
    (tmp_path / side / "char" / "ss_100C_1v60" / "nand2_1" / "result.json").unlink()
    today, new = (engines.liberty_jobs(tmp_path / n / "char") for n in ("today", "new"))
    who = f"today's engine ({engines.BASELINE})" if side == "today" else "the new engine"
    with pytest.raises(engines.MissingJob, match=re.escape(f"{who} ran no job for nand2_1 at ss_100C_1v60")):
        engines.compare(today, new)
    run = both()
    if side == "today":
        run["baseline"]["liberty"] = today
    else:
        run["liberty"] = new
    with pytest.raises(engines.MissingJob, match="nand2_1 at ss_100C_1v60"):
        runtime.report(run, "abc1234")


def with_liberty_cpu(today: float, new: float) -> dict:
    """The fixture run with the Liberty stage's CPU set on each side."""
    run = both()
    for r, cpu in ((run["baseline"], today), (run, new)):
        runtime.run_stage(r, runtime.LIBERTY, "test")["cpu"] = cpu
    return run


def rows_for(run: dict, figure_starts: str) -> list:
    return [r for r in runtime.unmet_rows(run) if r.figure.startswith(figure_starts)]


def test_the_liberty_target_holds_at_a_quarter_and_fails_just_past_it():
    assert rows_for(with_liberty_cpu(1000.0, 250.0), "Liberty CPU") == []
    (row,) = rows_for(with_liberty_cpu(1000.0, 251.0), "Liberty CPU")
    assert (row.issue, row.target, row.measured) == ("35", "<= 0.2500", "0.2510")


def test_the_ci_target_holds_at_45_minutes_and_fails_a_second_past_it():
    run = both()
    assert rows_for(run | {"wall": 45 * 60.0}, "`bash .ci/run`") == []
    (row,) = rows_for(run | {"wall": 45 * 60.0 + 1}, "`bash .ci/run`")
    assert (row.issue, row.target, row.measured) == ("19", "<= 45 min 00 s", "45 min 01 s")


def test_a_committed_report_without_the_new_targets_owes_them_as_not_measured(tmp_path):
    lines = [l for l in runtime.report(both(), "abc1234").splitlines() if not l.startswith("| `bash .ci/run`")]
    report = tmp_path / "runtime.md"
    report.write_text("\n".join(lines) + "\n")
    (row,) = [r for r in runtime.rows_of_report(report) if r.measured == runtime.NOT_MEASURED]
    assert row.figure.startswith("`bash .ci/run`")


def test_the_baseline_is_a_commit_of_this_history_with_todays_engine(tmp_path):
    tree = runtime.clone(tmp_path, "baseline", engines.BASELINE)
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=tree, capture_output=True, text=True, check=True)
    assert head.stdout.startswith(engines.BASELINE)
    assert (tree / "witrack" / "characterise" / "liberty.py").exists()       # today's engine: one module
    with pytest.raises(runtime.BenchError, match="no clone of nokit"):
        runtime.clone(tmp_path, "nokit", "nokit")


def test_the_bench_times_a_tree_that_has_no_wrapper_of_its_own(tmp_path):
    """The baseline's clone is run with this tree's timed shell by absolute path: a tree without
    witrack/timed_shell.py is timed all the same, and a failing goal is named."""
    tree = tmp_path / "old"
    tree.mkdir()
    (tree / "Makefile").write_text("all: build/gen/lib/x.lib\nbuild/gen/lib/x.lib:\n\t@mkdir -p $(@D) && touch $@\n"
                                   "broken:\n\t@exit 3\n")
    assert not (tree / "witrack").exists()
    cpus = runtime.cpu_pairs(1, os.sched_getaffinity(0))[1]
    run = runtime.run_make(tree, ["all"], 1, cpus)
    assert [s["name"] for s in run["stages"]] == [runtime.LIBERTY] and (tree / "build/gen/lib/x.lib").exists()
    assert (tmp_path / "old.home").is_dir() and (tmp_path / "old.log").exists()
    shutil.rmtree(tmp_path / "old.home")
    with pytest.raises(runtime.BenchError, match=r"make broken failed in .*old \(exit 2\)"):
        runtime.run_make(tree, ["broken"], 1, cpus)


# ---- 029cda2's independent verifier against the new --------------------------------------------------
def with_verifier_cpu(old: float, new: float) -> dict:
    """The fixture run with the verifier's CPU summed to `old` in 029cda2's run and `new` in the
    tree's, spread over its stages a quarter, a quarter and a half (sums exact in binary)."""
    shares = (0.25, 0.25, 0.5)
    return both(old=tuple(old * f for f in shares), new=tuple(new * f for f in shares))


@pytest.mark.parametrize("new,met", [(499.9, True), (500.0, True), (500.1, False)])
def test_the_verifier_target_holds_just_inside_half_and_fails_just_past_it(new, met):
    rows = rows_for(with_verifier_cpu(1000.0, new), "independent verifier CPU")
    if met:
        assert rows == []
    else:
        (row,) = rows
        assert (row.issue, row.target, row.measured) == ("36", "<= 0.5000", "0.5001")


@pytest.mark.parametrize("old,new,ratio", [(1694.0, 847.0, 0.5), (847.0, 1694.0, 2.0)])
def test_the_verifier_ratio_is_the_new_over_029cda2s_in_either_order(old, new, ratio):
    """Unequal runs both ways round: less CPU in the tree's run than in 029cda2's is a ratio below
    1, more is above it, never the inverse."""
    run = with_verifier_cpu(old, new)
    assert runtime.verifier_ratio(run) == pytest.approx(ratio)
    text = runtime.report(run, "abc1234")
    (line,) = [l for l in text.splitlines() if l.startswith("| independent verifier CPU, new over 029cda2's")]
    met = "yes" if ratio <= 0.5 else "no"
    assert f"| <= 0.5000 | {ratio:.4f} | {met} | the verifier's budget: half of 029cda2's CPU |" in line
    assert f"**{ratio:.4f}** of 029cda2's (the target above)" in text


@pytest.mark.parametrize("stage", runtime.VERIFIER)
@pytest.mark.parametrize("side", ["verifier", "tree"])
def test_a_run_lacking_a_verifier_stage_is_an_error_naming_it(side, stage):
    """A verifier stage missing from 029cda2's run or from the tree's is named, with the run; the
    target is neither met nor missed on the others alone."""
    run = both()
    lacking = run["verifier"] if side == "verifier" else run
    lacking["stages"] = [s for s in lacking["stages"] if s["name"] != stage]
    who = "029cda2's run" if side == "verifier" else "the tree's run"
    for read in (runtime.unmet_rows, lambda r: runtime.report(r, "abc1234")):
        with pytest.raises(runtime.BenchError, match=re.escape(f"{who}: the run has no stage {stage!r}")):
            read(run)


def test_the_verifier_section_sets_each_stage_of_both_runs_side_by_side():
    text = runtime.report(both(), "abc1234")
    section = text[text.index("## Independent verifier: 029cda2 against the new"):text.index("## Tests, per file")]
    assert f"`make -j2 {' '.join(VERIFIER_GOALS)}`" in section
    assert "| install (venv) | 1 | 16.0 s | 15.0 s |" in section               # 029cda2's run, every stage
    assert ("| independent verifier: wt333 tt_025C_1v80 | 12 min 49 s | 5 min 00 s | 0.3901 | 12 min 59 s | "
            "5 min 10 s |") in section
    assert "| independent verifier: kit calibration | 2 min 27 s | 1 min 00 s | 0.4082 | 2 min 37 s | 1 min 10 s |" \
        in section
    assert f"029cda2's 28 min 14 s, the new 11 min 30 s: **{690 / 1694:.4f}** of 029cda2's" in section


def test_the_report_names_the_cpus_of_each_run_and_whether_the_liberty_baseline_ran_alongside():
    text = runtime.report(both(liberty_cpus=[0, 1]), "abc1234")
    assert "(CPUs 6, 7; processor: test machine;" in text
    assert ("the verifier's baseline (029cda2, its verifier's json targets) on CPUs 6, 7, then this tree (cloned "
            "once the verifier's baseline had finished) on CPUs 6, 7; and at the same time today's Liberty engine "
            "(ee1d42a, `make -j2 liberty`) on CPUs 0, 1, alongside them on other CPUs of the same machine") in text
    assert "`make -j2 liberty` on CPUs 0, 1, alongside the verifier's baseline and this tree" in text
    text = runtime.report(both(liberty_cpus=[6, 7]), "abc1234")
    assert ("one after another: today's Liberty engine (ee1d42a, `make -j2 liberty`) on CPUs 6, 7, the "
            "verifier's baseline (029cda2, its verifier's json targets) on CPUs 6, 7, then this tree") in text
    assert "`make -j2 liberty` first, on CPUs 6, 7 (this tree's run: CPUs 6, 7)" in text
    assert "alongside" not in text


def test_the_verifier_goals_are_read_from_the_clones_make_database(tmp_path):
    """029cda2's clone names its three json targets; in a tree whose make database lacks one, the
    bench is refused before anything is built, naming the stage."""
    tree = runtime.clone(tmp_path, "verifier", runtime.VERIFIER_BASELINE)
    assert runtime.verifier_goals(tree) == VERIFIER_GOALS
    assert not (tree / "build").exists()
    small = tmp_path / "small"
    (small / "build" / "libcheck").mkdir(parents=True)
    (small / "build" / "libcheck" / "wt333__ff_n40C_1v95.json").write_text("{}")

    def database(stems: str) -> list[str]:
        """A make database with a json rule per stem, all of them and a file that is no target
        (ff_n40C_1v95) prerequisites of libcheck, as the goals verifier_goals reads from it."""
        (small / "Makefile").write_text(
            f"STEMS := {stems}\ndefine RULE\nbuild/libcheck/$(1).json:\n\ttouch $$@\nendef\n"
            "$(foreach s,$(STEMS),$(eval $(call RULE,$(s))))\n"
            "libcheck: $(STEMS:%=build/libcheck/%.json) build/libcheck/wt333__ff_n40C_1v95.json\n")
        return runtime.verifier_goals(small)
    assert database("wt333__tt_025C_1v80 wt333__ss_100C_1v60 kit_hd__tt_025C_1v80") == VERIFIER_GOALS
    with pytest.raises(runtime.BenchError, match="has no verifier target for: independent verifier: kit calibration$"):
        database("wt333__tt_025C_1v80 wt333__ss_100C_1v60")


def test_two_runs_at_once_are_each_held_to_their_own_cpus(tmp_path):
    """Each run's recipes see only the CPUs it was given, while the other runs from a thread at
    the same time (the pairs are disjoint where this process may use 2 CPUs or more)."""
    first, last = runtime.cpu_pairs(1, os.sched_getaffinity(0))
    trees = []
    for name in ("left", "right"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "Makefile").write_text(
            "seen.txt:\n\t@python3 -c 'import os; print(sorted(os.sched_getaffinity(0)))' > $@\n")
        trees.append(tmp_path / name)
    with ThreadPoolExecutor(max_workers=1) as pool:
        left = pool.submit(runtime.run_make, trees[0], ["seen.txt"], 1, first)
        right = runtime.run_make(trees[1], ["seen.txt"], 1, last)
        assert (left.result()["cpu_ids"], right["cpu_ids"]) == (sorted(first), sorted(last))
    assert [json.loads((t / "seen.txt").read_text()) for t in trees] == [sorted(first), sorted(last)]
