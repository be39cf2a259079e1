"""Cell templates: height, site, tracks, rails, well/implant bands and device rows, as data.

Nothing about a template is hard-coded elsewhere: a cell script or the retargeter asks the
template for every vertical coordinate and every track, so the same script draws on any template
and a new template (lvt variant, a retarget back to 2.72 um) is a YAML file, not a code fork.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import yaml

from witrack import ROOT, WitrackError
from witrack.geometry import VT_IMPLANTS
from witrack.rules import Rules

TEMPLATES = ROOT / "templates"


class TemplateError(WitrackError, ValueError):
    """A template file that is missing, malformed or off the manufacturing grid."""


@dataclass(frozen=True)
class Band:
    bottom: float
    top: float


@dataclass(frozen=True)
class Template:
    name: str
    height: float
    site_name: str
    site: float
    x_offset: float
    x_pitch: float
    y_offset: float
    y_pitch: float
    rail_width: float
    li_rail_width: float
    nwell: Band
    nwell_overhang: float
    nsdm: Band
    psdm: Band
    hvtp: Band
    n_diff_bottom: float
    p_diff_top: float
    vt_implant: dict[str, str | None]
    """The library's device flavour: per FET type (nfet, pfet), the Vt implant that lies over
    every one of its gates, or None for a gate under no Vt implant. Sign-off (markers) holds each
    gate to it, so a low-Vt variant is this entry ({nfet: lvtn, pfet: lvtn}), not new code."""

    def track_x(self, k: int) -> float:
        """x of the k-th li1 pin column."""
        return round(self.x_offset + k * self.x_pitch, 6)

    def track_y(self, j: int) -> float:
        """y of the j-th horizontal track row."""
        return round(self.y_offset + j * self.y_pitch, 6)

    @property
    def n_tracks_y(self) -> int:
        return int(math.floor((self.height - self.y_offset) / self.y_pitch - 1e-9)) + 1

    def width(self, sites: int) -> float:
        return round(sites * self.site, 6)

    def sites_for(self, width: float) -> int:
        """Smallest whole number of sites that holds `width`."""
        return int(math.ceil(width / self.site - 1e-9))

    def on_track_x(self, x: float) -> bool:
        k = (x - self.x_offset) / self.x_pitch
        return abs(k - round(k)) < 1e-6

    def on_track_y(self, y: float) -> bool:
        j = (y - self.y_offset) / self.y_pitch
        return abs(j - round(j)) < 1e-6


def _band(data: dict, key: str, path: Path) -> Band:
    try:
        lo, hi = (float(v) for v in data[key])
    except (KeyError, TypeError, ValueError):
        raise TemplateError(f"{path}: '{key}' must be a [bottom, top] pair in um") from None
    if hi <= lo:
        raise TemplateError(f"{path}: '{key}' band is empty ({lo} .. {hi})")
    return Band(lo, hi)


def _vt_implant(data: object, path: Path) -> dict[str, str | None]:
    """The `vt_implant` entry: exactly the keys nfet and pfet, each a Vt implant layer or null."""
    if not isinstance(data, dict) or set(data) != {"nfet", "pfet"}:
        raise TemplateError(f"{path}: 'vt_implant' must give nfet and pfet, each one of {list(VT_IMPLANTS)} or null")
    bad = {k: v for k, v in data.items() if v is not None and v not in VT_IMPLANTS}
    if bad:
        raise TemplateError(f"{path}: 'vt_implant' {bad} is not a Vt implant ({', '.join(VT_IMPLANTS)}) or null")
    return dict(data)


def load(name: str, rules: Rules, directory: Path = TEMPLATES) -> Template:
    """Read templates/<name>.yaml and check every length lies on the rule table's grid."""
    path = directory / f"{name}.yaml"
    try:
        d = yaml.safe_load(path.read_text())
    except OSError:
        raise TemplateError(f"no template '{name}' ({path} not found)") from None
    except yaml.YAMLError as exc:
        raise TemplateError(f"{path}: not valid YAML: {exc}") from None
    try:
        w = d["wells"]
        t = Template(
            name=d["name"], height=float(d["height"]),
            site_name=d["site"]["name"], site=float(d["site"]["width"]),
            x_offset=float(d["tracks"]["x"]["offset"]), x_pitch=float(d["tracks"]["x"]["pitch"]),
            y_offset=float(d["tracks"]["y"]["offset"]), y_pitch=float(d["tracks"]["y"]["pitch"]),
            rail_width=float(d["rails"]["met1_width"]), li_rail_width=float(d["rails"]["li1_width"]),
            nwell=_band(w, "nwell", path), nwell_overhang=float(w["nwell_overhang"]),
            nsdm=_band(w, "nsdm", path), psdm=_band(w, "psdm", path), hvtp=_band(w, "hvtp", path),
            n_diff_bottom=float(d["rows"]["n_diff_bottom"]), p_diff_top=float(d["rows"]["p_diff_top"]),
            vt_implant=_vt_implant(d["vt_implant"], path),
        )
    except (KeyError, TypeError, ValueError) as exc:
        raise TemplateError(f"{path}: missing or non-numeric entry {exc}") from None
    if t.name != name:
        raise TemplateError(f"{path}: name '{t.name}' does not match the file name '{name}'")
    grid = rules.grid
    for field, value in vars(t).items():
        vals = (value.bottom, value.top) if isinstance(value, Band) else (value,)
        for v in vals:
            if isinstance(v, float) and abs(round(v / grid) * grid - v) > 1e-9:
                raise TemplateError(f"{path}: '{field}' = {v} is off the {grid} um grid")
    return t
