"""Studies and proofs on the characterisation engine: device sizing (`sizing`), the DCO and TDC
proofs (`dco`, `tdc`), the energy study beside the kit (`energy`, `energy_report`) and the logic
check of the extracted netlists against the Verilog (`logic`)."""
from __future__ import annotations

from pathlib import Path


def fresh(result: Path, inputs: list[Path]) -> bool:
    """`result` exists and is newer than every input: a proof's tests read what make ran."""
    return result.exists() and result.stat().st_mtime > max(p.stat().st_mtime for p in inputs)
