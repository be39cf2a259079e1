"""How every witrack command ends: its exit code, or on bad input one line naming the cause.

A traceback buries the cause under the call stack of the program that found it; the person who
typed `witrack build nosuchcell` or broke a rule in the table needs only the last line. Errors
of the kinds below carry a message that names the cause (file and line where known), so the
command prints it alone and exits 1. Any other exception is a defect of witrack itself and keeps
its traceback.
"""
from __future__ import annotations

import sys
from collections.abc import Callable
from pathlib import Path

from witrack import WitrackError

EXPECTED = (WitrackError, OSError)
"""Bad input and failing tools (our own errors), and files that cannot be read or written."""


def message(exc: BaseException) -> str:
    """The one line: our errors' own message; for a file error, the file and the system's reason."""
    if isinstance(exc, OSError) and not isinstance(exc, WitrackError) and exc.filename:
        return f"{exc.filename}: {exc.strerror or exc}"
    return str(exc).splitlines()[0] if str(exc) else type(exc).__name__


def run(main: Callable[[], int | None], prog: str | None = None) -> None:
    """Call a command's main() and exit with its code; bad input exits 1 with one line on stderr.
    A tool's log that follows the first line of a message (a ToolError's tail) is kept below it."""
    spec = getattr(sys.modules["__main__"], "__spec__", None)
    name = prog or (spec.name.removesuffix(".__main__") if spec else Path(sys.argv[0]).name)
    try:
        code = main()
    except EXPECTED as exc:
        lines = str(exc).splitlines()
        print(f"{name}: {message(exc)}", file=sys.stderr)
        if isinstance(exc, WitrackError) and len(lines) > 1:
            print("\n".join(lines[1:]), file=sys.stderr)
        sys.exit(1)
    sys.exit(code or 0)
