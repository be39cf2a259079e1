"""Liberty boolean functions (function, next_state, clear, three_state, when), read by the
verifier itself: it derives every arc and its sensitising states from these strings, never
from the characteriser's own expression evaluator, so a wrong arc there cannot hide here.

Grammar (Liberty reference): `!x` and `x'` invert, then `^`, then `&`, `*` or a space (AND),
then `|` or `+` (OR), left to right; parentheses; constants 0 and 1.
"""
from __future__ import annotations

import itertools
import re
from functools import lru_cache
from typing import Callable, Iterator

from witrack import WitrackError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class FunctionError(WitrackError, ValueError):
    """A Liberty function string this reader cannot parse."""


Fn = Callable[[dict[str, int]], int]


def _tokens(text: str) -> list[tuple[str, str]]:
    """(kind, text) tokens; a space between two operands is an AND (implicit product)."""
    out: list[tuple[str, str]] = []
    for m in TOKEN.finditer(text.strip()):
        name, const, op = m.groups()
        kind, tok = ("name", name) if name else ("const", const) if const else ("op", op)
        if kind == "op" and tok not in "!'^&*|+()":
            raise FunctionError(f"{text!r}: unexpected {tok!r}")
        prev = out[-1] if out else None
        starts_operand = kind in ("name", "const") or tok in "!("
        ends_operand = prev and (prev[0] in ("name", "const") or prev[1] in ")'")
        if starts_operand and ends_operand:
            out.append(("op", "&"))
        out.append((kind, tok))
    return out


class _Parser:
    def __init__(self, text: str) -> None:
        self.text, self.toks, self.i = text, _tokens(text), 0

    def peek(self) -> str | None:
        return self.toks[self.i][1] if self.i < len(self.toks) else None

    def take(self) -> tuple[str, str]:
        if self.i >= len(self.toks):
            raise FunctionError(f"{self.text!r}: ends too early")
        self.i += 1
        return self.toks[self.i - 1]

    def binary(self, ops: str, sub: Callable[[], Fn], join: Callable[[int, int], int]) -> Fn:
        f = sub()
        while self.peek() is not None and self.peek() in ops:
            self.take()
            g, h = f, sub()
            f = (lambda a, b: lambda v: join(a(v), b(v)))(g, h)
        return f

    def orexp(self) -> Fn:
        return self.binary("|+", self.andexp, lambda a, b: a | b)

    def andexp(self) -> Fn:
        return self.binary("&*", self.xorexp, lambda a, b: a & b)

    def xorexp(self) -> Fn:
        return self.binary("^", self.unary, lambda a, b: a ^ b)

    def unary(self) -> Fn:
        kind, tok = self.take()
        if tok == "!":
            f = self.unary()
            g = lambda v, f=f: 1 - f(v)
        elif tok == "(":
            g = self.orexp()
            if self.take()[1] != ")":
                raise FunctionError(f"{self.text!r}: unbalanced parentheses")
        elif kind == "name":
            g = lambda v, n=tok: _value(v, n, self.text)
        elif kind == "const":
            g = lambda v, c=int(tok): c
        else:
            raise FunctionError(f"{self.text!r}: unexpected {tok!r}")
        while self.peek() == "'":
            self.take()
            g = (lambda f: lambda v: 1 - f(v))(g)
        return g


def _value(values: dict[str, int], name: str, text: str) -> int:
    if name not in values:
        raise FunctionError(f"{text!r}: no value given for {name}")
    return 1 if values[name] else 0


@lru_cache(maxsize=None)
def compile_function(text: str) -> Fn:
    """A callable taking {pin: 0/1} and returning the function's value."""
    p = _Parser(text)
    f = p.orexp()
    if p.peek() is not None:
        raise FunctionError(f"{text!r}: unexpected {p.peek()!r}")
    return f


def evaluate(text: str, values: dict[str, int]) -> int:
    return compile_function(text)(values)


@lru_cache(maxsize=None)
def support(text: str) -> tuple[str, ...]:
    """The names the function reads, in order of first appearance."""
    names = [t for k, t in _tokens(text) if k == "name"]
    return tuple(dict.fromkeys(names))


def assignments(names: tuple[str, ...] | list[str]) -> Iterator[dict[str, int]]:
    """Every 0/1 assignment of names, the first name the most significant."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def when_text(values: dict[str, int]) -> str:
    """A `when` string for a state, in the names' order: `A&!B`."""
    return "&".join(n if v else f"!{n}" for n, v in values.items())
