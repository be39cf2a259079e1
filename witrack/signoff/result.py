"""Atomic result files and tool invocation shared by all checks."""
import json
import os
import subprocess
import tempfile
from pathlib import Path

from .tools import ToolError


def atomic_path(path: Path) -> Path:
    """A temp name beside `path`, keeping its suffix (tools pick the format by it); rename it over `path` only once it is complete, so an
    interrupted run never leaves a file that looks like a finished result."""
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.stem}.", suffix=f".tmp{path.suffix}", dir=path.parent)
    os.close(fd)
    os.chmod(tmp, 0o644)
    return Path(tmp)


def write_json(path: Path, data: dict) -> dict:
    tmp = atomic_path(path)
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    tmp.replace(path)
    return data


def run(cmd: list[str], tool: str, what: str, cwd: Path) -> str:
    """Run a tool with no stdin; return stdout+stderr. A non-zero exit is a ToolError
    naming tool and subject (several of these tools also exit 0 on failure, so callers
    still verify that the expected output appeared).

    No time limit: every script we hand a tool ends by itself (no stdin to wait on, no loop
    without a count), so a run that does not end is a defect to find, not a wait to cut short
    at a figure that depends on how loaded the machine is."""
    p = subprocess.run(cmd, cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = p.stdout + p.stderr
    if p.returncode != 0:
        raise ToolError(f"{tool} failed (exit {p.returncode}) on {what}:\n{log[-3000:]}")
    return log
