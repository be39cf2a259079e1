"""Circuit characterisation with ngspice: device sizing, DCO and TDC proofs."""
from __future__ import annotations

import re
from pathlib import Path

from witrack import ROOT


def pex_netlist(lib: str, cell: str) -> Path:
    """The Magic-extracted netlist with parasitic C of build/<lib>/gds/<lib>__<cell>.gds."""
    return ROOT / "build" / lib / "pex" / f"{lib}__{cell}.spice"


def pex_ports(lib: str, cell: str) -> list[str]:
    """Port order of the extracted subcircuit <lib>__<cell> (its .subckt line)."""
    p = pex_netlist(lib, cell)
    if not p.exists():
        raise FileNotFoundError(f"{p} missing: run `python -m witrack signoff pex --lib {lib}`")
    m = re.search(rf"^\.subckt\s+{lib}__{cell}\s+(.*)$", p.read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {lib}__{cell} in {p}")
    return m.group(1).split()


def fresh(result: Path, inputs: list[Path]) -> bool:
    """`result` exists and is newer than every input: a proof's tests read what make ran."""
    return result.exists() and result.stat().st_mtime > max(p.stat().st_mtime for p in inputs)
