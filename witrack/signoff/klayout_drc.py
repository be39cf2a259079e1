"""KLayout DRC with the kit deck. FEOL and BEOL must be switched on explicitly (the deck
checks almost nothing otherwise) and the report path must be absolute (a relative one is
written beside the input GDS)."""
import tempfile
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from witrack import kit

from .result import run
from .tools import ToolError


THREADS = 1
"""Threads of one deck run: make runs one check per job (-jN), so a job is one worker; the
machine's core count would make the load, not the result, differ between machines."""


def deck() -> str:
    return str(kit.pdk() / "libs.tech/klayout/drc/sky130A_mr.drc")


def drc(gds: Path, top: str) -> dict:
    """Run the deck on `top`; count lyrdb items per category."""
    with tempfile.TemporaryDirectory(prefix="witrack-kdrc-") as d:
        report = Path(d, "report.lyrdb")
        run(["klayout", "-b", "-r", deck(), "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}",
             "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
             "-rd", f"thr={THREADS}"], "klayout", f"DRC of {top}", Path(d))
        if not report.exists():
            raise ToolError(f"klayout DRC of {top} wrote no report")
        root = ET.parse(report).getroot()
    rules = Counter(item.findtext("category", "").strip("'") for item in root.iter("item"))
    count = sum(rules.values())
    return {"count": count, "rules": dict(rules), "pass": count == 0}
