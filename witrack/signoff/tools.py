"""Presence check for the external EDA tools, so a missing one fails loudly up front
instead of surfacing later as an empty report that could be mistaken for a clean one."""
import os
import shutil
import sys

from witrack import WitrackError, cli


class ToolError(WitrackError, RuntimeError):
    """A tool is missing or did not produce its output (never a design-rule failure)."""


def require(*names: str) -> None:
    """Raise ToolError naming every tool in `names` that is not on PATH."""
    missing = [n for n in names if shutil.which(n) is None]
    if missing:
        raise ToolError(f"required tool(s) not on PATH: {', '.join(missing)}")


def make_env() -> dict[str, str]:
    """This process's environment for a make of its own (ORFS, a probe of a config, the bench's
    clone): without our make's MAKEFLAGS, whose jobserver and -j would otherwise reach it (ORFS
    then ran its stage targets in parallel and a stage asked for a file not written yet)."""
    return {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


if __name__ == "__main__":
    cli.run(lambda: require(*sys.argv[1:]))
