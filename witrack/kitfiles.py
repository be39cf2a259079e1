"""What the kit's DRC files state, rule by rule: name, figure and file line.

The rule table (witrack.rules) names, for each of its rules, the kit statement that confirms its
value. This module reads those statements from the kit in place ($PDK_ROOT is never copied):
the KLayout decks state each rule as an `output("...", "<name> : <text> : <figure>um")` call,
Magic's tech file as one statement of its drc section with the rule name in parentheses at the
end of its message. Figures come back in um (areas in um^2), so both compare with the table.
"""
from __future__ import annotations

import functools
import html
import re
from dataclasses import dataclass
from pathlib import Path

from witrack import WitrackError

FILES: dict[str, tuple[str, str]] = {
    "deck": ("deck", "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"),
    "magic": ("Magic", "sky130A/libs.tech/magic/sky130A.tech"),
    "lydrc": ("KLayout", "sky130A/libs.tech/klayout/drc/sky130A.lydrc"),
}
"""Kit files a rule may be confirmed by: key -> (label in messages, path relative to $PDK_ROOT).
`deck` is the sign-off deck; `lydrc` is the kit's other KLayout deck, which keeps the periphery
rules' own numbering and states a few rules the other two files do not."""


class KitFileError(WitrackError, ValueError):
    """A kit file that is missing or does not read as its kind of DRC file."""


@dataclass(frozen=True)
class Statement:
    """One rule statement of a kit file.

    line: first file line of the statement (Magic statements continue over several lines);
    name: the kit's rule name ("m1.2", "diff/tap.8", "licon.9+psdm.5a", spaces dropped);
    value: its figure in um (um^2 for areas), None when the statement states none (a containment
    or shape check); items: the layer names of a Magic statement, to tell its LV statement from
    the MV or SRAM one of the same name (empty for KLayout).
    """

    line: int
    name: str
    value: float | None
    items: frozenset[str]


def path_of(file: str, pdk: Path) -> Path:
    return pdk / FILES[file][1]


def where(file: str, line: int) -> str:
    """How a message names a kit line: label, file name and line ("Magic sky130A.tech line 4141")."""
    label, rel = FILES[file]
    return f"{label} {Path(rel).name} line {line}"


@functools.cache
def statements(file: str, pdk: Path) -> tuple[Statement, ...]:
    """Every rule statement of one kit file (read once per process: the files are static)."""
    path = path_of(file, pdk)
    try:
        text = path.read_text()
    except OSError as exc:
        raise KitFileError(f"{path}: cannot read kit file ({exc.strerror})") from None
    if file == "magic":
        return tuple(magic_statements(text, path))
    return tuple(klayout_statements(html.unescape(text) if path.suffix == ".lydrc" else text))


_OUTPUT = re.compile(r"""\.output\(\s*["']([^"']*)["']\s*,\s*["']([^"']*)["']\s*\)""")
_UM = re.compile(r"(\d*\.?\d+)\s*um")
_ONGRID = re.compile(r"\.ongrid\(\s*(\d*\.?\d+)\s*\)")


def klayout_statements(text: str) -> list[Statement]:
    """The `output` calls of a KLayout deck. The name is the message's text before its first
    colon (the deck's own rule name, e.g. "791_m1.4"; the first argument is only a category),
    the figure the last "<n>um" of the message; the grid checks state theirs only in the check
    itself (`nwell.ongrid(0.005)`). Commented-out checks do not count."""
    found = []
    for n, line in enumerate(text.splitlines(), 1):
        m = _OUTPUT.search(line)
        if m is None or line.lstrip().startswith("#"):
            continue
        message = m.group(2)
        figures = _UM.findall(message) or _ONGRID.findall(line[:m.start()])
        found.append(Statement(n, message.split(":")[0].strip(),
                               float(figures[-1]) if figures else None, frozenset()))
    return found


def magic_statements(text: str, path: Path) -> list[Statement]:
    """The statements of the drc section of a Magic tech file that `drc(full)` runs.

    Statements continue over lines ending in a backslash; `variants` lines switch the variants
    the statements after them belong to, and only those of (full), or of every variant ("*"),
    are what sign-off checks.
    """
    lines = text.splitlines()
    try:
        start = lines.index("drc")
        end = lines.index("end", start)
    except ValueError:
        raise KitFileError(f"{path}: no drc section") from None
    found, full, i = [], True, start + 1
    while i < end:
        first, stmt = i, lines[i].rstrip()
        while stmt.endswith("\\") and i + 1 < end:
            i += 1
            stmt = stmt[:-1] + " " + lines[i].strip()
        i += 1
        words = stmt.split()
        if words and words[0] == "variants":
            full = words[1] == "*" or "(full)" in words[1]
        elif words and full and not words[0].startswith("#"):
            s = _magic_statement(first + 1, stmt)
            if s is not None:
                found.append(s)
    return found


_DISTANCE_ARG = {"widespacing": 1}
"""Magic keywords whose rule distance is not their first number (widespacing: width, distance)."""


def _magic_statement(line: int, stmt: str) -> Statement | None:
    """One drc statement: `keyword layers... distance... "message (name)"`.

    Distances are in nm and areas (keyword `area`) in nm^2 (nwell.1 states 840 where the deck
    states 0.84um). A message without %d/%a states its own figure ("< 15.0um (LU.2)": the check
    itself is a generated layer); then that figure is the value.
    """
    head, quote, rest = stmt.partition('"')
    message = rest.split('"')[0]
    names = re.findall(r"\(([^()]*)\)", message)
    if not quote or not names:
        return None
    args = head.split()
    numbers = [k for k, a in enumerate(args) if a.isdigit()]
    layers = args[1:numbers[0]] if numbers else args[1:]
    items = frozenset(item for a in layers for item in a.split(","))
    if ("%d" in message or "%a" in message) and numbers:
        scale = 1e6 if args[0] == "area" else 1e3
        value: float | None = int(args[numbers[_DISTANCE_ARG.get(args[0], 0)]]) / scale
    else:
        figures = _UM.findall(message)
        value = float(figures[-1]) if figures else None
    return Statement(line, re.sub(r"\s+", "", names[-1]), value, items)
