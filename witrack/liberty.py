"""The one Liberty reader of witrack: groups, attributes and NLDM tables, for the Verilog view,
comparisons and datasheets.

The kit's hs Liberty is 72 MB; parsing all of it into Python objects takes far longer than the
few cells we compare with, so `read_cell` finds one `cell (...)` group by text search and
parses only that group (plus the library header, for units, slew thresholds and templates).
Our own Liberty is small, so `read` parses it whole (the Verilog view needs every cell).
Supported: groups `name (args) { ... }`, simple attributes `name : value ;` (the last one of a
name wins), complex attributes `name (v, v, ...) ;`, /* */ comments, backslash line
continuations; anything else raises a LibertyError.
"""
from __future__ import annotations

import bisect
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from witrack import WitrackError


class LibertyError(WitrackError, ValueError):
    """The text is not Liberty as this reader understands it, or lacks what was asked for.
    A ValueError so that callers written before it existed still catch it."""


@dataclass
class Group:
    """A Liberty group `kind (args) { attrs; groups }`; complex attributes (values, index_1)
    are stored as lists of their arguments."""
    kind: str
    args: list[str]
    attrs: dict[str, object] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def all(self, kind: str, name: str | None = None) -> list["Group"]:
        """The subgroups of a kind (and, if given, a name): an empty list, not an error, so
        that callers can tell "none" apart and word their own message."""
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def get(self, kind: str, name: str) -> "Group":
        for g in self.groups:
            if g.kind == kind and g.name == name:
                return g
        raise KeyError(f"no {kind} ({name}) in {self.kind} ({self.name})")


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def _tokens(text: str):
    pos, n = 0, len(text)
    while pos < n:
        m = TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise LibertyError(f"Liberty syntax error near {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1) or m.group(4):
            continue
        if m.group(2):
            yield ("str", m.group(2)[1:-1])
        elif m.group(3):
            yield ("p", m.group(3))
        elif m.group(5):
            yield ("id", m.group(5))


def parse(text: str) -> Group:
    """Parse one Liberty group (the text must start with it)."""
    toks = list(_tokens(text))
    i = 0

    def expect(v):
        nonlocal i
        if toks[i] != ("p", v):
            raise LibertyError(f"Liberty: expected {v!r}, got {toks[i]!r}")
        i += 1

    def args():
        nonlocal i
        expect("(")
        out = []
        while toks[i] != ("p", ")"):
            if toks[i] != ("p", ","):
                out.append(toks[i][1])
            i += 1
        i += 1
        return out

    def group(kind, a):
        nonlocal i
        g = Group(kind, a)
        expect("{")
        while toks[i] != ("p", "}"):
            name = toks[i][1]
            i += 1
            if toks[i] == ("p", ":"):
                i += 1
                g.attrs[name] = toks[i][1]
                i += 1
                if i < len(toks) and toks[i] == ("p", ";"):
                    i += 1
            else:
                a2 = args()
                if toks[i] == ("p", "{"):
                    g.groups.append(group(name, a2))
                else:
                    g.attrs[name] = a2
                    if toks[i] == ("p", ";"):
                        i += 1
        i += 1
        return g

    kind = toks[0][1]
    i = 1
    return group(kind, args())


def _block(text: str, start: int) -> str:
    """The text of the group starting at `start`, up to its matching closing brace."""
    j = text.index("{", start)
    depth = 0
    for k in range(j, len(text)):
        c = text[k]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return text[start:k + 1]
    raise LibertyError("unbalanced braces in Liberty text")


@lru_cache(maxsize=8)
def _text(path: Path) -> str:
    if not path.exists():
        raise FileNotFoundError(f"Liberty file not found: {path}")
    return path.read_text()


@lru_cache(maxsize=8)
def read_header(path: Path) -> Group:
    """The library group with its attributes and templates, without the cells."""
    t = _text(path)
    first = re.search(r"^\s*cell\s*\(", t, re.M)
    head = t[:first.start()] if first else t
    return parse(head + "\n}")   # close the library group the cells would have continued


def read_cell(path: Path, cell: str) -> Group:
    """One cell group of a Liberty file; a clear error if the cell is not in it."""
    t = _text(path)
    m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', t, re.M)
    if not m:
        raise KeyError(f"cell {cell} not in {path}")
    return parse(_block(t, m.start()).lstrip())


def read(path: Path | str) -> Group:
    """The whole library group of a Liberty file. Not cached, unlike `_text`: callers (tests)
    write and read altered copies, and our own Liberty parses in well under a second."""
    p = Path(path)
    if not p.exists():
        raise LibertyError(f"{p}: no such Liberty file")
    try:
        return parse(p.read_text())
    except LibertyError as e:
        raise LibertyError(f"{p}: {e}") from None


def cell_names(path: Path) -> list[str]:
    return re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', _text(path), re.M)


def floats(v) -> list[float]:
    """A Liberty index or values attribute as a flat list of floats."""
    parts = v if isinstance(v, list) else [v]
    return [float(x) for p in parts for x in str(p).replace("\\", " ").split(",") if x.strip()]


def mid(g: Group) -> float:
    """The middle point (middle row, middle column) of a table group's values: the one
    representative number the Verilog specify block takes, needing no template."""
    v = g.attrs.get("values")
    if v is None:
        raise LibertyError(f"{g.kind}: no values")
    rows = [floats(r) for r in (v if isinstance(v, list) else [v])]
    r = rows[len(rows) // 2]
    return r[len(r) // 2]


def time_unit_ns(lib: Group) -> float:
    """How many ns one Liberty time unit is (Liberty's default is 1ns)."""
    u = str(lib.attrs.get("time_unit", "1ns"))
    m = re.fullmatch(r"\s*([0-9.]+)\s*(ns|ps)\s*", u)
    if not m:
        raise LibertyError(f"time_unit {u!r} not understood")
    return float(m.group(1)) * (1.0 if m.group(2) == "ns" else 1e-3)


@dataclass
class Table:
    """A 1-D or 2-D table with its variables named (from the template)."""
    variables: list[str]
    index: list[list[float]]
    values: list[list[float]]

    def at(self, **point: float) -> float:
        """Bilinear (or linear) interpolation at the named variables; extrapolates linearly
        from the edge cells outside the index range."""
        coords = [point[v] for v in self.variables]
        if not self.index:
            return self.values[0][0]
        if len(self.index) == 1:
            return _lin(self.index[0], self.values[0], coords[0])
        x, y = coords
        rows = [_lin(self.index[1], row, y) for row in self.values]
        return _lin(self.index[0], rows, x)


def _lin(xs: list[float], ys: list[float], x: float) -> float:
    if len(xs) == 1:
        return ys[0]
    k = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    x0, x1 = xs[k], xs[k + 1]
    return ys[k] + (ys[k + 1] - ys[k]) * (x - x0) / (x1 - x0)


def table(g: Group, header: Group) -> Table:
    """A table group (cell_rise, rise_power, ...) with the variables of its template."""
    tpl = g.name
    if tpl == "scalar":
        return Table([], [], [floats(g.attrs["values"])])
    kinds = ("lu_table_template", "power_lut_template")
    t = next((h for h in header.groups if h.kind in kinds and h.name == tpl), None)
    if t is None:
        raise KeyError(f"template {tpl} not in the library header")
    variables = [t.attrs[k] for k in ("variable_1", "variable_2") if k in t.attrs]
    index = [floats(g.attrs.get(f"index_{k + 1}", t.attrs.get(f"index_{k + 1}")))
             for k in range(len(variables))]
    vals = floats(g.attrs["values"])
    if len(variables) == 1:
        rows = [vals]
    else:
        n = len(index[1])
        rows = [vals[r * n:(r + 1) * n] for r in range(len(index[0]))]
    if len(rows) != (len(index[0]) if len(variables) == 2 else 1):
        raise ValueError(f"table {g.kind} ({tpl}): {len(vals)} values do not fit its index")
    return Table(variables, index, rows)
