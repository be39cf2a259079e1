"""Runs repeat on any machine (witrack.repeatable): no time limit in seconds and no test on wall
time, no machine path in a committed file, no kit folder this machine lacks, and every ORFS
design config with its seed, thread count and route iteration limit. Each check is shown to
refuse a fault planted in a copy."""
import shutil

import pytest

from witrack import ROOT, block, kit, repeatable as R, synth

FILES = R.committed()


def test_no_time_limit_and_no_test_on_wall_time():
    assert R.time_limits(FILES) == []


def test_a_planted_time_limit_is_refused(tmp_path):
    src = (ROOT / "witrack/block.py").read_text()
    call = "capture_output=True, text=True)"
    assert call in src
    bad = tmp_path / "witrack" / "block.py"
    bad.parent.mkdir()
    bad.write_text(src.replace(call, "capture_output=True, text=True, " + "time" + "out=900)", 1))
    found = R.time_limits([bad], tmp_path)
    assert len(found) == 1 and found[0].startswith("witrack/block.py:") and "900" in found[0], found


def test_a_test_timing_itself_is_refused(tmp_path):
    bad = tmp_path / "tests" / "test_fast.py"
    bad.parent.mkdir()
    clock = "time." + "monotonic()"        # spelt apart: this file must pass the check itself
    bad.write_text(f"import time\n\ndef test_fast():\n    t0 = {clock}\n    assert {clock} - t0 < 60\n")
    found = R.time_limits([bad], tmp_path)
    assert [f.split(":")[1] for f in found] == ["4", "5"], found


def test_no_committed_file_names_a_machine_path():
    assert R.machine_paths(FILES) == []


def test_the_machine_roots_include_the_kit_and_this_checkout():
    roots = R.machine_roots()
    assert str(kit.pdk_root()).rstrip("/") in roots and str(ROOT) in roots, roots


def test_a_report_with_an_absolute_kit_path_is_refused(tmp_path):
    report = tmp_path / "reports" / "tdc.md"
    report.parent.mkdir()
    text = (ROOT / "reports/tdc.md").read_text()
    assert "$PDK_ROOT/" in text, "reports/tdc.md names its models relative to $PDK_ROOT"
    report.write_text(text.replace("$PDK_ROOT", str(kit.pdk_root()), 1))
    found = R.machine_paths([report], tmp_path)
    assert len(found) == 1 and found[0].startswith("reports/tdc.md:"), found
    assert str(kit.pdk_root()).rstrip("/") in found[0]


def test_kit_paths_are_shown_relative_to_their_variable():
    assert kit.shown(kit.pdk() / "libs.tech/combined/sky130.lib.spice") == \
        "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
    assert kit.shown(kit.lef("hs")) == "$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef"


def test_every_kit_folder_the_code_names_exists():
    assert R.kit_folders(FILES) == []


def test_a_kit_folder_this_machine_lacks_is_refused(tmp_path):
    bad = tmp_path / "witrack" / "lookup.py"
    bad.parent.mkdir()
    ref, call = "libs." + "ref/sky130_fd_sc_nokit", "platform" + '("nokit")'   # spelt apart, as above
    bad.write_text(f'HS = "sky130A/{ref}/lib"\nP = kit.{call}\n')
    found = R.kit_folders([bad], tmp_path)
    assert [f.split(":")[1] for f in found] == ["1", "2"], found


def test_a_missing_kit_variable_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(Exception, match="PDK_ROOT is not set"):
        kit.pdk()


def test_the_flow_configs_are_the_ones_the_flows_run():
    used = {block.DEMO.config, *(f.config for f in synth.FLAVOURS.values())}
    assert set(R.flow_configs()) == used


@pytest.mark.parametrize("config", R.flow_configs(), ids=lambda p: str(p.relative_to(ROOT)))
def test_every_flow_config_fixes_seed_threads_and_route_iterations(config):
    got = R.flow_settings(config)
    assert set(got) == set(R.FLOW_SETTINGS), got
    assert R.flow_config_problems(config) == []


def planted(tmp_path, old: str, new: str) -> list[str]:
    """The demo config's problems after blocks/flow.mk, in a copy of blocks/, had `old` replaced."""
    shutil.copytree(ROOT / "blocks", tmp_path / "blocks")
    flow = tmp_path / "blocks" / "flow.mk"
    assert old in flow.read_text()
    flow.write_text(flow.read_text().replace(old, new))
    return R.flow_config_problems(tmp_path / "blocks" / "demo" / "config.mk", tmp_path)


def test_a_flow_config_without_the_seed_is_refused(tmp_path):
    found = planted(tmp_path, "export OR_SEED", "# export OR_SEED")
    assert len(found) == 1 and "OR_SEED is not set" in found[0], found


def test_a_flow_config_without_flow_mk_is_refused(tmp_path):
    shutil.copytree(ROOT / "blocks", tmp_path / "blocks")
    cfg = tmp_path / "blocks" / "demo" / "config.mk"
    cfg.write_text(cfg.read_text().replace("include $(WITRACK_ROOT)/blocks/flow.mk\n", ""))
    found = R.flow_config_problems(cfg, tmp_path)
    assert sorted(f.split(": ")[1].split()[0] for f in found) == sorted(R.FLOW_SETTINGS), found


def test_threads_taken_from_the_machine_are_refused(tmp_path):
    found = planted(tmp_path, "export NUM_CORES = 2", "export NUM_CORES = $(shell nproc)")
    assert len(found) == 1 and "NUM_CORES = '$(shell nproc)'" in found[0], found


def test_threads_from_the_environment_are_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("NUM_CORES", "2")
    found = planted(tmp_path, "export NUM_CORES = 2", "")
    assert len(found) == 1 and "origin: environment" in found[0], found


def test_the_flow_passes_no_thread_count_of_its_own():
    """NUM_CORES on ORFS's command line would override the config's."""
    src = (ROOT / "witrack/block.py").read_text()
    assert "NUM_CORES=" not in src and "OR_SEED=" not in src
