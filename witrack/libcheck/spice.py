"""The verifier's own SPICE side: netlist ports, decks and the ngspice run.

Independent of witrack.characterise on purpose (issue 20): a deck-writing or runner bug there
must not repeat here. The models: every `.param` and every `continuous/` model file of the
section of the kit's combined sky130.lib.spice (FET, BJT, diode, resistor, capacitor models),
without its legacy discrete files: 0.17 s to load instead of 8 s for the whole `.lib`, with
identical results (120 measurements of an FA_1 deck equal to the last digit). A run is
`ngspice -n -b` (no .spiceinit) with stdin closed, single-threaded (`.options num_threads=1`),
in the job's own folder; a deck whose finished log is already there
with the same text is not run again (ngspice is deterministic).
"""
from __future__ import annotations

import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from witrack import kit
from witrack.libcheck.model import Corner, LibcheckError

THREADS = ".options num_threads=1"
MEAS = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?=\s|$)", re.M)


def model_lib() -> Path:
    p = kit.pdk() / "libs.tech/combined/sky130.lib.spice"
    if not p.exists():
        raise LibcheckError(f"the kit's SPICE model library is missing: {p}")
    return p


@lru_cache(maxsize=None)
def models(section: str) -> tuple[str, ...]:
    """The `.param` lines and the continuous model files of one section, read in place."""
    lib = model_lib()
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*\n(.*?)^\.endl", lib.read_text(), re.M | re.S)
    if not m:
        raise LibcheckError(f"no section {section} in {lib}")
    out = []
    for ln in m.group(1).splitlines():
        if ln.lower().startswith(".param"):
            out.append(ln.strip())
        elif (i := re.match(r'\.include\s+"?(continuous/[^"\s]+)', ln, re.I)):
            f = lib.parent / i.group(1)
            if not f.exists():
                raise LibcheckError(f"{f} (section {section} of {lib}) missing")
            out.append(f".include {f}")
    if not any("models_fet" in ln for ln in out):
        raise LibcheckError(f"section {section} of {lib} includes no continuous/models_fet.spice")
    return tuple(out)


@lru_cache(maxsize=None)
def defined(section: str) -> frozenset[str]:
    """The device names (subcircuits and models, bin suffix dropped) the continuous files of a
    section define."""
    names = set()
    for ln in models(section):
        if ln.startswith(".include"):
            text = Path(ln.split(None, 1)[1]).read_text()
            names |= {n.lower().split(".")[0] for n in
                      re.findall(r"^\.(?:subckt|model)\s+(\S+)", text, re.M | re.I)}
    return frozenset(names)


def model_lines(section: str, devices: set[str]) -> list[str]:
    """The continuous models where they define every device the deck's netlists use (ours:
    nfet_01v8, pfet_01v8_hvt, the antenna diode); else the whole `.lib` section (the kit's hd
    netlists also use special_nfet_01v8, defined only by its legacy discrete files)."""
    if {d.lower() for d in devices} <= defined(section):
        return list(models(section))
    return [f".lib {model_lib()} {section}"]


@dataclass(frozen=True)
class Netlist:
    """A cell's SPICE subcircuit: the file it is in, its name and its ports in order."""
    path: Path
    subckt: str
    ports: tuple[str, ...]
    size: int               # devices (X lines) of the subcircuit
    devices: frozenset[str]  # the device models its X lines name


def netlist(path: Path, subckt: str) -> Netlist:
    """The `.subckt` line of `subckt` in `path` (continuation lines joined)."""
    if not path.exists():
        raise LibcheckError(f"netlist {path} missing (for {subckt})")
    text = re.sub(r"\n\+", " ", path.read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise LibcheckError(f"no .subckt {subckt} in {path}")
    end = re.compile(r"^\.ends\b", re.M | re.I).search(text, m.end())
    body = text[m.end():end.start() if end else len(text)]
    xs = [ln.split() for ln in body.splitlines() if ln[:1] in ("X", "x")]
    devices = frozenset(next(w for w in reversed(x) if "=" not in w) for x in xs)
    return Netlist(path.absolute(), subckt, tuple(p for p in m.group(1).split() if "=" not in p),
                   len(xs), devices)


def fmt(x: float) -> str:
    return f"{x:.6g}"


BUDGET = 200
"""Devices (FETs) per ngspice run. ngspice's subcircuit and parameter expansion grows with the
square of the devices in a deck (FA_1, 28 FETs: 6 instances 1 s, 24 14 s, 48 67 s, 72 131 s,
against 0.2 s to load the models), so a deck of more is run in parts of about this many."""


@dataclass
class Deck:
    """One transient: the instances of several checks side by side, each with its own sources,
    supply sense source and loads, so that nothing couples two of them. `tags` holds each
    instance's tag and size (devices of its netlist): every body line and measurement whose
    name starts with a tag belongs to that instance, which lets `run` split the deck."""
    title: str
    corner: Corner
    tstop: float = 0.0
    step: float = 10e-12     # max time step: against 2 ps, 10 ps moved delays <= 1.1 ps and
                             # energies <= 0.3 % (inv_8, mux2_1, nand2_1)
    includes: list[Path] = field(default_factory=list)
    body: list[str] = field(default_factory=list)
    meas: list[str] = field(default_factory=list)
    options: str = ""
    tags: dict[str, int] = field(default_factory=dict)
    devices: set[str] = field(default_factory=set)

    def text(self, body: list[str] | None = None, meas: list[str] | None = None) -> str:
        c = self.corner
        head = [f"* {self.title}", THREADS, *model_lines(c.section, self.devices),
                *(f".include {p}" for p in dict.fromkeys(self.includes)),
                f".temp {fmt(c.temp)}", ".options klu" + (f" {self.options}" if self.options else ""),
                f"Vsupply vdd 0 {fmt(c.vdd)}"]
        ctl = [".control", f"tran 1p {fmt(self.tstop)} 0 {fmt(self.step)}",
               *(self.meas if meas is None else meas), "quit", ".endc", ".end", ""]
        return "\n".join(head + (self.body if body is None else body) + ctl)

    def parts(self) -> list[str]:
        """The deck's text, split into runs of at most BUDGET devices (whole instances; lines
        of no instance go into every part)."""
        if sum(self.tags.values()) <= BUDGET:
            return [self.text()]
        owner = self._owner()
        groups, size = [[]], 0
        for t, n in self.tags.items():
            if size + n > BUDGET and groups[-1]:
                groups.append([])
                size = 0
            groups[-1].append(t)
            size += n
        out = []
        for g in groups:
            keep = set(g)
            out.append(self.text([b for b in self.body if owner(_name(b)) in keep | {None}],
                                 [m for m in self.meas if owner(_name(m)) in keep | {None}]))
        return out

    def _owner(self):
        """The instance tag a line's element or measurement name starts with (the longest)."""
        tags = sorted(self.tags, key=len, reverse=True)

        def owner(name: str) -> str | None:
            return next((t for t in tags if name.startswith(t)), None)
        return owner


def _name(line: str) -> str:
    """The name a line defines: an element's name without its type letter, a measurement's or
    a `let`'s variable."""
    w = line.split()
    if not w:
        return ""
    if w[0].lower() == "meas" and len(w) > 2:
        return w[2].lower()
    if w[0].lower() in ("let", ".model") and len(w) > 1:
        return w[1].lower()
    return w[0][1:].lower()


def pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{fmt(t)} {fmt(v)}" for t, v in points) + ")"


def executable() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise LibcheckError("ngspice not found on PATH: the verifier simulates with it")
    return exe


def run(deck: Deck, stem: Path) -> dict[str, float]:
    """Run a deck (in parts: Deck.parts) as <stem>.<k>.sp (log .log) and return every
    `name = value` the parts printed."""
    out: dict[str, float] = {}
    for k, text in enumerate(deck.parts()):
        out.update(_run(text, stem.with_name(f"{stem.name}.{k}"), f"{deck.title} part {k}"))
    return out


def _run(text: str, stem: Path, title: str) -> dict[str, float]:
    sp, log = stem.with_name(stem.name + ".sp"), stem.with_name(stem.name + ".log")
    sp.parent.mkdir(parents=True, exist_ok=True)
    if sp.exists() and sp.read_text() == text and log.exists() and \
            log.read_text().rstrip().endswith(" done"):
        return {k: float(v) for k, v in MEAS.findall(log.read_text())}
    sp.write_text(text)
    t0 = time.monotonic()
    with open(log, "w") as fh:
        rc = subprocess.run([executable(), "-n", "-b", str(sp.absolute())], cwd=sp.parent,
                            stdin=subprocess.DEVNULL, stdout=fh, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise LibcheckError(f"ngspice failed (rc={rc}) on {sp}: see {log}")
    print(f"[libcheck] {title}: {time.monotonic() - t0:.1f} s", flush=True)
    return {k: float(v) for k, v in MEAS.findall(log.read_text())}
