"""The comparison: every Liberty entry against what the verifier found, within a stated
tolerance per entry type. Pure Python on the Liberty text and the found figures, so a damaged
copy of a Liberty is checked without simulating again (tests/test_libcheck.py plants damage).

An entry is a table point (a timing or power table at one of its two checked points), a pin
capacitance, a leakage state, or an arc's timing_sense. Every entry the Liberty holds must be
matched by a found figure: one the verifier did not re-simulate is a failure ("not
re-simulated"), and so is an arc the function implies that the Liberty lacks.

The figure an entry must hold, from the states the verifier simulated (bench.Found.combine):
`worst` the largest (a table without `when` holds its slowest state, the largest setup ...);
`range` any value within the states' span (an energy or capacitance the Liberty does not say
which state it holds); `one` a single state; `sense` the timing_sense derived from the function.
"""
from __future__ import annotations

from dataclasses import dataclass

from witrack import liberty as L
from witrack.libcheck.bench import tables
from witrack.libcheck.model import Cell, Library, points, unquote, value

# (relative, absolute in Liberty units) per entry type: |Liberty - found| <= rel*|found| + abs.
# Each is tight enough that a factor of 2 fails on every entry above a few times `abs`, and
# wide enough for what two independent benches of the same netlist and models differ by
# (ramp placement, time step, window ends): the measured spread is in reports/libcheck.md.
TOLERANCE: dict[str, tuple[float, float]] = {
    "delay": (0.05, 0.002),            # ns
    "transition": (0.06, 0.003),       # ns
    "power": (0.08, 0.0005),           # pJ, output internal energy per edge
    "pin_power": (0.10, 0.0002),       # pJ, input-pin internal energy per edge
    "capacitance": (0.05, 0.00001),    # pF
    "leakage": (0.10, 2e-6),           # nW
    "constraint": (0.05, 0.005),       # ns, setup/hold/recovery/removal
    "mpw": (0.05, 0.005),              # ns
}

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                 "rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")
CAPS = ("capacitance", "rise_capacitance", "fall_capacitance")


def entry_type(kind: str, ttype: str, pin_is_output: bool) -> str:
    """The tolerance class of an entry."""
    if kind in ("cell_rise", "cell_fall"):
        return "delay"
    if kind.endswith("transition"):
        return "transition"
    if kind in POWER_TABLES:
        return "power" if pin_is_output else "pin_power"
    if kind in CAPS:
        return "capacitance"
    if kind in ("leakage", "cell_leakage_power"):
        return "leakage"
    if kind.endswith("constraint"):
        return "mpw" if ttype == "min_pulse_width" else "constraint"
    return kind      # timing_sense, arc


@dataclass
class Verdict:
    cell: str
    etype: str
    kind: str
    pin: str
    related: str
    ttype: str
    when: str
    at: tuple[int, ...]
    x: tuple[float, ...]
    liberty: float | str | None
    found: float | str | None       # the figure the entry must hold (or the span's nearer end)
    ratio: float | None
    ok: bool
    why: str = ""

    def name(self) -> str:
        arc = f"{self.related}->{self.pin}" if self.related else self.pin
        w = f" when {self.when}" if self.when else ""
        pt = f" at {', '.join(f'{v:g}' for v in self.x)}" if self.x else ""
        return f"{self.cell} {arc} {self.ttype} {self.kind}{w}{pt}"


Key = tuple[str, str, str, str, str, str, tuple[int, ...]]


def liberty_entries(lib: Library, cell: Cell) -> dict[Key, tuple[float | str, tuple[float, ...]]]:
    """Every entry of a cell the verifier must match: {key: (Liberty value, coordinates)}."""
    out: dict[Key, tuple[float | str, tuple[float, ...]]] = {}
    c = cell.name
    for pg in cell.group.all("pin"):
        p = pg.name
        for k in CAPS:
            if k in pg.attrs:
                out[c, p, "", "capacitance", "", k, ()] = (float(pg.attrs[k]), ())
        for g in pg.all("timing"):
            tt = unquote(g.attrs.get("timing_type", "combinational"))
            w = unquote(g.attrs.get("when", ""))
            for r in unquote(g.attrs.get("related_pin", "")).split():
                if "timing_sense" in g.attrs or tt in ("combinational", "clear", "preset",
                                                       "three_state_enable", "three_state_disable"):
                    out[c, p, r, tt, w, "timing_sense", ()] = (unquote(g.attrs.get("timing_sense", "")), ())
                for kind, t in tables(g, TIMING_TABLES).items():
                    tab = lib.table(t)
                    for at in points(tab):
                        out[c, p, r, tt, w, kind, at] = (value(tab, at), _coords(tab, at))
        for g in pg.all("internal_power"):
            w = unquote(g.attrs.get("when", ""))
            for r in unquote(g.attrs.get("related_pin", "")).split() or [""]:
                for kind, t in tables(g, POWER_TABLES).items():
                    tab = lib.table(t)
                    for at in points(tab):
                        out[c, p, r, "internal_power", w, kind, at] = (value(tab, at), _coords(tab, at))
    for g in cell.group.all("leakage_power"):
        w = unquote(g.attrs.get("when", ""))
        out[c, "", "", "leakage", w, "leakage", ()] = (float(g.attrs["value"]), ())
    if "cell_leakage_power" in cell.group.attrs:
        out[c, "", "", "leakage", "", "cell_leakage_power", ()] = (
            float(cell.group.attrs["cell_leakage_power"]), ())
    return out


def _coords(tab: L.Table, at: tuple[int, ...]) -> tuple[float, ...]:
    return tuple(tab.index[k][i] for k, i in enumerate(at))


def found_key(f: dict) -> Key:
    """The entry a found figure is of (a Liberty entry's key, liberty_entries)."""
    return (f["cell"], f["pin"], f["related"], f["ttype"], f["when"], f["kind"], tuple(f["at"]))


def judge(etype: str, lib_v: float, f: dict) -> tuple[float | None, float | None, bool, str]:
    """(reference, ratio, ok, why) of one numeric entry."""
    vals = list(f["states"].values())
    if not vals:
        return None, None, False, f["note"] or "nothing measured"
    rel, ab = TOLERANCE[etype]
    if f["combine"] == "range":
        lo, hi = min(vals), max(vals)
        ref = min(max(lib_v, lo), hi)          # the span's nearer end (lib_v itself if inside)
        allow = rel * max(abs(lo), abs(hi)) + ab
    else:
        ref = max(vals)
        allow = rel * abs(ref) + ab
    ratio = lib_v / ref if ref else None
    ok = abs(lib_v - ref) <= allow
    why = "" if ok else (f"Liberty {lib_v:.5g}, found {ref:.5g}"
                         + (f" (states {min(vals):.5g}..{max(vals):.5g})" if len(vals) > 1 else "")
                         + f": more than {rel:.0%} + {ab:g} apart")
    if f["note"] and ok:
        ok, why = False, f["note"]
    return ref, ratio, ok, why


def compare(lib: Library, found: list[dict]) -> list[Verdict]:
    """A verdict for every Liberty entry of the library's cells and every found figure."""
    byk = {found_key(f): f for f in found}
    out: list[Verdict] = []
    cells = {f["cell"] for f in found} | set(lib.cells)
    for name in sorted(cells):
        if name not in lib.cells:
            continue
        cell = lib.cells[name]
        ents = liberty_entries(lib, cell)
        for key, (lv, x) in ents.items():
            c, p, r, tt, w, kind, at = key
            et = entry_type(kind, tt, p in cell.outputs)
            f = byk.get(key)
            v = Verdict(c, et, kind, p, r, tt, w, at, x, lv, None, None, False)
            if f is None:
                v.why = "not re-simulated"
            elif kind == "timing_sense":
                v.found = f["note"]
                signs = set(f["states"].values())
                sim = {1.0: "positive_unate", -1.0: "negative_unate"}.get(signs.pop()) \
                    if len(signs) == 1 else "non_unate" if signs else ""
                v.ok = lv in ("", f["note"]) and (not sim or sim == f["note"])
                if not v.ok:
                    v.why = (f"Liberty {lv or '(none)'}, function {f['note']}"
                             + (f", simulated {sim}" if sim and sim != f["note"] else ""))
            else:
                v.found, v.ratio, v.ok, v.why = judge(et, float(lv), f)
            out.append(v)
        for key, f in byk.items():
            if key[0] == name and key not in ents:
                et = entry_type(f["kind"], f["ttype"], f["pin"] in cell.outputs)
                out.append(Verdict(name, et, f["kind"], f["pin"], f["related"], f["ttype"],
                                   f["when"], tuple(f["at"]), tuple(f["x"]), None, None, None,
                                   False, f["note"] or "the Liberty has no such entry"))
    return out
