"""PVT corners of the proofs, named as the Liberty names them (tt_025C_1v80, ss_100C_1v60).

The name carries the corner: model section of the kit's sky130.lib.spice, junction temperature
and supply. Parsing it (rather than keeping a second table) means a report, a deck and the
Liberty cannot disagree about what `ss_100C_1v60` is."""
from __future__ import annotations

import re
from dataclasses import dataclass

TT = "tt_025C_1v80"
SS = "ss_100C_1v60"
PROOF_CORNERS = (TT, SS)
"""Typical and slow corners of the Liberty; the DCO and TDC proofs run at both."""

SECTIONS = {"tt", "ss", "ff", "sf", "fs"}
NAME_RE = re.compile(r"^(?P<section>[a-z]{2})_(?P<neg>n?)(?P<temp>\d{2,3})C_(?P<v>\d)v(?P<mv>\d{2})$")


@dataclass(frozen=True)
class Pvt:
    name: str
    section: str
    """Model section of sky130.lib.spice (`.lib ... <section>`)."""
    temp: float
    """Temperature, degrees C (ngspice `.temp`)."""
    vdd: float
    """Supply, V."""


def pvt(name: str) -> Pvt:
    """The corner named `name` (e.g. ss_100C_1v60 -> ss models, 100 C, 1.60 V)."""
    m = NAME_RE.match(name)
    if not m or m["section"] not in SECTIONS:
        raise ValueError(f"corner {name!r} is not <tt|ss|ff|sf|fs>_<[n]TTT>C_<V>v<VV> (e.g. ss_100C_1v60)")
    temp = int(m["temp"]) * (-1 if m["neg"] else 1)
    return Pvt(name, m["section"], float(temp), int(m["v"]) + int(m["mv"]) / 100)
