"""Liberty checks that are not in CI yet (`make liberty-test`; issue 5 stays open on them):

- the committed lib/ files equal a fresh characterisation (build/wt333/lib/, `make liberty`):
  about 80 CPU-minutes, too long for the CI budget until the flop benches are faster;
- delays grow with load and slew: fails for INV_2/INV_4 falling at the smallest load and the
  largest slew (the output switches before the input reaches 50 %);
- leakage > 0: fails for TIEHI/TIELO (a few 1e-8 nW below zero: ngspice's abstol noise).

The guards that read only the committed files are in tests/test_liberty.py (run by CI).
"""
from __future__ import annotations

import re

import pytest

from test_liberty import BUILT, COMMITTED, CORNERS, cells_of, groups, normalise, table, texts  # noqa: F401 (fixture)

def _tables(text: str, name: str):
    for cell, body in cells_of(text).items():
        for _, t in groups(body, "timing"):
            for arg, tb in groups(t, name):
                yield cell, t, table(t, name)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_committed_equals_regenerated(corner):
    assert BUILT[corner].exists(), f"{BUILT[corner]} missing: `make liberty` builds it"
    assert normalise(COMMITTED[corner].read_text()) == normalise(BUILT[corner].read_text()), \
        f"lib/{COMMITTED[corner].name} differs from the fresh build: `make update-lib` after a deliberate change"


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_delays_grow_with_load_and_slew(corner, texts):
    bad = []
    for name in ("cell_rise", "cell_fall"):
        for cell, t, (i1, i2, rows) in _tables(texts[corner], name):
            if "three_state_disable" in t or not i2:
                continue
            rp = re.search(r'related_pin : "(\w+)"', t).group(1)
            for r in rows:
                if any(b <= a for a, b in zip(r, r[1:])):
                    bad.append(f"{cell} {rp} {name} not increasing with load: {r}")
            # slew: the largest slew is slower than the smallest at every load
            for j in range(len(i2)):
                if not rows[-1][j] > rows[0][j]:
                    bad.append(f"{cell} {rp} {name} not slower at the largest slew (load {i2[j]})")
    assert bad == []


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_leakage_positive(corner, texts):
    for cell, body in cells_of(texts[corner]).items():
        for v in re.findall(r"value : ([-+0-9.eE]+);", body):
            assert float(v) > 0, f"{cell}: leakage {v}"


