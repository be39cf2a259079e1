"""Extracted netlists are canonical (witrack.signoff.magic.canonical): Magic writes the same
parasitic capacitors in a varying order, and the committed Liberty must equal a fresh one."""
import random
import re

from witrack.characterise.engine.ports import pex_netlist
from witrack.signoff.magic import canonical


def test_capacitor_order_does_not_matter():
    text = pex_netlist("wt333", "einv_1").read_text()
    lines = text.splitlines(keepends=True)
    at = [i for i, l in enumerate(lines) if re.match(r"C\d+\s", l)]
    assert len(at) > 20
    caps = [lines[i] for i in at]
    random.Random(1).shuffle(caps)
    shuffled = list(lines)
    for i, c in zip(at, caps):
        shuffled[i] = c
    assert "".join(shuffled) != text
    assert canonical("".join(shuffled)) == text


def test_built_netlists_are_canonical():
    for lib in ("wt272", "wt333"):
        for cell in ("inv_1", "einv_1", "dffr_1"):
            text = pex_netlist(lib, cell).read_text()
            assert canonical(text) == text, f"{lib} {cell}"
