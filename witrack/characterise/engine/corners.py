"""The one corner table of witrack: every bench, report and Makefile rule reads its corners here.

A corner is named as the kit names its Liberty corners (tt_025C_1v80): model section of the
kit's sky130.lib.spice, junction temperature and supply. The table adds what the name does not
say: the RC corner of the kit's OpenRCX rules that goes with it (`$PDK_ROOT/sky130A/libs.tech/
openlane/rules.openrcx.sky130A.<rc>.*`: nom with typical devices, max with slow ones, so a slow
corner is not signed off with typical wires), the time an edge is allowed in the Liberty
benches, and what the corner is for (a Liberty is written, the DCO/TDC proofs run, the energy
study runs). `python -m witrack.characterise.engine.corners USE` prints the corners of one use,
for the Makefile (`$(shell ...)`): a list kept in a .mk file could drift from this one.

The name must agree with its fields (`Corner.__post_init__` parses it), so a report, a deck and
the Liberty cannot disagree about what ss_100C_1v60 is.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass

from witrack import WitrackError

SECTIONS = ("tt", "ss", "ff", "sf", "fs")
RC_CORNERS = ("nom", "min", "max")
USES = ("liberty", "proof", "energy", "logic")
NAME_RE = re.compile(r"^(?P<section>[a-z]{2})_(?P<neg>n?)(?P<temp>\d{2,3})C_(?P<v>\d)v(?P<mv>\d{2})$")


class CornerError(WitrackError, ValueError):
    """A corner name that is not in the table, or a table row whose name disagrees with it."""


@dataclass(frozen=True)
class Corner:
    name: str
    """The kit's corner name: <section>_<[n]TTT>C_<V>v<VV>."""
    section: str
    """Model section of sky130.lib.spice (`.lib ... <section>`)."""
    temp: float
    """Junction temperature, degrees C (ngspice `.temp`)."""
    vdd: float
    """Supply, V (VPWR and VPB)."""
    rc: str
    """RC corner of the kit's OpenRCX rules paired with this device corner."""
    window: float
    """s: time allowed per output edge in the Liberty benches before they look for a longer one
    (the slowest edge of the library at this corner plus its settling)."""
    uses: tuple[str, ...]
    """What runs at this corner: `liberty` (a Liberty file), `proof` (DCO and TDC proofs),
    `energy` (the energy study beside the kit), `logic` (extracted netlists vs the Verilog)."""

    def __post_init__(self) -> None:
        m = NAME_RE.match(self.name)
        if not m:
            raise CornerError(f"corner {self.name!r} is not <tt|ss|ff|sf|fs>_<[n]TTT>C_<V>v<VV> "
                              "(e.g. ss_100C_1v60)")
        temp = int(m["temp"]) * (-1 if m["neg"] else 1)
        vdd = int(m["v"]) + int(m["mv"]) / 100
        if (m["section"], float(temp), vdd) != (self.section, self.temp, self.vdd):
            raise CornerError(f"corner {self.name}: the name says {m['section']}, {temp} C, "
                              f"{vdd:.2f} V; the row says {self.section}, {self.temp:g} C, "
                              f"{self.vdd:.2f} V")
        if self.section not in SECTIONS or self.rc not in RC_CORNERS:
            raise CornerError(f"corner {self.name}: section {self.section!r} not in {SECTIONS} "
                              f"or RC corner {self.rc!r} not in {RC_CORNERS}")
        bad = set(self.uses) - set(USES)
        if bad:
            raise CornerError(f"corner {self.name}: unknown uses {sorted(bad)} (known: {USES})")

    @property
    def label(self) -> str:
        """Short label for tables: section, temperature and supply ("ss 100 C 1.60 V")."""
        return f"{self.section} {self.temp:g} C {self.vdd:.2f} V"


TABLE = (
    Corner("tt_025C_1v80", "tt", 25.0, 1.80, "nom", 3.5e-9, ("liberty", "proof", "energy", "logic")),
    Corner("ss_100C_1v60", "ss", 100.0, 1.60, "max", 5e-9, ("liberty", "proof", "energy", "logic")),
    # ss devices at the nominal supply: the energy study's third point (no kit Liberty there)
    Corner("ss_100C_1v80", "ss", 100.0, 1.80, "max", 5e-9, ("energy",)),
)
CORNERS: dict[str, Corner] = {c.name: c for c in TABLE}


def corner(name: str) -> Corner:
    """The table's corner named `name`; a CornerError naming the known ones otherwise."""
    if name not in CORNERS:
        raise CornerError(f"unknown corner {name!r}: the corner table "
                          f"(witrack/characterise/engine/corners.py) has {sorted(CORNERS)}")
    return CORNERS[name]


def used_for(use: str) -> tuple[str, ...]:
    """Names of the corners of one use, in table order."""
    if use not in USES:
        raise CornerError(f"unknown use {use!r}: {USES}")
    return tuple(c.name for c in TABLE if use in c.uses)


def main(argv: list[str] | None = None) -> int:
    """Print the corners of one use on one line (for the Makefile)."""
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        raise CornerError(f"usage: python -m witrack.characterise.engine.corners {{{'|'.join(USES)}}}")
    print(" ".join(used_for(args[0])))
    return 0


if __name__ == "__main__":
    from witrack import cli
    cli.run(main)
