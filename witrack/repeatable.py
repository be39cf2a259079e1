"""What makes a run repeat on any machine, checked on the committed tree.

A check that passes on one machine and fails on a loaded or differently laid-out one tells
nothing about the library. So:
- no limit in seconds: a run ends by its counts (iterations, steps, retries), and a test never
  passes or fails on wall time (`make bench` measures speed: reports/runtime.md);
- no path of this machine in a committed file: kit files are named relative to $PDK_ROOT or
  $FLOW_HOME (witrack.kit.shown), so a report regenerated elsewhere is the same file;
- every ORFS design config fixes its seed and thread count (blocks/flow.mk), evaluated by make as
  ORFS evaluates it, so a routed block does not depend on `nproc`;
- every kit folder the code names exists under $PDK_ROOT or $FLOW_HOME here.

Each check takes the files (or config) to look at, so that a test can plant a fault in a copy.

    python -m witrack.repeatable     # all checks on the committed tree; exit 1 naming each finding
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from collections.abc import Iterable
from pathlib import Path

from witrack import ROOT, cli, kit
from witrack.signoff.tools import make_env

# spelt so that this file holds no match of its own patterns
TIME_LIMIT = re.compile(r"\btime[o]ut\b|\bTime[o]utExpired\b", re.I)
"""A time limit in any language: Python's keyword and exception, the shell's command, Tcl's
and make's variables of that name."""
WALL_CLOCK = re.compile(r"\btime\.(monotonic|perf_counter|time)\b|\bdatetime\.now\b")
"""A reading of the wall clock: the code may print one as progress, a test has no use for it."""
FLOW_SETTINGS = ("OR_SEED", "NUM_CORES", "DETAILED_ROUTE_END_ITERATION")
"""ORFS variables every design config must fix to a whole number (blocks/flow.mk)."""
KIT_FOLDER = re.compile(r"libs\.ref/(sky130_[a-z0-9_]+)(?![\w{])|platforms/([a-z0-9_]+)(?![\w{])"
                        r"|platform\([\"']([a-z0-9_]+)[\"']\)")
"""A kit folder named in code: a kit library, an ORFS platform (a name built at run time, from
an f-string, is not read here)."""


def committed(root: Path = ROOT) -> list[Path]:
    """The tree's committed files (git's index), as paths under `root`."""
    out = subprocess.run(["git", "ls-files", "-z"], cwd=root, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True, check=True).stdout
    return [root / p for p in out.split("\0") if p]


def _lines(path: Path) -> Iterable[tuple[int, str]]:
    try:
        text = path.read_text()
    except (UnicodeDecodeError, IsADirectoryError):
        return ()          # a binary file (none is committed today) holds no source line
    return enumerate(text.splitlines(), 1)


def _where(path: Path, root: Path, n: int) -> str:
    return f"{path.relative_to(root) if path.is_relative_to(root) else path}:{n}"


def time_limits(files: Iterable[Path], root: Path = ROOT) -> list[str]:
    """Every time limit in the files, and every wall-clock reading in a test."""
    found = []
    for f in files:
        rel = f.relative_to(root) if f.is_relative_to(root) else f
        is_test = f.suffix == ".py" and rel.parts[:1] == ("tests",)
        for n, line in _lines(f):
            if TIME_LIMIT.search(line):
                found.append(f"{_where(f, root, n)}: a time limit: {line.strip()}")
            elif is_test and WALL_CLOCK.search(line):
                found.append(f"{_where(f, root, n)}: a test reads the wall clock: {line.strip()}")
    return found


def machine_roots() -> list[str]:
    """Folders of this machine that no committed file may name: the kit, the flow, the Python
    the kit's scripts run with, the user's home and this checkout."""
    roots = {os.environ.get(v, "") for v in ("PDK_ROOT", "FLOW_HOME", "HOME")}
    exe = os.environ.get("PYTHON_EXE")
    if exe:
        roots.add(str(Path(exe).parent.parent))
    roots.add(str(ROOT))
    return sorted({r.rstrip("/") for r in roots if r.startswith("/") and r.rstrip("/")})


def machine_paths(files: Iterable[Path], root: Path = ROOT, roots: list[str] | None = None) -> list[str]:
    """Every line of the files that names a folder of this machine."""
    pats = [(r, re.compile(re.escape(r) + r"(?![\w.-])")) for r in (roots or machine_roots())]
    found = []
    for f in files:
        for n, line in _lines(f):
            for r, pat in pats:
                if pat.search(line):
                    found.append(f"{_where(f, root, n)}: names {r} (write it relative to its variable, "
                                 f"e.g. $PDK_ROOT/...): {line.strip()[:160]}")
    return found


def flow_settings(config: Path, root: Path = ROOT) -> dict[str, tuple[str, str, str]]:
    """FLOW_SETTINGS as ORFS reads them from a design config: make evaluates the config with its
    includes (WITRACK_ROOT pointing at `root`), before the flow's defaults would fill a gap.
    Each as (origin, text as written, value): a number make computes ($(shell nproc)) has a
    value, but the text shows where it came from."""
    probe = "".join(f"$(info {v}|$(origin {v})|$(value {v})|$({v}))" for v in FLOW_SETTINGS)
    p = subprocess.run(["make", "--no-print-directory", "-s", "-f", str(config), "-f", "-",
                        f"WITRACK_ROOT={root}", "witrack-probe"], input=probe + "\nwitrack-probe: ;\n",
                       capture_output=True, text=True, env=make_env())
    if p.returncode != 0:
        raise ValueError(f"{config}: make cannot read it: {p.stderr.strip()}")
    return {m[0]: (m[1], m[2].strip(), m[3].strip())
            for m in re.findall(r"^(\w+)\|([^|]*)\|([^|]*)\|(.*)$", p.stdout, re.M)}


def flow_config_problems(config: Path, root: Path = ROOT) -> list[str]:
    """Each of FLOW_SETTINGS that the config leaves unset, takes from outside (the environment,
    a command line) or sets to other than a whole number written as such."""
    name = config.relative_to(root) if config.is_relative_to(root) else config
    out = []
    for v, (origin, text, value) in flow_settings(config, root).items():
        if origin not in ("file", "override"):
            out.append(f"{name}: {v} is not set by the config (origin: {origin}; include blocks/flow.mk)")
        elif not (re.fullmatch(r"\d+", text) and text == value):
            out.append(f"{name}: {v} = {text!r}, not a whole number written in the config")
    return out


def flow_configs(root: Path = ROOT) -> list[Path]:
    """Every ORFS design config of the tree: the files the flows are given as DESIGN_CONFIG."""
    return sorted((root / "blocks").glob("*/config*.mk"))


def kit_folders(files: Iterable[Path], root: Path = ROOT) -> list[str]:
    """Every kit folder the code names (libs.ref/<library>, platforms/<platform>) that this
    machine does not have under $PDK_ROOT/sky130A or $FLOW_HOME."""
    found = []
    for f in files:
        if f.suffix not in (".py", ".mk", ".tcl") and f.name != "Makefile":
            continue
        for n, line in _lines(f):
            for lib, plat, call in KIT_FOLDER.findall(line):
                where = kit.pdk() / "libs.ref" / lib if lib else kit.platform(plat or call)
                if not where.is_dir():
                    found.append(f"{_where(f, root, n)}: names {kit.shown(where)}, which this machine "
                                 f"does not have: {line.strip()[:160]}")
    return found


def problems(root: Path = ROOT) -> list[str]:
    files = committed(root)
    return (time_limits(files, root) + machine_paths(files, root) + kit_folders(files, root)
            + [p for c in flow_configs(root) for p in flow_config_problems(c, root)])


def main() -> int:
    found = problems()
    for p in found:
        print(p, file=sys.stderr)
    print(f"repeatable: {len(found)} finding(s)")
    return 1 if found else 0


if __name__ == "__main__":
    cli.run(main)
