"""`make bench`'s comparison of the Liberty's engines (witrack.engines, witrack.runtime): today's
engine against the new, per job and in total, from the files both engines leave
(tests/cases/bench/: the jobs' result.json and the recipes' timing logs of two small runs); a job
one engine lacks is an error, and issue 19's targets hold at their limits and fail just past
them. The bench itself runs for over an hour, so nothing here runs it."""
import json
import re
import shutil
import subprocess

import pytest

from witrack import ROOT, engines, runtime

CASES = ROOT / "tests" / "cases" / "bench"


def fixture_run(name: str) -> dict:
    """A run of the bench as runtime.main assembles it, from the fixture's timing log and jobs."""
    recs = [json.loads(l) for l in (CASES / f"{name}.recipes.jsonl").read_text().splitlines()]
    t0 = recs[0]["start"]
    return {"wall": max(r["end"] for r in recs) - t0, "cpu": sum(r["cpu"] for r in recs), "jobs": 2, "cpus": 2,
            "stages": [s.__dict__ for s in runtime.stages(recs, t0)],
            "liberty": engines.liberty_jobs(CASES / name / "char")}


def both() -> dict:
    return fixture_run("new") | {"baseline": fixture_run("today"), "machine": "test machine",
                                 "tests": [{"file": "tests/test_x.py", "tests": 3, "wall": 1.5}]}


def test_the_ratio_per_job_new_over_today():
    rows = engines.compare(fixture_run("today")["liberty"], fixture_run("new")["liberty"])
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
    run = runtime.run_make(tree, "all", 1, runtime.cpus_for(1))
    assert [s["name"] for s in run["stages"]] == [runtime.LIBERTY] and (tree / "build/gen/lib/x.lib").exists()
    assert (tmp_path / "old.home").is_dir() and (tmp_path / "old.log").exists()
    shutil.rmtree(tmp_path / "old.home")
    with pytest.raises(runtime.BenchError, match=r"make broken failed in .*old \(exit 2\)"):
        runtime.run_make(tree, "broken", 1, runtime.cpus_for(1))
