"""A small Liberty reader: the group tree of a .lib file, enough to take numbers out of it.

The Verilog view takes its specify values from our Liberty; reading the file ourselves (about 100
lines) avoids a dependency for a file format we write ourselves in plain syntax. Supported:
groups `name (args) { ... }`, simple attributes `name : value ;`, complex attributes
`name (v, v, ...) ;`, /* */ and // comments, backslash line continuations. Anything else raises
a LibertyError with the line number.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    """The file is not Liberty as this reader understands it, or lacks what was asked for."""


@dataclass
class Group:
    """One Liberty group: its kind (`cell`, `pin`, `timing`, ...), its arguments, its simple and
    complex attributes (name -> list of values, in file order) and its subgroups."""
    kind: str
    args: list[str]
    attrs: dict[str, list[object]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def attr(self, key: str, default: object = None) -> object:
        """The last value of a simple attribute (a string), or default."""
        v = self.attrs.get(key)
        return v[-1] if v else default

    def sub(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str) -> "Group":
        gs = self.sub(kind, name)
        if len(gs) != 1:
            raise LibertyError(f"{self.kind} {self.name}: {len(gs)} {kind} groups named {name!r}")
        return gs[0]


_TOKEN = re.compile(r"""\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))""")


def _strip(text: str) -> str:
    """Comments and line continuations removed; newlines kept so line numbers stay right."""
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    return re.sub(r"\\\s*\n", " \n", text)


def _tokens(text: str):
    pos, line = 0, 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise LibertyError(f"line {line}: cannot read {text[pos:pos + 20]!r}")
        line += text.count("\n", pos, m.end())
        pos = m.end()
        q, p, w = m.groups()
        if q is not None:
            yield line, "str", q[1:-1]
        elif p is not None:
            yield line, p, p
        elif w is not None:
            yield line, "str", w


def parse(text: str) -> Group:
    """The top group (normally `library`) of Liberty text."""
    toks = list(_tokens(_strip(text)))
    i = 0

    def expect(kind: str):
        nonlocal i
        if i >= len(toks) or toks[i][1] != kind:
            at = toks[i] if i < len(toks) else (toks[-1][0] if toks else 0, "end", "end of file")
            raise LibertyError(f"line {at[0]}: expected {kind!r}, found {at[2]!r}")
        i += 1
        return toks[i - 1]

    def values() -> list[str]:
        nonlocal i
        expect("(")
        out = []
        while toks[i][1] != ")":
            if toks[i][1] == ",":
                i += 1
                continue
            out.append(expect("str")[2])
        i += 1
        return out

    def body(g: Group):
        nonlocal i
        while i < len(toks) and toks[i][1] != "}":
            name = expect("str")[2]
            if toks[i][1] == ":":
                i += 1
                val = expect("str")[2]
                if i < len(toks) and toks[i][1] == ";":
                    i += 1
                g.attrs.setdefault(name, []).append(val)
            elif toks[i][1] == "(":
                args = values()
                if i < len(toks) and toks[i][1] == "{":
                    i += 1
                    child = Group(name, args)
                    body(child)
                    expect("}")
                    g.groups.append(child)
                else:
                    if i < len(toks) and toks[i][1] == ";":
                        i += 1
                    g.attrs.setdefault(name, []).append(args)
            else:
                raise LibertyError(f"line {toks[i][0]}: unexpected {toks[i][2]!r} after {name}")

    root = Group("", [])
    body(root)
    if i != len(toks) or len(root.groups) != 1:
        raise LibertyError("expected exactly one top-level group")
    return root.groups[0]


def read(path: Path | str) -> Group:
    p = Path(path)
    if not p.exists():
        raise LibertyError(f"{p}: no such Liberty file")
    try:
        return parse(p.read_text())
    except LibertyError as e:
        raise LibertyError(f"{p}: {e}") from None


def floats(s: str) -> list[float]:
    return [float(x) for x in s.replace(",", " ").split()]


def table(g: Group) -> list[list[float]]:
    """The values of a table group (cell_rise, rise_constraint, ...) as rows."""
    v = g.attrs.get("values")
    if not v:
        raise LibertyError(f"{g.kind}: no values")
    return [floats(s) for s in v[-1]]


def mid(g: Group) -> float:
    """The table's middle point (middle row, middle column): one representative value."""
    rows = table(g)
    r = rows[len(rows) // 2] if len(rows) > 1 else rows[0]
    return r[len(r) // 2]


def time_unit_ns(lib: Group) -> float:
    """How many ns one Liberty time unit is."""
    u = str(lib.attr("time_unit", "1ns"))
    m = re.fullmatch(r"\s*([0-9.]+)\s*(ns|ps)\s*", u)
    if not m:
        raise LibertyError(f"time_unit {u!r} not understood")
    return float(m.group(1)) * (1.0 if m.group(2) == "ns" else 1e-3)
