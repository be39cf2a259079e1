"""netgen LVS: of one cell's extracted netlist against its hand CDL, and (through `compare`) of
the routed block against its powered Verilog plus the cells' CDLs.

netgen exits 0 on a mismatch, so the verdict is read from the report ("Final result:
Circuits match uniquely.") AND from the JSON's top-cell entry (no bad nets/elements, equal
device and net counts); a cell also needs equal pin sets. The CDL has a .cdl suffix that
netgen's `lvs` cannot type, so every netlist is read explicitly (SPICE or Verilog) first.
Both uses go through `compare`, so the netgen invocation and the verdict live here only.
"""
import json
import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from witrack import kit

from .result import run
from .tools import ToolError


def setup() -> str:
    return str(kit.pdk() / "libs.tech/netgen/sky130A_setup.tcl")


@dataclass(frozen=True)
class Comparison:
    """What one netgen run said: the report text and the JSON entry of the top cell."""
    report: str
    top: dict

    @property
    def match_uniquely(self) -> bool:
        return "Final result: Circuits match uniquely." in self.report

    @property
    def devices(self) -> list[int]:
        """Device count of [layout, schematic], summed over device types."""
        return [sum(n for _, n in side) for side in self.top.get("devices", [[], []])]

    @property
    def nets(self) -> list[int] | None:
        return self.top.get("nets")

    @property
    def badnets(self) -> int:
        return len(self.top.get("badnets", []))

    @property
    def badelements(self) -> int:
        return len(self.top.get("badelements", []))

    @property
    def clean(self) -> bool:
        """The JSON half of the verdict: netgen's final line alone can read "match" while the
        top cell still lists bad nets or elements, or the two sides differ in size."""
        devs, nets = self.devices, self.top.get("nets", [0, 1])
        return not self.badnets and not self.badelements and devs[0] == devs[1] and nets[0] == nets[1]

    @property
    def passed(self) -> bool:
        return self.match_uniquely and self.clean


def compare(layout: Path, lay_cell: str, schematics: list[Path], sch_cell: str,
            verilog: Path | None = None, keep_report: Path | None = None) -> Comparison:
    """Run netgen on the layout netlist against the SPICE/CDL files `schematics` (read into one
    netlist, in order) plus, for a block, a structural `verilog` netlist that instantiates their
    subcircuits. `keep_report` receives a copy of netgen's text report."""
    if not schematics:
        raise ValueError(f"LVS of {lay_cell}: no schematic netlist given")
    first, *more = schematics
    script = (f"set lay [readnet spice {{{layout.resolve()}}}]\n"
              f"set sch [readnet spice {{{first.resolve()}}}]\n"
              + "".join(f"readnet spice {{{p.resolve()}}} $sch\n" for p in more)
              + (f"readnet verilog {{{verilog.resolve()}}} $sch\n" if verilog else "")
              + f"lvs \"$lay {lay_cell}\" \"$sch {sch_cell}\" {{{setup()}}} report.txt -json\n")
    with tempfile.TemporaryDirectory(prefix="witrack-lvs-") as d:
        Path(d, "run.tcl").write_text(script)
        log = run(["netgen", "-batch", "source", "run.tcl"], "netgen", f"LVS of {lay_cell}", Path(d))
        try:
            report = Path(d, "report.txt").read_text()
            top = json.loads(Path(d, "report.json").read_text())[-1]
        except (OSError, ValueError, IndexError) as e:
            raise ToolError(f"netgen LVS of {lay_cell} produced no report:\n{log[-3000:]}") from e
        if keep_report:
            shutil.copy(Path(d, "report.txt"), keep_report)
    return Comparison(report, top)


def lvs(layout: Path, lay_cell: str, schematic: Path, sch_cell: str) -> dict:
    """One cell against its hand CDL; on top of `Comparison.passed`, the pin sets must be equal
    and netgen must report no property (W/L) errors."""
    c = compare(layout, lay_cell, [schematic], sch_cell)
    top, report = c.top, c.report
    pins_equal = "pins" in top and sorted(top["pins"][0]) == sorted(top["pins"][1])
    if "devices" not in top:
        # netgen does not compare device-free cells (tap, fill): "has no elements ... Not
        # checked". For them the pin lists are the whole netlist, so they decide, provided the
        # schematic has no device either: netgen says the same of a layout that lost its only
        # device (a diode drawn without its areaid.diode marker).
        sch_devices = schematic_devices(schematic, sch_cell)
        ok = (pins_equal and "Cell pin lists are equivalent." in report and "Not checked." in report
              and sch_devices == 0)
        return {"result": "pins match (no devices)" if ok else "mismatch", "pass": ok, "devices": 0,
                "devices_schematic": sch_devices, "pins": top.get("pins"), "final": _final(report)}
    ok = c.passed and "Property errors" not in report and pins_equal
    return {"result": "match" if ok else "mismatch", "pass": ok,
            "devices": c.devices[0], "devices_schematic": c.devices[1], "nets": top["nets"],
            "pins": top.get("pins"), "badnets": c.badnets,
            "badelements": c.badelements, "final": _final(report)}


def schematic_devices(schematic: Path, subckt: str) -> int:
    """Device (instance) lines of one subckt of a SPICE/CDL file."""
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*?$(.*?)^\.ends", schematic.read_text(), re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{schematic}: no .subckt {subckt}")
    return len(re.findall(r"^[XMDRCQ]", m.group(1), re.M | re.I))


def _final(report: str) -> list[str]:
    """The report's closing lines, kept in the JSON so a verdict can be read without rerunning."""
    return [line for line in report.splitlines() if line.strip()][-3:]
