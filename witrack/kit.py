"""Where the process kit and the flow lie on this machine, and how a committed file names them.

Both places come from the environment only ($PDK_ROOT with sky130A, $FLOW_HOME with ORFS's
flow folder): a path typed into the code would hold for one machine, and a committed report that
printed one would differ on the next. Reports name a kit file relative to its variable
("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"), so they read the same everywhere.
"""
from __future__ import annotations

import os
from pathlib import Path

from witrack import cli
from witrack.signoff.tools import ToolError

VARIABLES = {"PDK_ROOT": "the process kits (sky130A beneath it)",
             "FLOW_HOME": "OpenROAD-flow-scripts' flow folder (platforms/sky130hs beneath it)"}
PDK = "sky130A"
"""The one process this library is drawn for (its folder under $PDK_ROOT)."""


def _folder(var: str) -> Path:
    value = os.environ.get(var)
    if not value:
        raise ToolError(f"{var} is not set: it names {VARIABLES[var]}")
    return Path(value)


def pdk_root() -> Path:
    """$PDK_ROOT: the folder that holds sky130A."""
    return _folder("PDK_ROOT")


def pdk() -> Path:
    """$PDK_ROOT/sky130A."""
    return pdk_root() / PDK


def flow_home() -> Path:
    """$FLOW_HOME: ORFS's flow folder (its Makefile, platforms/, scripts/)."""
    return _folder("FLOW_HOME")


def platform(name: str) -> Path:
    """An ORFS platform folder, such as platforms/sky130hs (the only copy of the kit's hs views)."""
    return flow_home() / "platforms" / name


def shown(path: Path | str) -> str:
    """`path` as a committed file names it: under $PDK_ROOT or $FLOW_HOME it is written relative to
    the variable, so no report carries this machine's folders."""
    p = str(path)
    for var in VARIABLES:
        root = os.environ.get(var)
        if root and (p == root or p.startswith(root.rstrip("/") + "/")):
            return f"${var}" + p[len(root.rstrip("/")):]
    return p


# ---- the kit's standard-cell views we compare with, each read in place from its one real place:
# hd ships with the PDK; hs only inside ORFS's sky130hs platform
FAMILIES = ("hd", "hs")


def _family(family: str) -> Path:
    if family == "hd":
        return pdk() / "libs.ref" / "sky130_fd_sc_hd"
    if family == "hs":
        return platform("sky130hs")
    raise ValueError(f"no kit cell family {family!r} on this machine (there are {', '.join(FAMILIES)})")


def lef(family: str) -> Path:
    """The family's cell LEF (hs: the platform's merged LEF, which holds the MACROs)."""
    return _family(family) / "lef" / ("sky130_fd_sc_hd.lef" if family == "hd" else "sky130_fd_sc_hs_merged.lef")


def liberty(family: str, corner: str) -> Path:
    """The family's Liberty at a kit corner name, such as tt_025C_1v80."""
    return _family(family) / "lib" / f"sky130_fd_sc_{family}__{corner}.lib"


def gds(family: str) -> Path:
    return _family(family) / "gds" / f"sky130_fd_sc_{family}.gds"


def require() -> None:
    """Stop, naming it, if a kit folder the build reads is missing: the process kit, the hd cells
    and ORFS's sky130hs platform (the flow and the only copy of the kit's hs views)."""
    for path, what in ((pdk(), "the sky130A process kit"),
                       (pdk() / "libs.ref" / "sky130_fd_sc_hd", "the kit's hd cells"),
                       (flow_home() / "Makefile", "OpenROAD-flow-scripts' flow Makefile"),
                       (platform("sky130hs"), "ORFS's sky130hs platform")):
        if not path.exists():
            raise ToolError(f"{path} missing: {what}")


if __name__ == "__main__":
    cli.run(require)
