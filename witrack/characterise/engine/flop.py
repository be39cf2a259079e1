"""What every bench needs to know about a flip-flop, read from its cell script's FLOP dict
(a Liberty ff group whose state is IQ): which pin clocks it, which inputs are asynchronous
(clear, preset) and at which level they act, which inputs are synchronous (the support of
next_state), which of them is captured as it is (the data input, the others at capturing
values), and setup/hold cases for each. The Liberty, energy and logic benches take their pins and stimuli from here, so
a flop with or without a clear, a preset or an enable needs no code of its own.

Only rising-edge flops (clocked_on a plain pin) are supported: the benches time every
constraint against the rising CLK edge.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from witrack.characterise.engine.expr import evaluate, support
from witrack.characterise.engine.expr import signal

STATE = "IQ"


@dataclass(frozen=True)
class Async:
    pin: str
    kind: str          # "clear" (Q = 0) or "preset" (Q = 1)
    active: int        # the pin level that clears / presets

    @property
    def q(self) -> int:
        return 0 if self.kind == "clear" else 1


@dataclass(frozen=True)
class Flop:
    clk: str
    next_state: str
    asyncs: tuple[Async, ...]
    sync: tuple[str, ...]                 # support of next_state without IQ, in CDL order
    data: str                             # the input that is captured under `side`
    side: tuple[tuple[str, int], ...]     # the other synchronous inputs at capturing values

    def next(self, values: dict[str, int]) -> int:
        """The state after a clock edge for the given inputs and present state (IQ)."""
        return evaluate(self.next_state, values)

    def case(self, pin: str, at_edge: int) -> tuple[int, dict[str, int], int]:
        """A setup/hold case of a synchronous input whose value at the clock edge is at_edge:
        (stored state, the other synchronous inputs, expected state after the edge), chosen
        so that the other value of `pin` would give the other state, and so that the state
        changes at the edge when some choice lets it (a captured input; an enable turned
        off keeps the stored state whatever the choice)."""
        rest = [q for q in self.sync if q != pin]
        found = []
        for vals in itertools.product((0, 1), repeat=len(rest) + 1):
            c = dict(zip(rest + [STATE], vals))
            now, other = self.next({**c, pin: at_edge}), self.next({**c, pin: 1 - at_edge})
            if now != other:
                found.append((now == c[STATE], c))
        if not found:
            raise ValueError(f"next_state {self.next_state!r} does not depend on {pin}")
        _, c = min(found, key=lambda f: f[0])
        want = self.next({**c, pin: at_edge})
        return c.pop(STATE), c, want

    def idle(self) -> dict[str, int]:
        """Every asynchronous input at its inactive level."""
        return {a.pin: 1 - a.active for a in self.asyncs}

    def capture(self, q: int) -> dict[str, int]:
        """Synchronous inputs that make the next clock edge store q, whatever the state."""
        return {self.data: q, **dict(self.side)}


def parse(flop: dict, inputs: list[str]) -> Flop:
    """The roles of a flop's pins (inputs in CDL order); raises for what the benches cannot do."""
    extra = set(flop) - {"clocked_on", "next_state", "clear", "preset"}
    if extra:
        raise ValueError(f"FLOP keys {sorted(extra)} not supported")
    clk, low = signal(flop["clocked_on"])
    if low:
        raise ValueError(f"clocked_on {flop['clocked_on']!r}: the benches time rising edges only")
    asyncs = tuple(Async(p, k, 0 if lo else 1) for k in ("clear", "preset") if k in flop
                   for p, lo in [signal(flop[k])])
    ns = flop["next_state"]
    sync = tuple(p for p in inputs if p in support(ns))
    unknown = set(support(ns)) - set(sync) - {STATE}
    if unknown:
        raise ValueError(f"next_state {ns!r}: {sorted(unknown)} are not inputs")
    others = set(inputs) - set(sync) - {clk} - {a.pin for a in asyncs}
    if others:
        raise ValueError(f"inputs {sorted(others)} play no part in the FLOP")
    # the data input: the first one that the next state equals, whatever the present state,
    # for some values of the others (an enable on)
    for p in sync:
        rest = [q for q in sync if q != p]
        for vals in itertools.product((1, 0), repeat=len(rest)):
            c = dict(zip(rest, vals))
            if all(evaluate(ns, {**c, STATE: s, p: v}) == v for s in (0, 1) for v in (0, 1)):
                return Flop(clk, ns, asyncs, sync, p, tuple(sorted(c.items())))
    raise ValueError(f"next_state {ns!r}: no input is captured as it is")
