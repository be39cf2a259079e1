"""Floors and tolerances for the checks on simulated figures, derived from the simulator's settings.

A check on a figure from ngspice has to tell a real value from the simulator's own residue.
A bare constant such as "1e-16 A" cannot do that: it does not change with the supply, the
deck's options or the cell, and nobody can tell whether it is still right after one of those
changes. It also says nothing about what to report when the check fails. Every floor here is
computed from the deck's `.option` line (ngspice's defaults where the line sets nothing), the
corner's supply, or the precision with which numbers are written into a deck or printed by
`meas`. The checks in `witrack.characterise` and its tests use these functions and state the
floor in their messages.

The numbers from ngspice:
- ngspice's `.options` defaults (manual, "Options"): ABSTOL 1e-12 A, RELTOL 1e-3, VNTOL
  1e-6 V, GMIN 1e-12 S. A Newton iteration converges when every node voltage changes by less
  than RELTOL x |V| + VNTOL.
- GMIN is a conductance that BSIM4 puts in parallel with each of a FET's two junctions,
  drain-bulk and source-bulk (b4ld.c: gbs = ... + CKTgmin, cbs = ... + CKTgmin * vbs_jct).
  All our FETs are level-54 BSIM4 instances inside the kit's subcircuits. ngspice adds no
  conductance from a node to ground unless GSHUNT is set, which no deck of ours does.
- `meas` prints 7 significant digits (`%e`: "4.277481e-09").
"""
from __future__ import annotations

import math
import re

NGSPICE_DEFAULTS = {"gmin": 1e-12, "abstol": 1e-12, "reltol": 1e-3, "vntol": 1e-6}
"""ngspice's value for each option a deck leaves unset."""

MEAS_DIGITS = 7
"""Significant digits of a value printed by `meas`."""


def option(options: str, name: str) -> float:
    """The value of `name` in a deck's `.option` line, or ngspice's default if the line does not
    set it. A floor read this way follows the deck: change gmin in the line, and the floor moves
    with it."""
    m = re.search(rf"\b{name}\s*=\s*(\S+)", options, re.I)
    return float(m.group(1)) if m else NGSPICE_DEFAULTS[name]


def leak_floor(options: str, vdd: float) -> float:
    """A: the least supply current that a static state of a cell with a channel path between
    the rails can draw in ngspice: gmin x VDD / 2.

    Why: every node of such a path has a junction to a bulk at a rail: VPB (VDD) for a pfet's
    diffusion, VNB (0) for an nfet's. Each of those junctions has gmin in parallel. Three cases:
    - The path mixes pfets and nfets. At the node at V where they meet, gmin x (VDD - V) flows
      in from VPB and gmin x V flows out to VNB. The supply current equals the ground current,
      so it is at least the larger of the two, which is at least gmin x VDD / 2.
    - The path has only nfets. VPWR then touches an nfet diffusion, and gmin x VDD flows
      straight across that junction.
    - The path has only pfets. VGND then touches a pfet diffusion: gmin x VDD again.
    A cell with no channel path (TIEHI, TIELO) has no junction across the rails and draws
    exactly 0 through gmin. What it reads instead is rounding.

    A current below this floor therefore cannot come from a state that has a path, and is
    written as 0. A current of this size flowing back into VPWR cannot be leakage either: a
    bench that reads it is broken.

    Measured on the Liberty benches (gmin 1e-15 S):
    - The floor is 9e-16 A at tt_025C_1v80 and 8e-16 A at ss_100C_1v60.
    - The smallest real leakage of the library is NAND3_1 with every input low at tt,
      3.87e-15 A, 4.3 x the floor. That stack state reads gmin x VDD at Y plus the
      subthreshold current of its off stack.
    - The residue of the tie cells reaches 2.08e-17 A (TIEHI at ss), 38 x below the floor.
    - An upper bound on the gmin current instead, gmin x VDD x (two junctions per device),
      would be 2.2e-14 A for NAND3_1. It would write the stack states of six cells at tt as
      0: NAND3_1, NAND2_1, OAI21_1, NAND2_2, OAI22_1 and AOI22_1."""
    return option(options, "gmin") * vdd / 2


K_OVER_Q = 8.617333262e-5
"""V/K: Boltzmann's constant over the elementary charge (CODATA 2018, exact in SI)."""


def settled_tol(options: str, temp_c: float) -> float:
    """V: how far a held node may sit from its rail and still count as settled for a leakage
    figure: RELTOL x kT/q. A subthreshold current depends on its gate voltage as
    exp(V / (n kT/q)) with n >= 1. An offset of RELTOL x kT/q on a node therefore changes the
    leakage of the gates it drives by at most RELTOL, the accuracy to which ngspice computes
    the figure anyway. That is 26 uV at 25 C and 32 uV at 100 C. Real offsets are leakage x
    R_on, well under a microvolt."""
    return option(options, "reltol") * K_OVER_Q * (temp_c + 273.15)


def printed(x: float, digits: int = MEAS_DIGITS) -> float:
    """Half a unit in the last printed digit of `x` written with `digits` significant digits:
    how far the written value can be from the simulator's double."""
    if x == 0:
        return 0.0
    return 0.5 * 10 ** (math.floor(math.log10(abs(x))) - (digits - 1))


def energy_floor(options: str, vdd: float, window: float) -> float:
    """J: the energy that ngspice's current tolerance alone can add up over a window:
    ABSTOL x VDD x window. Each time point's supply current is converged only to within
    ABSTOL + RELTOL x |I|. Summed over the steps of the window, the absolute part is at most
    ABSTOL x window. An energy at or below this bound has no sign that can be trusted."""
    return option(options, "abstol") * vdd * window
