"""The one port reader: the port order of a `.subckt` line, in a hand CDL or an extracted netlist.

An instance line connects nodes by position, so every bench that instantiates a cell must take
the order from the netlist it includes (Magic's extraction orders ports its own way, not as the
hand CDL does). Reading it in one place keeps one set of rules: the subcircuit is found by its
exact name, case-insensitively as SPICE does, and a missing netlist or subcircuit is an error
that names the file and what to run.
"""
from __future__ import annotations

import re
from pathlib import Path

from witrack import ROOT, WitrackError


SUPPLIES = ("VPWR", "VPB")
"""The supply and n-well ports of every cell: a bench ties both to its supply source."""
GROUNDS = ("VGND", "VNB")
"""The ground and p-substrate ports of every cell: a bench ties both to 0."""
POWER = tuple(sorted(SUPPLIES + GROUNDS))
"""Every power port of a cell; the others are its signal pins (the benches and the Verilog view
tell them apart with this one list)."""


class PortError(WitrackError, ValueError):
    """A netlist that is missing or has no `.subckt` of the name asked for."""


def subckt_ports(path: Path, name: str, text: str | None = None) -> list[str]:
    """Ports of `.subckt <name>` in `path` (or in `text`, read from `path` when None), in order."""
    if text is None:
        if not path.exists():
            raise PortError(f"{path} missing")
        text = path.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise PortError(f"{path}: no .subckt {name}")
    return m.group(1).split()


def pex_netlist(lib: str, cell: str) -> Path:
    """The Magic-extracted netlist with parasitic C of build/<lib>/gds/<lib>__<cell>.gds."""
    return ROOT / "build" / lib / "pex" / f"{lib}__{cell}.spice"


def pex_ports(lib: str, cell: str) -> list[str]:
    """Port order of the extracted subcircuit <lib>__<cell>."""
    p = pex_netlist(lib, cell)
    if not p.exists():
        raise PortError(f"{p} missing: run `python -m witrack signoff pex --lib {lib}`")
    return subckt_ports(p, f"{lib}__{cell}")


def cdl_ports(cell: str) -> list[str]:
    """Port order of the hand CDL cells/<cell>.cdl."""
    return subckt_ports(ROOT / "cells" / f"{cell}.cdl", cell)
