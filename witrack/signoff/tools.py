"""Presence check for the external EDA tools, so a missing one fails loudly up front
instead of surfacing later as an empty report that could be mistaken for a clean one."""
import shutil

from witrack import WitrackError


class ToolError(WitrackError, RuntimeError):
    """A tool is missing or did not produce its output (never a design-rule failure)."""


def require(*names: str) -> None:
    """Raise ToolError naming every tool in `names` that is not on PATH."""
    missing = [n for n in names if shutil.which(n) is None]
    if missing:
        raise ToolError(f"required tool(s) not on PATH: {', '.join(missing)}")
