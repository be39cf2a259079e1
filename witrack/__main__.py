"""witrack command line: build | retarget | site-lef | lef | signoff."""
from __future__ import annotations

import sys

from witrack import cli


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    cmds = ("build", "retarget", "site-lef", "lef", "signoff")
    if not argv or argv[0] not in cmds:
        print(f"usage: witrack {{{'|'.join(cmds)}}} ...", file=sys.stderr)
        return 2
    cmd, rest = argv[0], argv[1:]
    if cmd == "build":
        from witrack.cells import main as run
    elif cmd == "retarget":
        from witrack.retarget import main as run
    elif cmd == "signoff":
        from witrack.signoff.__main__ import main as run
    else:
        from pathlib import Path

        from witrack import ROOT, rules, template, views

        name, out = rest
        t = template.load(name, rules.load())
        text = views.site_lef(t) if cmd == "site-lef" else \
            views.library_lef(t, ROOT / "build" / name / "gds", ROOT / "cells")
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(text)
        print(out)
        return 0
    return run(rest)


if __name__ == "__main__":
    cli.run(main, "witrack")
