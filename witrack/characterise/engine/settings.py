"""The one settings record of the Liberty characterisation: table indices, thresholds and the
settling criterion. The benches measure with it and the Liberty writer writes its header and
templates from it, so a table index or a threshold cannot differ between the numbers and the
file that describes them."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Settings:
    slews: tuple[float, ...]
    """ns: input transitions (20-80 %) of every table's index_1."""
    loads_1x: tuple[float, ...]
    """pF: output loads of a drive-1 output (index_2); an output of drive N gets N x these."""
    constraint_slews: tuple[int, ...]
    """Indices into `slews` of the constraint tables (CLK slew x constrained pin slew)."""
    cap_slew: int
    """Index into `slews` at which input capacitance is measured (smallest load)."""
    delay_pct: float
    """% of VDD at which delays are measured, in and out."""
    slew_lo_pct: float
    """% of VDD where a transition starts (rising) or ends (falling)."""
    slew_hi_pct: float
    """% of VDD where a transition ends (rising) or starts (falling)."""
    settle: float
    """An energy window is long enough when the output ends within this fraction of VDD of its
    rail and the supply energy of the window's last quarter is at most this fraction of the
    instance's: what comes after the window is then below it."""

    def ramp(self, slew_ns: float) -> float:
        """s: 0-100 % time of a linear ramp whose lo-hi % time is slew_ns."""
        return slew_ns * 1e-9 / ((self.slew_hi_pct - self.slew_lo_pct) / 100)

    def loads(self, drive: int) -> tuple[float, ...]:
        """pF: the load index of an output of drive `drive`."""
        return tuple(round(l * drive, 6) for l in self.loads_1x)

    @property
    def slews3(self) -> tuple[float, ...]:
        """ns: the constraint tables' slews."""
        return tuple(self.slews[i] for i in self.constraint_slews)


LIBERTY = Settings(
    slews=(0.01, 0.023, 0.05, 0.11, 0.25, 0.55, 1.2),
    loads_1x=(0.0005, 0.0011, 0.0024, 0.0053, 0.0118, 0.0262, 0.058),
    constraint_slews=(0, 3, 6),
    cap_slew=2,
    delay_pct=50.0,
    slew_lo_pct=20.0,
    slew_hi_pct=80.0,
    settle=0.01,
)
