"""The Liberty characteriser's jobs (witrack.characterise.liberty.characterise): a cell at a corner
is several jobs (`parts`), each in a folder of its own, whose results merge into the cell's result
(`merge`) and, through it, into the same Liberty cell as one job per cell gave; a rerun redoes only
the jobs whose result is gone or out of date; `make bench` reads one record per cell and corner
(witrack.engines), the jobs' seconds summed. One real run of EINV_1 at tt (four jobs, a few CPU
seconds) is compared with the committed Liberty."""
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from witrack import ROOT, cells, engines
from witrack.characterise.engine.corners import corner as corner_of, used_for
from witrack.characterise.engine.flop import parse
from witrack.characterise.liberty import characterise as C, seqbench
from witrack.characterise.liberty.searches import constraint_specs

TT = "tt_025C_1v80"
CELL = "einv_1"
"""A cell with every kind of job a combinational cell has: arcs, capacitance and leakage,
three-state enable and disable, input-pin energy."""


def test_no_two_jobs_share_a_folder():
    """Every job's folder is its own, inside its cell's folder at its corner, which holds the
    merged result.json and is no job's folder."""
    work = Path("work")
    jobs = [C.Job(c, k, p, work) for c in cells.names() for k in used_for("liberty")
            for p, _ in C.parts(c, corner_of(k))]
    folders = [j.folder for j in jobs]
    assert len(set(folders)) == len(folders)
    assert all(j.folder.parent == work / j.corner / j.cell for j in jobs)
    assert {len(C.parts(c, corner_of(TT))) for c in ("edff_1", "tdc_tap", "fa_1")} == {6, 7, 3}


def test_the_jobs_of_a_cell():
    """A combinational cell: each output's arcs, capacitance and leakage, each three-state
    output, input-pin energy; a flop: timing, capacitance, leakage with input-pin energy, each
    constrained pin; every job weighed by the transients it runs."""
    names = {c: [p for p, _ in C.parts(c, corner_of(TT))] for c in ("einv_1", "fa_1", "dffr_1", "tap")}
    assert names == {"einv_1": ["arcs_Z", "fixed", "tristate_Z", "inpower"],
                     "fa_1": ["arcs_COUT", "arcs_SUM", "fixed"],
                     "dffr_1": ["timing", "cap", "power", "constraints_D", "constraints_RESET_B",
                                "constraints_CLK"],
                     "tap": []}
    weight = dict(C.parts("fa_1", corner_of(TT)))
    assert weight["arcs_SUM"] == 2 * weight["arcs_COUT"]      # two senses per SUM arc, one per COUT arc


@pytest.mark.parametrize("cell", ["dff_1", "dffr_1", "edff_1", "tdc_tap"])
def test_every_constraint_table_of_a_flop_is_in_one_pin_job(cell):
    """The pins' jobs together search every constraint table of the flop once, and their timing
    groups hold each table once: setup and hold of a synchronous pin, recovery, removal and
    pulse width of a clear, CLK's pulse widths."""
    ins = C.pins(cell)[0]
    fl = parse(cells.logic(cell)["flop"], ins)
    specs = constraint_specs(corner_of(TT), fl)
    assert sorted({sp.pin for sp in specs}) == sorted(seqbench.constraint_pins(fl))
    tables = {(sp.kind, sp.pin): f"{sp.kind} {sp.pin}" for sp in specs}     # a table stands for itself
    entries = [e for p in seqbench.constraint_pins(fl) for e in seqbench.constraint_entries(fl, p, tables)]
    used = [e[x] for e in entries for x in ("rise", "fall") if x in e]
    assert sorted(used) == sorted(tables.values())


def test_merge_appends_arcs_sums_seconds_and_refuses_an_entry_given_twice():
    facts = C.facts(CELL)
    arcs = {"arcs": [{"pin": "A"}], "seconds": 1.2, "cpu_seconds": 1.0}
    fixed = {"caps": {"A": [1, 1]}, "leakage": [], "seconds": 0.5, "cpu_seconds": 0.4}
    tri = {"arcs": [{"pin": "TE", "type": "three_state_enable"}, {"pin": "TE"}], "seconds": 2.1,
           "cpu_seconds": 2.0}
    got = C.merge(facts, [arcs, fixed, tri])
    assert got["arcs"] == arcs["arcs"] + tri["arcs"] and got["caps"] == fixed["caps"]
    assert (got["seconds"], got["cpu_seconds"], got["inpower"]) == (3.8, 3.4, {})
    assert {k: got[k] for k in facts} == facts
    with pytest.raises(ValueError, match="two jobs gave 'caps'"):
        C.merge(facts, [fixed, fixed])
    tap = C.merge(C.facts("tap"), [])
    assert "seconds" not in tap and "cpu_seconds" not in tap


def cell_group(lib: Path, cell: str) -> list[str]:
    """The lines of a Liberty file's cell group of `cell`, its closing brace included (the
    writer indents a cell group by four spaces)."""
    lines = lib.read_text().splitlines()
    i = lines.index(f'    cell ("wt333__{cell}") {{')
    return lines[i:lines.index("    }", i) + 1]


@pytest.fixture(scope="module")
def einv_run(tmp_path_factory) -> Path:
    """EINV_1 characterised at tt, its jobs on the local pool: <tmp>/lib, <tmp>/char."""
    tmp = tmp_path_factory.mktemp("jobs")
    C.run([CELL], [TT], tmp / "lib", tmp / "char")
    return tmp


def test_the_jobs_of_a_cell_merge_into_the_committed_liberty_cell(einv_run):
    got = cell_group(einv_run / "lib" / f"wt333__{TT}.lib", CELL)
    assert got == cell_group(ROOT / "lib" / f"wt333__{TT}.lib", CELL)
    parts = [p for p, _ in C.parts(CELL, corner_of(TT))]
    saved = json.loads((einv_run / "char" / TT / CELL / "result.json").read_text())
    assert saved["parts"] == parts
    each = [json.loads((einv_run / "char" / TT / CELL / p / "result.json").read_text())["result"]
            for p in parts]
    assert saved["result"]["cpu_seconds"] == pytest.approx(sum(r["cpu_seconds"] for r in each), abs=0.05)
    # make bench: one record for the cell at the corner, its jobs' seconds summed, no job alone
    assert engines.liberty_jobs(einv_run / "char") == [
        {"cell": CELL, "corner": TT, "wall": saved["result"]["seconds"], "cpu": saved["result"]["cpu_seconds"]}]


def test_a_rerun_redoes_only_the_job_whose_result_is_gone(einv_run, monkeypatch):
    lib = einv_run / "lib" / f"wt333__{TT}.lib"
    before = lib.read_text()
    (einv_run / "char" / TT / CELL / "inpower" / "result.json").unlink()
    ran = []
    real = C.characterise

    def recorded(job: C.Job) -> dict:
        ran.append(job.part)
        return real(job)
    monkeypatch.setattr(C, "characterise", recorded)
    with ThreadPoolExecutor(2) as ex:       # in this process, so that `ran` sees every job
        C.run([CELL], [TT], einv_run / "lib", einv_run / "char", executor=ex)
    assert ran == ["inpower"]
    assert lib.read_text() == before
