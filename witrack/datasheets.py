"""Datasheets docs/datasheets/<cell>.md, one page per wt333 cell, with their pictures beside them.

`python -m witrack.datasheets [--out build/gen/docs/datasheets] [cells...]`

Each page links two SVG files written next to it by witrack.figures, so that a reader of the
repository sees them (they are committed with the page): <cell>.svg, the layout of
build/wt333/gds/wt333__<cell>.gds, and, for a cell with logic, <cell>_timing.svg, delay and
internal energy against output load from our Liberty at both corners.

Every figure is read from a generated view, none is typed in: function from the cell script
(witrack.cells.logic), pin directions from the hand CDL, pin capacitance, delays and leakage from
our Liberty (lib/wt333__<corner>.lib), size and antenna areas from our LEF (lef/wt333.lef),
energy from the energy bench results (build/energy/, see reports/energy.md), kit widths and
leakage from the kit Liberty files, kit antenna areas from the kit LEF files.  A cell missing from any of them is an error naming the file.  Pages and
pictures are deterministic (no dates, ids or tool versions), so the committed files can be
compared byte for byte with fresh ones (witrack.committed).
"""
from __future__ import annotations

import argparse
import functools
import re
import time
from pathlib import Path

from witrack.committed import gen_path
from witrack import ROOT, cells as cells_mod, cli, figures, kit, liberty
from witrack.characterise.engine import corners
from witrack.characterise.proofs import energy, energy_report as er
from witrack.views import cdl_pins, lef_antenna

LIB = "wt333"
CORNERS = corners.used_for("liberty")
"""Our Liberty's corners (the corner table's use `liberty`), in table order; the energy study
runs at each of them too, under the same name."""
KIT_CORNER = CORNERS[0]
"""The corner of the kit comparison's leakage column: the table's first Liberty corner."""
KIT_HEIGHT = {"hd": 2.72, "hs": 3.33}     # um, the kit sites' heights (area / height = width)
PX_PER_UM = 80                            # layout picture scale (screen pixels per um)


def column(corner: str) -> str:
    """A corner's label in a page's table heads: its model section (tt, ss). `libraries` refuses
    Liberty corners that share a section, which this label could not tell apart."""
    return corners.corner(corner).section


def liberty_file(corner: str, root: Path = ROOT) -> Path:
    p = gen_path(f"lib/{LIB}__{corner}.lib", root)
    if not p.exists():
        raise FileNotFoundError(f"{p} missing: the datasheets read our Liberty (issue 5 item 2)")
    return p


def lef_size(cell: str, root: Path = ROOT) -> tuple[float, float]:
    """(width, height) in um from the MACRO's SIZE in lef/wt333.lef."""
    lef = gen_path(f"lef/{LIB}.lef", root)
    m = re.search(rf"^MACRO {LIB}__{cell}\n(.*?)^END {LIB}__{cell}", lef.read_text(), re.M | re.S)
    if not m:
        raise KeyError(f"MACRO {LIB}__{cell} not in {lef}")
    s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    return float(s.group(1)), float(s.group(2))


@functools.lru_cache(maxsize=None)
def lef_text(path: Path) -> str:
    return path.read_text()


def antenna_rows(cell: str, root: Path = ROOT) -> list[str]:
    """Antenna areas of each signal pin, ours (lef/wt333.lef) beside the kit twin's (kit LEFs)."""
    ours = lef_antenna(lef_text(gen_path(f"lef/{LIB}.lef", root)), f"{LIB}__{cell}")
    if not ours:
        return []
    twin = cells_mod.kit_name(cell)
    kits = {}
    for fam in kit.FAMILIES if twin is not None else ():
        try:
            kits[fam] = lef_antenna(lef_text(kit.lef(fam)), f"sky130_fd_sc_{fam}__{twin}")
        except KeyError:
            kits[fam] = {}
    um2 = lambda v: "-" if v is None else f"{v:.4f}"  # noqa: E731
    o = ["## Antenna areas (LEF, um^2)", "",
         f"Gate area (poly over diff) and source/drain diffusion area each pin's net reaches in the "
         f"cell, computed from the layout; kit twin {twin or 'none (a special cell)'} from the kit LEFs.", "",
         "| pin | gate | diff | kit hd gate | kit hd diff | kit hs gate | kit hs diff |",
         "|---|---|---|---|---|---|---|"]
    for p, (g, d) in ours.items():
        k = [kits.get(f, {}).get(p) for f in ("hd", "hs")]
        o.append(f"| {p} | {um2(g)} | {um2(d)} | " + " | ".join(
            "- | -" if x is None else f"{um2(x[0])} | {um2(x[1])}" for x in k) + " |")
    return o + [""]


def site_width(root: Path = ROOT) -> float:
    t = gen_path(f"lef/{LIB}_site.lef", root).read_text()
    return float(re.search(r"SIZE\s+([\d.]+)\s+BY", t).group(1))


def mid(tab: liberty.Table) -> tuple[float, dict[str, float]]:
    """The table value at its middle index point, and that point."""
    if not tab.index:
        return tab.values[0][0], {}
    pt = {v: idx[len(idx) // 2] for v, idx in zip(tab.variables, tab.index)}
    return tab.at(**pt), pt


TIMING_TABLES = ("cell_rise", "cell_fall", "rise_constraint", "fall_constraint")
SHORT = {"input_net_transition": "slew", "input_transition_time": "slew",
         "total_output_net_capacitance": "load", "related_pin_transition": "clk slew",
         "constrained_pin_transition": "slew"}


def timing_rows(g: liberty.Group, head: liberty.Group) -> dict[tuple, tuple[float, str]]:
    """(pin, related, type, when, table) -> (ns at the middle point, the point in words)."""
    rows = {}
    for pin in g.all("pin"):
        for t in pin.all("timing"):
            key0 = (pin.name, t.attrs.get("related_pin", ""), t.attrs.get("timing_type", "combinational"),
                    t.attrs.get("when", ""))
            for kind in TIMING_TABLES:
                for tg in t.all(kind):
                    val, pt = mid(liberty.table(tg, head))
                    where = ", ".join(f"{SHORT.get(k, k)} {v * (1e3 if 'capac' in k else 1):.3g}"
                                      f"{' fF' if 'capac' in k else ' ns'}" for k, v in pt.items())
                    rows[key0 + (kind,)] = (val, where)
    return rows


def fmt(x: float, nd: int = 2) -> str:
    return f"{x:.{nd}f}"


def function_lines(cell: str) -> list[str]:
    lg = cells_mod.logic(cell)
    out = [f"- `{o} = {e}`" for o, e in lg["function"].items()]
    out += [f"- `{o}` is high impedance while `{e}`" for o, e in lg["three_state"].items()]
    if lg["flop"]:
        f = lg["flop"]
        out.append(f"- flop (state IQ): next state `{f['next_state']}` on the rising edge of "
                   f"`{f['clocked_on']}`" + (f", cleared while `{f['clear']}`" if "clear" in f else "")
                   + (f", preset while `{f['preset']}`" if "preset" in f else ""))
    if not out and any(d == "INPUT" for d in cdl_pins(cells_mod.CELLS / f"{cell}.cdl", cell).values()):
        return ["- no logic: antenna diode from the input pin (cathode) to VNB (anode); LEF CLASS "
                "CORE ANTENNACELL, placed by the router's antenna repair"]
    return out or ["- no logic (power, well or filler cell)"]


NO_PLOT_TYPES = ("three_state_disable",)
"""Arcs left out of the plot: a disable is a gate event, the same delay at every load (see the
Liberty header)."""


def plotted_arc(pin: liberty.Group, head: liberty.Group) -> liberty.Group | None:
    """The output's representative arc for the plot: of its timing groups with both cell_rise
    and cell_fall tables (constraints, clear/preset and disables have not), the slowest at the
    middle table point (mean of rise and fall); the first of equals, in Liberty order."""
    best, worst = None, None
    for t in pin.all("timing"):
        if t.attrs.get("timing_type", "combinational") in NO_PLOT_TYPES:
            continue
        if not (t.all("cell_rise") and t.all("cell_fall")):
            continue
        d = sum(mid(liberty.table(t.all(k)[0], head))[0] for k in ("cell_rise", "cell_fall")) / 2
        if worst is None or d > worst:
            best, worst = t, d
    return best


def arc_key(pin: liberty.Group, t: liberty.Group) -> tuple[str, str, str, str]:
    """(output, related pin, timing type, when): the same arc at another corner."""
    return (pin.name, t.attrs.get("related_pin", ""), t.attrs.get("timing_type", "combinational"),
            t.attrs.get("when", ""))


def arc_words(key: tuple[str, str, str, str]) -> str:
    out, rel, kind, when = key
    return f"{rel} -> {out} ({kind}{', when ' + when if when else ''})"


def plotted_arcs(g: liberty.Group, head: liberty.Group) -> list[tuple[str, str, str, str]]:
    """The representative arc of every output that has one, in pin order."""
    return [arc_key(p, t) for p in g.all("pin") if (t := plotted_arc(p, head)) is not None]


def timing_group(g: liberty.Group, key: tuple[str, str, str, str], lib: Path) -> liberty.Group:
    """The timing group of an arc chosen at another corner: an error naming it if it is gone."""
    pin = next((p for p in g.all("pin") if p.name == key[0]), None)
    for t in pin.all("timing") if pin is not None else ():
        if arc_key(pin, t) == key:
            return t
    raise KeyError(f"{lib}: {g.name} has no arc {arc_words(key)}")


def internal_power(g: liberty.Group, key: tuple[str, str, str, str]) -> liberty.Group | None:
    """The output's internal_power group for the arc's related pin (and its when, if any)."""
    pin = next(p for p in g.all("pin") if p.name == key[0])
    return next((ip for ip in pin.all("internal_power") if ip.attrs.get("related_pin") == key[1]
                 and ip.attrs.get("when", "") == key[3]), None)


def _round(v: float) -> float:
    """Six significant digits: a table index in new units (0.0005 pF -> 0.5 fF) without the
    float residue that unit scaling leaves (0.5000000000000001)."""
    return float(f"{v:.6g}")


def _curves(tables: dict[str, liberty.Table], ns: float, ff: float, y_unit: float,
            slews: list[float]) -> tuple[figures.Curve, ...]:
    """One polyline per input slew (table row) and edge: value x y_unit against output load in
    fF (`ff` fF per Liberty capacitance unit); every table must have the slews `slews` (ns)."""
    out = []
    for edge, tab in tables.items():
        own = [_round(x * ns) for x in tab.index[0]]
        if own != slews:
            raise ValueError(f"{edge} table: input slews {own} ns, not the cell's {slews}")
        for k, row in enumerate(tab.values):
            out.append(figures.Curve(k, edge, tuple((_round(c * ff), v * y_unit)
                                                    for c, v in zip(tab.index[1], row))))
    return tuple(out)


def timing_svg(cell: str, groups: dict[str, liberty.Group], heads: dict[str, liberty.Group],
               libs: dict[str, Path]) -> str:
    """Delay (cell_rise solid, cell_fall dashed) and internal energy (rise_power, fall_power)
    against output load, one line per input slew, for each output's plotted arc at every corner
    (one row of panels per output and quantity, corners side by side on one y scale). The arcs
    are chosen at the first corner and looked up by name at the others."""
    first = CORNERS[0]
    keys = plotted_arcs(groups[first], heads[first])
    if not keys:
        raise KeyError(f"{libs[first]}: {LIB}__{cell} is a logic cell without a delay arc to plot")
    t0 = timing_group(groups[first], keys[0], libs[first])
    ns0 = er._unit(heads[first].attrs["time_unit"]) * 1e9
    slews = [_round(x * ns0) for x in liberty.table(t0.all("cell_rise")[0], heads[first]).index[0]]
    rows = []
    for key in keys:
        delay, power = [], []
        for c in CORNERS:
            head = heads[c]
            if str(head.attrs.get("voltage_unit")) != "1V":
                raise ValueError(f"{libs[c]}: voltage_unit {head.attrs.get('voltage_unit')} not handled")
            ff = er._unit(head.attrs["capacitive_load_unit"]) * 1e15   # fF per Liberty unit
            ns = er._unit(head.attrs["time_unit"]) * 1e9                # ns per Liberty unit
            title = f"{key[1]} -> {key[0]}, {c}"
            t = timing_group(groups[c], key, libs[c])
            tabs = {e: liberty.table(t.all(f"cell_{e}")[0], head) for e in ("rise", "fall")}
            delay.append(figures.Panel(title, "delay (ps)", _curves(tabs, ns, ff, ns * 1e3, slews)))
            ip = internal_power(groups[c], key)
            if ip is not None:   # energy per Liberty unit: capacitance unit x (1 V)^2
                ptabs = {e: liberty.table(ip.all(f"{e}_power")[0], head) for e in ("rise", "fall")}
                power.append(figures.Panel(title, "internal energy (fJ)", _curves(ptabs, ns, ff, ff, slews)))
        rows.append(delay)
        if len(power) == len(CORNERS):
            rows.append(power)
    return figures.chart_svg(f"{LIB}__{cell}: delay and internal energy against output load", rows,
                             [f"{x:g}" for x in slews], "input slew (ns):", "output load (fF)")


def layout_name(cell: str) -> str:
    """The layout picture's file, beside the page (mk/energy.mk names the same files)."""
    return f"{cell}.svg"


def timing_name(cell: str) -> str:
    """The delay/energy chart's file, beside the page (mk/energy.mk names the same files)."""
    return f"{cell}_timing.svg"


def gds_file(cell: str, root: Path = ROOT) -> Path:
    """The built layout the picture is drawn from; an error saying so if make has not built it."""
    p = root / "build" / LIB / "gds" / f"{LIB}__{cell}.gds"
    if not p.exists():
        raise FileNotFoundError(f"{p} missing: the layout picture is drawn from it (make)")
    return p


def pictures(cell: str, libs: dict[str, Path], root: Path = ROOT) -> dict[str, str]:
    """The page's pictures by file name: the layout, and the delay/energy chart of a logic cell
    (witrack.characterise.proofs.energy.is_logic, the test mk/energy.mk's ENERGY_CELLS makes too, so
    that make knows every file this writes)."""
    out = {layout_name(cell): figures.layout_svg(gds_file(cell, root), PX_PER_UM)}
    if energy.is_logic(cell):
        heads = {c: liberty.read_header(p) for c, p in libs.items()}
        groups = {c: liberty.read_cell(p, f"{LIB}__{cell}") for c, p in libs.items()}
        out[timing_name(cell)] = timing_svg(cell, groups, heads, libs)
    return out


def plot_lines(cell: str, g: liberty.Group, head: liberty.Group) -> list[str]:
    """The chart's section: the picture and which arc of each output it shows."""
    keys = plotted_arcs(g, head)
    no_energy = [arc_words(k) for k in keys if internal_power(g, k) is None]
    return ["## Delay and internal energy against load (Liberty tables)", "",
            f"![{LIB}__{cell} delay and internal energy]({timing_name(cell)})", "",
            "Each output's slowest arc at the middle table point: " + "; ".join(arc_words(k) for k in keys)
            + ". Delay (cell_rise solid, cell_fall dashed) and internal energy per edge (rise_power, "
            "fall_power) against output load, one line per input slew; the corners side by side on one "
            "scale." + (f" No internal_power table for {', '.join(no_energy)}." if no_energy else ""), ""]


def page(cell: str, libs: dict[str, Path], energy_res: dict) -> str:
    heads = {c: liberty.read_header(p) for c, p in libs.items()}
    groups = {c: liberty.read_cell(p, f"{LIB}__{cell}") for c, p in libs.items()}
    w, h = lef_size(cell)
    site = site_width()
    twin = cells_mod.kit_name(cell)
    o = [f"# {LIB}__{cell}", "",
         f"Generated by `python -m witrack.datasheets` from the cell script, hand CDL, "
         f"lib/{LIB}__<corner>.lib, lef/{LIB}.lef, the energy bench and the layout; do not edit.", "",
         "## Function", ""] + function_lines(cell) + [""]
    o += ["## Layout", "", f"![{LIB}__{cell} layout]({layout_name(cell)})", "",
          f"Size {fmt(w, 3)} x {fmt(h, 3)} um = {w / site:.0f} sites of {site} um; area "
          f"{fmt(w * h, 3)} um^2. Drawn from build/{LIB}/gds/{LIB}__{cell}.gds: each layer's shapes "
          "merged, pin shapes outlined with their names, the cell boundary dashed.", ""]
    # pins
    dirs = cdl_pins(cells_mod.CELLS / f"{cell}.cdl", cell)
    o += ["## Pins", "", "| pin | direction | "
          + " | ".join(f"capacitance {column(c)} (fF)" for c in CORNERS) + " |",
          "|---|---|" + "---|" * len(CORNERS)]
    for p, d in dirs.items():
        caps = []
        for c in CORNERS:
            pg = next((x for x in groups[c].all("pin") if x.name == p), None)
            cap = pg.attrs.get("capacitance") if pg is not None else None
            caps.append(fmt(float(cap) * 1e3) if cap is not None else "-")
        o.append(f"| {p} | {d.lower()} | " + " | ".join(caps) + " |")
    o.append("")
    o += antenna_rows(cell)
    # delays
    rows = {c: timing_rows(groups[c], heads[c]) for c in CORNERS}
    keys = sorted(set().union(*rows.values()))
    if keys:
        o += ["## Key delays and constraints (Liberty, middle table point)", "",
              "| pin | related | type | when | table | "
              + " | ".join(f"{column(c)} (ps)" for c in CORNERS) + " | at |",
              "|---|---|---|---|---|" + "---|" * len(CORNERS) + "---|"]
        for k in keys:
            vals = [rows[c].get(k) for c in CORNERS]
            at = next(v[1] for v in vals if v)
            o.append(f"| {k[0]} | {k[1]} | {k[2]} | {k[3] or '-'} | {k[4]} | " +
                     " | ".join("-" if v is None else f"{v[0] * 1e3:.1f}" for v in vals) +
                     f" | {at} |")
        o.append("")
    if energy.is_logic(cell):
        o += plot_lines(cell, groups[CORNERS[0]], heads[CORNERS[0]])
    # energy and leakage
    o += ["## Energy and leakage", ""]
    if energy.is_logic(cell):
        o += [f"Energy per output transition on the arc of reports/energy.md, "
              f"{energy.SLEW * 1e12:.0f} ps input slew, {energy.LOAD * 1e15:.0f} fF load "
              "(supply energy, and internal energy in the kit convention: each edge minus "
              "C V^2 / 2):", "",
              "| corner | arc | E rise fJ | E fall fJ | E mean fJ | internal mean fJ | kit hd internal fJ "
              "| kit hs internal fJ |", "|---|---|---|---|---|---|---|---|"]
        for c in CORNERS:
            r = energy_res[LIB, c, cell]
            ks = [er.kit_figure(cell, fam, c, r.arc) for fam in ("hd", "hs")]
            o.append(f"| {c} | {er.arc_text(r.arc)} | {er.fj(r.e_rise)} | {er.fj(r.e_fall)} | "
                     f"{er.fj(r.e_mean)} | {er.fj(r.internal()[2])} | " +
                     " | ".join("n/a" if k is None else er.fj(k.mean) for k in ks) + " |")
        o.append("")
    else:
        o += ["No switching arc: no energy per transition.", ""]
    o += ["| corner | leakage (Liberty cell_leakage_power, pW) |", "|---|---|"]
    for c in CORNERS:
        unit = er._unit(heads[c].attrs["leakage_power_unit"])
        lk = groups[c].attrs.get("cell_leakage_power")
        o.append(f"| {c} | {'-' if lk is None else pw(float(lk) * unit)} |")
    o.append("")
    # kit comparison
    if twin is None:
        return "\n".join(o + ["## Kit comparison", "", f"None: a special cell without a kit twin "
                               f"(KIT = None in cells/{cell}.py).", ""])
    o += ["## Kit comparison", "", f"Kit twin: {twin} (KIT in cells/{cell}.py). Widths "
          "from the kit Liberty area / site height; hs cells use low-Vt nfets.", "",
          f"| | width (um) | leakage {column(KIT_CORNER)} (pW) |", "|---|---|---|",
          f"| {LIB}__{cell} | {fmt(w, 3)} | " +
          _our_leak(groups[KIT_CORNER], heads[KIT_CORNER]) + " |"]
    for fam in kit.FAMILIES:
        path = kit.liberty(fam, KIT_CORNER)
        try:
            kg = liberty.read_cell(path, f"sky130_fd_sc_{fam}__{twin}")
        except KeyError:
            o.append(f"| sky130_fd_sc_{fam}__{twin} | not in the kit Liberty | - |")
            continue
        kh = liberty.read_header(path)
        kw = float(kg.attrs["area"]) / KIT_HEIGHT[fam]
        lk = float(kg.attrs.get("cell_leakage_power", 0)) * er._unit(kh.attrs["leakage_power_unit"])
        o.append(f"| sky130_fd_sc_{fam}__{twin} | {fmt(kw, 3)} | {pw(lk)} |")
    o.append("")
    return "\n".join(o)


def pw(x: float) -> str:
    """pW with one decimal; a value that rounds to zero prints as 0.0, not -0.0."""
    return f"{x * 1e12:.1f}" if round(x * 1e12, 1) != 0 else "0.0"


def _our_leak(g: liberty.Group, head: liberty.Group) -> str:
    lk = g.attrs.get("cell_leakage_power")
    return "-" if lk is None else pw(float(lk) * er._unit(head.attrs["leakage_power_unit"]))


LINK = re.compile(r"!\[[^\]]*\]\(([^)]+)\)")


def picture_links(text: str) -> list[str]:
    """The pictures a page shows (markdown image links), in page order."""
    return LINK.findall(text)


def link_faults(folder: Path) -> list[str]:
    """One message per picture link of a page in `folder` that is not a file beside the page
    (a link into build/ or elsewhere shows a reader of the repository a broken picture)."""
    out = []
    for page in sorted(folder.glob("*.md")):
        for link in picture_links(page.read_text()):
            if Path(link).name != link:
                out.append(f"{page}: picture {link} is not beside the page")
            elif not (folder / link).is_file():
                out.append(f"{page}: picture {link} missing")
    return out


def libraries(root: Path = ROOT) -> dict[str, Path]:
    """Our Liberty per corner; an error naming a missing file or a missing cell, or corners
    whose table heads would read the same (`column`)."""
    if len({column(c) for c in CORNERS}) != len(CORNERS):
        raise ValueError(f"Liberty corners {CORNERS} share a model section: the datasheets' "
                         "columns (labelled by section) could not tell them apart")
    libs = {c: liberty_file(c, root) for c in CORNERS}
    for c, p in libs.items():
        have = set(liberty.cell_names(p))
        missing = [x for x in cells_mod.names() if f"{LIB}__{x}" not in have]
        if missing:
            raise KeyError(f"{p} has no cell {', '.join(missing)}")
    return libs


def generate(cells: list[str], out: Path, energy_root: Path) -> list[Path]:
    """Write each cell's page and pictures into `out`. Generating every cell also deletes the
    other files there (a removed cell's page, a picture no page links), so that `out` holds
    exactly what the committed docs/datasheets/ should."""
    libs = libraries()
    res = er.results(energy_root)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        t0 = time.monotonic()
        for name, text in [*pictures(cell, libs).items(), (f"{cell}.md", page(cell, libs, res))]:
            (out / name).write_text(text)
            written.append(out / name)
        print(f"datasheet: {cell}: {out / cell}.md ({time.monotonic() - t0:.2f} s)", flush=True)
    if sorted(cells) == cells_mod.names():
        for p in sorted(set(out.iterdir()) - set(written)):
            p.unlink()
            print(f"datasheet: removed {p} (no cell writes it)", flush=True)
    bad = link_faults(out)
    if bad:
        raise FileNotFoundError("\n".join(bad))
    return written


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cells (default: all)")
    ap.add_argument("--out", default=str(gen_path("docs/datasheets")))
    ap.add_argument("--energy", default=str(ROOT / "build" / "energy"))
    a = ap.parse_args(argv)
    generate(a.cells or cells_mod.names(), Path(a.out), Path(a.energy))
    return 0


if __name__ == "__main__":
    cli.run(main)
