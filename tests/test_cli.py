"""Bad input gets one line, not a traceback (witrack.cli): the cause, file and line where known,
and a non-zero exit, with nothing written that could pass for a result."""
import os
import subprocess
import sys

from witrack import ROOT


def witrack(*args: str, env: dict | None = None) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "witrack", *args], cwd=ROOT, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, env=env)


def one_line(p: subprocess.CompletedProcess) -> str:
    assert p.returncode != 0, p.stdout
    assert "Traceback" not in p.stderr, p.stderr
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1, p.stderr
    return lines[0]


def test_unknown_cell_is_one_line(tmp_path):
    line = one_line(witrack("build", "nosuchcell", "--out", str(tmp_path / "gds")))
    assert line == "witrack: no cell 'nosuchcell': there is no cell script cells/nosuchcell.py"
    assert not (tmp_path / "gds").exists()


def test_a_rule_that_is_no_number_names_file_and_line(tmp_path):
    text = (ROOT / "rules/sky130.yaml").read_text().splitlines()
    n = next(i for i, l in enumerate(text) if l.startswith("poly.2:"))
    text[n] = "poly.2: abc"
    bad = tmp_path / "sky130.yaml"
    bad.write_text("\n".join(text) + "\n")
    line = one_line(witrack("build", "inv_1", "--rules", str(bad), "--out", str(tmp_path / "gds")))
    assert line == f"witrack: {bad}:{n + 1}: rule 'poly.2' must be a number in um, got 'abc'"
    assert not (tmp_path / "gds").exists()


def verify(env: dict) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "witrack.signoff.verify"], cwd=ROOT, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, env=env)


def test_a_kit_folder_that_is_not_there_is_one_line(tmp_path):
    line = one_line(verify({**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}))
    assert line.endswith("sky130A_mr.drc: cannot read kit file (No such file or directory)") and "nokit" in line, line


def test_an_unset_kit_variable_is_one_line():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    assert one_line(verify(env)).startswith("witrack.signoff.verify: PDK_ROOT is not set")


def test_a_missing_tool_is_named(tmp_path):
    env = {**os.environ, "PATH": str(tmp_path)}
    p = witrack("signoff", "drc_magic", "--lib", "wt333", "--cell", "wt333__inv_1", env=env)
    line = one_line(p)
    assert line.startswith("witrack: ") and "magic" in line, line


def test_a_usage_error_is_one_line():
    assert one_line(witrack("nokit")).startswith("usage: witrack")
