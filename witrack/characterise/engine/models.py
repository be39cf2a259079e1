"""The device models every bench loads: the FET and diode models of one section of the kit's
sky130.lib.spice, read in place, and the single-thread option line that heads every deck."""
from __future__ import annotations

import functools
import re
from pathlib import Path

from witrack import kit
from witrack.characterise.engine import ngspice


def pdk_lib() -> Path:
    """The kit's combined SPICE model library ($PDK_ROOT/sky130A, read in place)."""
    p = kit.pdk() / "libs.tech/combined/sky130.lib.spice"
    if not p.exists():
        raise FileNotFoundError(f"SKY130 combined model library not found: {p}")
    return p


# the files of a section that our devices (nfet_01v8, pfet_01v8_hvt, and the antenna diode
# diode_pw2nd_05v5) need: the section's parameters and the continuous FET and diode models;
# bjt, resistor, capacitor and the legacy discrete (RF, SONOS, SRAM) models are left out
DEVICE_INCLUDES = re.compile(r"^continuous/(parameters_\w+|models_global|models_fet|models_diodes)\.spice$")


@functools.lru_cache(maxsize=None)
def spice_setup(section: str) -> str:
    """Deck lines every bench starts with: ngspice single-threaded, and the FET and diode
    models of `section` of sky130.lib.spice, read in place.

    Why single-threaded: ngspice's OpenMP worker hands off to the main thread at every time
    step (8723 voluntary context switches for one small INV_1 deck); on a loaded core each
    hand-off waits for a time slice, and a 0.4 s deck took 11-14 s beside other simulations.
    Our processes already run in parallel, one per core. (OMP_NUM_THREADS=1 did not stop it.)

    Why these models only: `.lib sky130.lib.spice <section>` parses every device of the kit
    (~4.5 s per ngspice run); our extracted cells hold only nfet_01v8, pfet_01v8_hvt and (DIODE)
    diode_pw2nd_05v5, whose models come from the section's `.param` switches and its continuous
    parameter/global/FET/diode files (~0.25 s). The lines are read from the section itself, so a kit update cannot leave
    them stale, and tests/test_models.py checks that a cell simulates identically with the
    whole section. Cached: every deck of a run starts with it."""
    lib = pdk_lib()
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", lib.read_text(), re.M | re.S)
    if not m:
        raise ValueError(f"no section .lib {section} in {lib}")
    params, incs = [], []
    for line in m.group(1).splitlines():
        if re.match(r"\.param\s", line, re.I):
            params.append(line.strip())
        elif mi := re.match(r"\.include\s+\"?([^\"\s]+)\"?", line, re.I):
            if DEVICE_INCLUDES.match(mi.group(1)):
                incs.append(lib.parent / mi.group(1))
    need = {"models_global.spice", "models_fet.spice", "models_diodes.spice"}
    if not need <= {p.name for p in incs} or not any(p.name.startswith("parameters_fet") for p in incs):
        raise ValueError(f".lib {section} in {lib}: device model files not found ({sorted(need)}, "
                         f"parameters_fet_*); the kit's library layout changed")
    for p in incs:
        if not p.exists():
            raise FileNotFoundError(f"{p} (included by .lib {section} of {lib}) missing")
    return "\n".join([ngspice.THREADS, f"* FET and diode models of .lib {lib} {section}", *params,
                      *(f".include {p}" for p in incs)])
