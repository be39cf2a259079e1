"""reports/unmet.md: the one list of every target of an issue that is not met yet.

The file holds tables with the columns | issue | figure | target | measured | source |. Rows of
the section "Written by hand" are the integrator's. A generated section lies between the markers

    <!-- begin generated: NAME -->  ...  <!-- end generated: NAME -->

and is rewritten only by its generator (write_section), from measured figures, so its rows
cannot go stale; whatever lies outside the markers is kept byte for byte. Every table row of the
file counts, wherever it stands: `make release` refuses while there is any, and a row that is
not five non-empty cells is an error, not a row to overlook.

    python -m witrack.unmet [--file F]   # the rows (make test prints them at its end)

witrack.release refuses with these rows.
"""
from __future__ import annotations

import argparse
import re
from dataclasses import astuple, dataclass
from pathlib import Path

from witrack import ROOT, cli

PATH = ROOT / "reports" / "unmet.md"
COLUMNS = ("issue", "figure", "target", "measured", "source")
HEADER = "| " + " | ".join(COLUMNS) + " |\n|" + "---|" * len(COLUMNS)


@dataclass(frozen=True)
class Row:
    issue: str
    figure: str
    target: str
    measured: str
    source: str

    def line(self) -> str:
        return "| " + " | ".join(astuple(self)) + " |"

    def __str__(self) -> str:
        return f"issue {self.issue}: {self.figure}: target {self.target}, measured {self.measured} ({self.source})"


def parse(path: Path = PATH) -> list[Row]:
    """Every table row of the file, in order (header and separator lines excepted)."""
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.lstrip().startswith("|"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if tuple(c.lower() for c in cells) == COLUMNS or all(re.fullmatch(r":?-+:?", c) for c in cells):
            continue
        if len(cells) != len(COLUMNS) or not all(cells):
            raise ValueError(f"{path}:{n}: a row needs {len(COLUMNS)} non-empty cells "
                             f"({', '.join(COLUMNS)}): {line!r}")
        rows.append(Row(*cells))
    return rows


def markers(name: str) -> tuple[str, str]:
    return f"<!-- begin generated: {name} -->", f"<!-- end generated: {name} -->"


def write_section(path: Path, name: str, rows: list[Row], out: Path | None = None) -> None:
    """Replace the rows of generated section `name` (the section is appended if the file has
    none yet); the rest of the file is left as it is. Written to `out` (default: in place)."""
    begin, end = markers(name)
    body = "\n".join([begin, HEADER, *(r.line() for r in rows), end])
    text = path.read_text()
    if begin in text:
        i, j = text.index(begin), text.index(end, text.index(begin)) + len(end)
        text = text[:i] + body + text[j:]
    else:
        text = text.rstrip("\n") + f"\n\n## Generated: {name}\n\n{body}\n"
    out = out or path
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


def show(path: Path = PATH) -> str:
    rows = parse(path)
    head = f"Unmet figures ({path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}): {len(rows)} row(s)"
    return "\n".join([head, *(f"  - {r}" for r in rows)])


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="witrack.unmet", description=__doc__.splitlines()[0])
    ap.add_argument("--file", type=Path, default=PATH)
    print(show(ap.parse_args(argv).file))
    return 0


if __name__ == "__main__":
    cli.run(main)
