"""Router pin access: does OpenROAD find an access point on every signal pin of every row cell?

After compaction, met1 of another net over (or within m1.2 of) an li1 pin leaves the detailed
router no place to drop its li1-met1 via (DRT-0073, found only when a block is routed). This
check finds that per cell in seconds: one OpenROAD process reads the sky130hs tech LEF, our SITE
LEF and our library LEF, places every row cell in a small design and runs `pin_access` with the
routing layers the sky130hs flow uses (met1..met5, tracks from the platform's make_tracks.tcl).

The site (0.48 um) is not a multiple of the vertical met1 track pitch (0.37 um), so where a
cell lands decides which met1 tracks cross its pins: each cell is placed at every site offset
modulo lcm(0.48, 0.37) = 37 sites, in both row orientations (N and FS), so no placement the
block can choose is left untried.
"""
from __future__ import annotations

import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from witrack.committed import gen_path
from witrack import ROOT, WitrackError, cli, kit

DBU = 1000
OFFSETS = 37
"""lcm(site 0.48, met1 x-pitch 0.37) / site: the distinct met1-track alignments of a cell."""
SKIP_CLASSES = {"CORE SPACER", "CORE WELLTAP"}
"""Fillers and the tap cell have no signal pins: not row cells for this check."""


class PinAccessError(WitrackError, RuntimeError):
    """Bad input or OpenROAD did not run (never a missing access point: that is a result)."""


@dataclass(frozen=True)
class Macro:
    name: str
    width: float
    signals: tuple[str, ...]


def read_macros(lef: Path) -> list[Macro]:
    """Row cells of a library LEF with their signal pins (USE SIGNAL)."""
    text = lef.read_text()
    out = []
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.S | re.M):
        body = m.group(2)
        cls = re.search(r"^\s*CLASS ([^;]+?) ;", body, re.M)
        size = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", body, re.M)
        if not cls or not size:
            raise PinAccessError(f"{lef}: macro {m.group(1)} has no CLASS or SIZE")
        sig = tuple(p for p, use in re.findall(r"^  PIN (\S+)\n(?:(?!  END).*\n)*?\s+USE (\w+) ;", body, re.M)
                    if use == "SIGNAL")
        if cls.group(1) not in SKIP_CLASSES:
            out.append(Macro(m.group(1), float(size.group(1)), sig))
    if not out:
        raise PinAccessError(f"{lef}: no row cells")
    return out


def design_def(macros: list[Macro], site_name: str, site: float, height: float) -> str:
    """Two rows (N, FS) per cell, the cell at every one of the OFFSETS met1-track alignments.

    Instances are one site apart (no neighbour's shapes near a pin: this checks the cell
    itself); a stride of w+1 sites that is not a multiple of 37 visits every residue."""
    rows, comps, nets = [], [], []
    y = 0
    for m in macros:
        w = round(m.width / site)
        stride = w + 1 if (w + 1) % OFFSETS else w + 2
        for orient in ("N", "FS"):
            r = len(rows)
            ny = round(y * DBU)
            rows.append(f"ROW row{r} {site_name} 0 {ny} {orient} DO {OFFSETS * stride + 1} BY 1 "
                        f"STEP {round(site * DBU)} 0 ;")
            for k in range(OFFSETS):
                inst = f"{m.name}_{orient}_{k}"
                comps.append(f"- {inst} {m.name} + PLACED ( {round(k * stride * site * DBU)} {ny} ) {orient} ;")
                nets += [f"- {inst}_{p} ( {inst} {p} ) ;" for p in m.signals]
            y += height
    width = max(round(site * DBU) * int(r.split(" DO ")[1].split()[0]) for r in rows)
    return "\n".join([
        "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pin_access ;",
        f"UNITS DISTANCE MICRONS {DBU} ;", f"DIEAREA ( 0 0 ) ( {width} {round(y * DBU)} ) ;",
        *rows, f"COMPONENTS {len(comps)} ;", *comps, "END COMPONENTS",
        f"NETS {len(nets)} ;", *nets, "END NETS", "END DESIGN", ""])


TCL = """\
read_lef {tlef}
read_lef {site_lef}
read_lef {lib_lef}
read_def {deff}
source {tracks}
set_routing_layers -signal met1-met5
if {{[catch {{pin_access}} msg]}} {{ puts "PA-ERROR $msg" }}
foreach inst [[ord::get_db_block] getInsts] {{
  foreach it [$inst getITerms] {{
    set m [$it getMTerm]
    if {{[$m getSigType] ne "SIGNAL"}} continue
    puts "AP [$inst getName] [$m getName] [llength [$it getPrefAccessPoints]]"
  }}
}}
"""


@dataclass(frozen=True)
class Result:
    cells: int
    no_access: set[str]
    """`cell/pin` of every signal pin OpenROAD finds no access point on."""
    fewest: dict[str, int]
    """Fewest preferred access points of `cell/pin` over its placements (empty if any failed)."""


def run(lib: str = "wt333", workdir: Path | None = None, *, lib_lef: Path | None = None,
        root: Path = ROOT) -> Result:
    """Run OpenROAD pin access on every row cell of `lib` (its committed LEF unless given)."""
    from witrack import rules, template

    platform = kit.platform("sky130hs")
    tlef = platform / "lef/sky130_fd_sc_hs.tlef"
    tracks = platform / "make_tracks.tcl"
    lib_lef = lib_lef or gen_path(f"lef/{lib}.lef", root)
    site_lef = gen_path(f"lef/{lib}_site.lef", root)
    for p in (tlef, tracks, lib_lef, site_lef):
        if not p.exists():
            raise PinAccessError(f"missing input {p}")
    t = template.load(lib, rules.load(), root / "templates")
    macros = read_macros(lib_lef)
    workdir = workdir or root / "build" / lib / "pin_access"
    workdir.mkdir(parents=True, exist_ok=True)
    deff = workdir / "pin_access.def"
    deff.write_text(design_def(macros, t.site_name, t.site, t.height))
    tcl = workdir / "pin_access.tcl"
    tcl.write_text(TCL.format(tlef=tlef, site_lef=site_lef, lib_lef=lib_lef, deff=deff, tracks=tracks))
    t0 = time.monotonic()
    print(f"[pin_access] {lib}: {len(macros)} cells x {OFFSETS} offsets x 2 orientations", flush=True)
    p = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, cwd=workdir)
    (workdir / "openroad.log").write_text(p.stdout + p.stderr)
    print(f"[pin_access] {lib}: openroad {time.monotonic() - t0:.1f} s", flush=True)
    if "PA-ERROR" in p.stdout:
        # pin_access stops after naming every pin without an access point (DRT-0073); the
        # stored access points are then empty, so the named pins are the result
        named = re.findall(r"DRT-0073\] No access point for \S+/(\S+) \((\S+)\)", p.stdout + p.stderr)
        if not named:
            raise PinAccessError(f"pin_access failed without DRT-0073; see {workdir / 'openroad.log'}")
        return Result(len(macros), {f"{c}/{pin}" for pin, c in named}, {})
    counts: dict[str, int] = {f"{m.name}/{s}": 2 * OFFSETS for m in macros for s in m.signals}
    seen = dict.fromkeys(counts, 0)
    for inst, pin, n in re.findall(r"^AP (\S+) (\S+) (\d+)$", p.stdout, re.M):
        key = f"{inst.rsplit('_', 2)[0]}/{pin}"
        counts[key], seen[key] = min(counts[key], int(n)), seen[key] + 1
    short = [k for k, v in seen.items() if v != 2 * OFFSETS]
    if p.returncode != 0 or short:
        raise PinAccessError(f"openroad failed (rc {p.returncode}) or reported no counts for {short[:5]}; "
                             f"see {workdir / 'openroad.log'}")
    return Result(len(macros), {k for k, n in counts.items() if n == 0}, counts)


def main(argv: list[str] | None = None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="python -m witrack.pin_access", description=__doc__.splitlines()[0])
    ap.add_argument("--lib", default="wt333")
    a = ap.parse_args(argv)
    res = run(a.lib)
    for pin in sorted(res.no_access):
        print(f"[pin_access] NO ACCESS POINT {pin}")
    if res.fewest:
        low = min(res.fewest, key=res.fewest.get)
        print(f"[pin_access] fewest access points: {low} ({res.fewest[low]})")
    print(f"[pin_access] {a.lib}: {res.cells} cells, "
          f"{'every signal pin accessible' if not res.no_access else f'{len(res.no_access)} pins without access'}")
    bad = res.no_access
    return 1 if bad else 0


if __name__ == "__main__":
    cli.run(main)
