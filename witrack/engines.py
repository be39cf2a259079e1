"""The Liberty's two engines side by side, for `make bench`: today's (BASELINE) against the new,
cell and corner by cell and corner, from the result.json that either engine leaves for every
(cell, corner) in build/wt333/char/<corner>/<cell>/.

Today's engine ran one job per (cell, corner) and kept its result there. The new one splits a
(cell, corner) into jobs (witrack.characterise.liberty.characterise.parts), each with its own
folder and result.json under that one, and writes there the cell's result merged from its jobs'
(`characterise.merge`), their wall and CPU seconds summed. So both layouts give one record
per (cell, corner) from the same file, and the comparison is of the same work: a cell at a
corner. Both engines write wall and CPU seconds ("seconds", "cpu_seconds"); a cell with nothing
to simulate (tap, fill) has neither. Cells are compared over the shipped corners, and both
engines must have run the same ones: a (cell, corner) that one ran and the other did not is an
error (a ratio over different work is no ratio), never a row left out.
"""
from __future__ import annotations

import json
from pathlib import Path

from witrack import WitrackError

BASELINE = "ee1d42a"
"""Today's engine: the last commit before issue 19 split witrack/characterise/ into engine,
liberty and proofs. Issue 19's target (the Liberty at a third of today's CPU) is measured
against it, so it is this commit, not whatever an older branch holds when the bench runs."""

SHIPPED = ("tt_025C_1v80", "ss_100C_1v60")
"""The corners of the Liberty files the library ships (lib/): the ones today's engine runs."""


class MissingJob(WitrackError):
    """A (cell, corner) job that one engine ran and the other did not."""


def liberty_jobs(char: Path) -> list[dict]:
    """Every (cell, corner)'s wall and CPU seconds, read from <char>/<corner>/<cell>/result.json
    (today's engine's job, or the new engine's merge of the cell's jobs, which lie a folder
    deeper and are not read again); wall and CPU are None for a cell that simulated nothing."""
    out = []
    for f in sorted(char.glob("*/*/result.json")):
        res = json.loads(f.read_text())["result"]
        out.append({"cell": f.parent.name, "corner": f.parent.parent.name,
                    "wall": res.get("seconds"), "cpu": res.get("cpu_seconds")})
    return out


def compare(today: list[dict], new: list[dict], corners: tuple[str, ...] = SHIPPED) -> list[dict]:
    """Per job of `corners`: today's CPU, the new CPU and new / today's (None where either
    simulated nothing); most of today's CPU first. MissingJob names every job of one engine that
    the other lacks."""
    def by_job(jobs: list[dict]) -> dict[tuple[str, str], float | None]:
        return {(j["cell"], j["corner"]): j["cpu"] for j in jobs if j["corner"] in corners}
    a, b = by_job(today), by_job(new)
    lacks = [f"today's engine ({BASELINE}) ran no job for {c} at {k}" for c, k in sorted(b.keys() - a.keys())]
    lacks += [f"the new engine ran no job for {c} at {k}" for c, k in sorted(a.keys() - b.keys())]
    if lacks:
        raise MissingJob("the engines ran different jobs, so their CPU has no ratio: " + "; ".join(lacks))
    rows = [{"cell": c, "corner": k, "today": a[c, k], "new": b[c, k],
             "ratio": b[c, k] / a[c, k] if a[c, k] and b[c, k] is not None else None} for c, k in a]
    return sorted(rows, key=lambda r: (-(r["today"] or 0.0), r["cell"], r["corner"]))


def totals(rows: list[dict]) -> tuple[float, float]:
    """Today's and the new CPU seconds summed over the compared jobs (those that simulated)."""
    return sum(r["today"] or 0.0 for r in rows), sum(r["new"] or 0.0 for r in rows)
