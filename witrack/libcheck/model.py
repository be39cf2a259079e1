"""What the verifier reads from a Liberty file: the corner (from the header), each cell's pins,
functions, flop, timing and power groups, and the points of a table it re-simulates.

Everything here comes from the Liberty text itself (through witrack.liberty, the one Liberty
reader) and from the Liberty reference's meaning of its attributes; nothing from the
characteriser, so that the checks see what an STA tool would read.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from witrack import WitrackError
from witrack import liberty as L

SECTIONS = ("tt", "ss", "ff", "sf", "fs")
"""Model sections of the kit's sky130.lib.spice a Liberty corner name may start with."""

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class LibcheckError(WitrackError, ValueError):
    """The Liberty (or a netlist) is not what the verifier can check; the message names why."""


def _unit(text: str, base: str) -> float:
    """'1ns' -> 1e-9, '1pf' -> 1e-12 ('1nW' with base W)."""
    m = re.fullmatch(rf"\s*([0-9.eE+-]+)\s*([fpnum]?){base}\s*", str(text), re.I)
    if not m:
        raise LibcheckError(f"unit {text!r} not understood (expected a number and {base})")
    return float(m.group(1)) * UNITS[m.group(2).lower()]


@dataclass(frozen=True)
class Corner:
    """The operating point and the measurement conventions a Liberty header states."""
    name: str
    section: str
    vdd: float
    temp: float
    time: float            # seconds per Liberty time unit
    cap: float             # farads per capacitance unit
    leak: float            # watts per leakage_power unit
    in_th: tuple[float, float]       # input delay thresholds (rise, fall), fractions of VDD
    out_th: tuple[float, float]      # output delay thresholds (rise, fall)
    slew_th: tuple[float, float, float, float]   # lower/upper rise, lower/upper fall
    derate: float

    @property
    def energy(self) -> float:
        """Joules per internal_power unit: capacitance unit x voltage unit squared (pF V^2 = pJ)."""
        return self.cap

    def ramp(self, slew: float, rising: bool) -> float:
        """Full 0-100 % time (s) of a linear ramp whose table transition is `slew` (units):
        the time between the slew thresholds is slew / derate."""
        lo, hi = self.slew_th[:2] if rising else self.slew_th[2:]
        return slew * self.time / self.derate / abs(hi - lo)


def corner_of(head: L.Group) -> Corner:
    """The corner from the library header: the model section from the library's name (or its
    default operating conditions), VDD and temperature from nom_voltage / nom_temperature,
    checked against the name's own `_<T>C_<V>v<mV>` where it has one."""
    name = head.name
    a = head.attrs
    oc = str(a.get("default_operating_conditions", ""))
    pat = rf"(?:^|_)({'|'.join(SECTIONS)})_(n?\d+)C_(\d+)v(\d+)$"
    m = re.search(pat, name) or re.search(pat, oc)
    if not m:
        raise LibcheckError(f"library {name}: no corner <section>_<T>C_<V>v<mV> in its name or "
                            f"default_operating_conditions ({oc!r}); the model section is unknown")
    try:
        vdd, temp = float(a["nom_voltage"]), float(a["nom_temperature"])
    except KeyError as e:
        raise LibcheckError(f"library {name}: header has no {e.args[0]}") from None
    t_name = float(m.group(2).replace("n", "-"))
    v_name = float(f"{m.group(3)}.{m.group(4)}")
    if abs(t_name - temp) > 0.01 or abs(v_name - vdd) > 1e-3:
        raise LibcheckError(f"library {name}: nom_voltage {vdd} / nom_temperature {temp} disagree "
                            f"with the corner name ({v_name} V, {t_name} C)")

    def pct(k: str) -> float:
        if k not in a:
            raise LibcheckError(f"library {name}: header has no {k}")
        return float(a[k]) / 100

    cap = a.get("capacitive_load_unit", ["1", "ff"])
    return Corner(
        name=name, section=m.group(1), vdd=vdd, temp=temp,
        time=_unit(a.get("time_unit", "1ns"), "s"),
        cap=float(cap[0]) * _unit(f"1{cap[1]}", "f") if isinstance(cap, list) else _unit(cap, "f"),
        leak=_unit(a.get("leakage_power_unit", "1nW"), "W"),
        in_th=(pct("input_threshold_pct_rise"), pct("input_threshold_pct_fall")),
        out_th=(pct("output_threshold_pct_rise"), pct("output_threshold_pct_fall")),
        slew_th=(pct("slew_lower_threshold_pct_rise"), pct("slew_upper_threshold_pct_rise"),
                 pct("slew_lower_threshold_pct_fall"), pct("slew_upper_threshold_pct_fall")),
        derate=float(a.get("slew_derate_from_library", 1.0)))


@dataclass
class Flop:
    """An ff group: the stored variable and its next state, clock and asynchronous controls."""
    var: str
    var_n: str
    clocked_on: str
    next_state: str
    clear: str | None = None
    preset: str | None = None


@dataclass
class Cell:
    """One cell as the Liberty states it."""
    name: str                        # as in the Liberty (with the library prefix)
    group: L.Group
    inputs: list[str]
    outputs: dict[str, L.Group]      # output pin -> its pin group
    flop: Flop | None
    function: dict[str, str] = field(default_factory=dict)
    three_state: dict[str, str] = field(default_factory=dict)

    def pin(self, name: str) -> L.Group:
        g = next((p for p in self.group.all("pin") if p.name == name), None)
        if g is None:
            raise LibcheckError(f"{self.name}: no pin {name}")
        return g

    def timings(self, pin: str) -> list[L.Group]:
        return self.pin(pin).all("timing")


def unquote(v: object) -> str:
    """A Liberty attribute's value as plain text."""
    return str(v).strip().strip('"')


def related(g: L.Group) -> list[str]:
    """The related pins of a timing or internal_power group."""
    return unquote(g.attrs.get("related_pin", "")).split()


def ttype(g: L.Group) -> str:
    """A timing group's timing_type (Liberty's default: combinational)."""
    return unquote(g.attrs.get("timing_type", "combinational"))


def gwhen(g: L.Group) -> str:
    """A group's `when` ('' for none)."""
    return unquote(g.attrs.get("when", ""))


def cell_of(g: L.Group) -> Cell:
    pins = g.all("pin")
    ff = next(iter(g.all("ff")), None)
    flop = None
    if ff is not None:
        a = ff.attrs
        flop = Flop(var=ff.args[0], var_n=ff.args[1] if len(ff.args) > 1 else "",
                    clocked_on=unquote(a["clocked_on"]), next_state=unquote(a["next_state"]),
                    clear=unquote(a["clear"]) if "clear" in a else None,
                    preset=unquote(a["preset"]) if "preset" in a else None)
    if g.all("latch") or g.all("statetable"):
        raise LibcheckError(f"{g.name}: latch / statetable groups are not checked by this verifier")
    c = Cell(name=g.name, group=g,
             inputs=[p.name for p in pins if unquote(p.attrs.get("direction")) == "input"],
             outputs={p.name: p for p in pins if unquote(p.attrs.get("direction")) in ("output", "inout")},
             flop=flop)
    for o, p in c.outputs.items():
        if "function" in p.attrs:
            c.function[o] = unquote(p.attrs["function"])
        if "three_state" in p.attrs:
            c.three_state[o] = unquote(p.attrs["three_state"])
    return c


@dataclass
class Library:
    """A Liberty file's header (corner, templates) and the cells the verifier was asked for."""
    path: Path
    head: L.Group
    corner: Corner
    cells: dict[str, Cell]

    def table(self, g: L.Group) -> L.Table:
        return L.table(g, self.head)


def load(path: Path, cells: list[str] | None = None) -> Library:
    """A Liberty file: all of it (our own, small) or, for a large kit file, only `cells`
    (read by text search)."""
    path = Path(path)
    if cells is None:
        lib = L.read(path)
        head = lib
        groups = lib.all("cell")
    else:
        head = L.read_header(path)
        groups = [L.read_cell(path, c) for c in cells]
    return Library(path, head, corner_of(head), {g.name: cell_of(g) for g in groups})


# ---- the points of a table that are re-simulated ----------------------------------------------
def points(t: L.Table) -> list[tuple[int, ...]]:
    """An edge point and an inner one of a table, as index positions. 2-D: (first row, last
    column), the fastest input against the heaviest load (the drive alone, the largest
    figures); and the middle (row n//2, column m//2 - 1). 1-D: the last (slowest edge) and the
    middle. A scalar table has one point."""
    if not t.index:
        return [()]
    if len(t.index) == 1:
        n = len(t.index[0])
        return sorted({(n - 1,), (n // 2,)})
    n, m = len(t.index[0]), len(t.index[1])
    return sorted({(0, m - 1), (n // 2, max(m // 2 - 1, 0))})


def value(t: L.Table, at: tuple[int, ...]) -> float:
    if not at:
        return t.values[0][0]
    if len(at) == 1:
        return t.values[0][at[0]]
    return t.values[at[0]][at[1]]


def coords(t: L.Table, at: tuple[int, ...]) -> dict[str, float]:
    """{variable: index value} of a point."""
    return {v: t.index[k][at[k]] for k, v in enumerate(t.variables)}
