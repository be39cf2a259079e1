"""The one Liberty-expression evaluator: the `function`, `three_state`, `when` and ff-group
strings of a cell script are Liberty syntax, and every bench (Liberty, energy, logic check) and
view derives its stimuli from them here, so two readers cannot disagree about `A&!B'`.

Syntax: pins and the constants 0 / 1; `!x` and `x'` (not), `^` (xor), `&` or `*` (and), `|` or
`+` (or), parentheses; precedence not, xor, and, or. `signal` reads a clocked_on, clear or
preset string, which must be one pin or its inverse.
"""
from __future__ import annotations

import re

_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def evaluate(expr: str, values: dict[str, int]) -> int:
    """Value (0/1) of a Liberty expression (! ' & * | + ^, parentheses, constants)."""
    toks = [t for t in _TOK.findall(expr) if any(t)]
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else ("", "", "")

    def atom() -> int:
        nonlocal pos
        name, const, op = peek()
        pos += 1
        if op == "!":
            v = 1 - atom()
        elif op == "(":
            v = orx()
            if peek()[2] != ")":
                raise ValueError(f"unbalanced parentheses in {expr!r}")
            pos += 1
        elif name:
            if name not in values:
                raise ValueError(f"{expr!r}: no value for {name}")
            v = values[name]
        elif const:
            v = int(const)
        else:
            raise ValueError(f"bad token {op!r} in {expr!r}")
        while peek()[2] == "'":
            pos += 1
            v = 1 - v
        return v

    def xorx() -> int:
        nonlocal pos
        v = atom()
        while peek()[2] == "^":
            pos += 1
            v ^= atom()
        return v

    def andx() -> int:
        nonlocal pos
        v = xorx()
        while peek()[2] in ("&", "*"):
            pos += 1
            v &= xorx()
        return v

    def orx() -> int:
        nonlocal pos
        v = andx()
        while peek()[2] in ("|", "+"):
            pos += 1
            v |= andx()
        return v

    v = orx()
    if pos != len(toks):
        raise ValueError(f"trailing tokens in {expr!r}")
    return v


def support(expr: str) -> list[str]:
    return sorted({t[0] for t in _TOK.findall(expr) if t[0]})


def signal(liberty: str) -> tuple[str, bool]:
    """A clock/clear/preset expression that must be a pin or its inverse: (pin, active_low)."""
    m = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*('?)\s*", liberty)
    if not m or (m.group(1) and m.group(3)):
        raise ValueError(f"{liberty!r}: only a pin or its inverse is supported here")
    return m.group(2), bool(m.group(1) or m.group(3))


def when(vec: dict[str, int]) -> str:
    """A state as a Liberty `when` string: A&!B for A=1, B=0."""
    return "&".join(p if v else f"!{p}" for p, v in vec.items())
