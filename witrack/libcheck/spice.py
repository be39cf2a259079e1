"""The verifier's own SPICE side: netlist ports, the points of a round, and the ngspice sessions
that run them.

Independent of witrack.characterise on purpose (issue 20): a deck-writing or runner bug there
must not repeat here. The models: every `.param` and every `continuous/` model file of the
section of the kit's combined sky130.lib.spice (FET, BJT, diode, resistor, capacitor models),
without its legacy discrete files: 0.17 s to load instead of 8 s for the whole `.lib`, with
identical results (120 measurements of an FA_1 deck equal to the last digit).

Parse once (issue 36): a check puts each experiment into a round's `Deck` as an instance of its
own (bench.place), as if every instance shared one transient; `run` instead takes each instance
apart as a point: its lines, renamed to one fixed instance name, are a circuit whose elements
(sources, loads) may change value from point to point. Points whose circuits differ only in
those values run in one `Session`: an ngspice process that read the circuit once and runs each
point as `alter`s of the values, a transient to the point's own end, its measurements and
`destroy all`. A session outlives its round, so the later rounds of a job (an unsettled edge
run again, the next bracket of a constraint search) are reruns of the circuit already read.
The deck's parsing, model loading and instance expansion, 45-86 % of a table's CPU when each
run read its own deck (../shared/studies/ngspice-parse-once.md, finding 1), is paid once per
circuit and job. A session is `ngspice -n -p <circuit>`: no .spiceinit, commands on a pipe that
only the session writes, single-threaded (`.options num_threads=1`), in the job's own folder;
each ngspice process holds a make job slot (witrack.jobslots) while it simulates.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from typing import IO

from witrack import jobslots, kit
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


@dataclass
class Deck:
    """One round's experiments of one kind, written as instances side by side, each with its own
    sources, supply sense source and loads (bench.place). `tags` holds each instance's tag: every
    body line and measurement whose name starts with a tag belongs to that instance, and
    `stops` its transient's end (`stop`). `run` turns each instance into a point of a session."""
    title: str
    corner: Corner
    step: float = 10e-12     # max time step: against 2 ps, 10 ps moved delays <= 1.1 ps and
                             # energies <= 0.3 % (inv_8, mux2_1, nand2_1)
    includes: list[Path] = field(default_factory=list)
    body: list[str] = field(default_factory=list)
    meas: list[str] = field(default_factory=list)
    options: str = ""
    tags: dict[str, int] = field(default_factory=dict)
    devices: set[str] = field(default_factory=set)
    stops: dict[str, float] = field(default_factory=dict)

    def stop(self, tag: str, t: float) -> None:
        """The instance `tag` is simulated to at least `t` (s)."""
        self.stops[tag] = max(self.stops.get(tag, 0.0), t)

    def head(self) -> list[str]:
        """What every circuit of this deck starts with: models, netlists, temperature, options,
        the supply."""
        c = self.corner
        return [THREADS, *model_lines(c.section, self.devices),
                *(f".include {p}" for p in dict.fromkeys(self.includes)),
                f".temp {fmt(c.temp)}", ".options klu noinit" + (f" {self.options}" if self.options else ""),
                f"Vsupply vdd 0 {fmt(c.vdd)}"]

    def points(self) -> list[Point]:
        """Each instance as a point: its lines renamed to the instance name INST."""
        owner = self._owner()
        lines: dict[str, list[str]] = {t: [] for t in self.tags}
        meas: dict[str, list[str]] = {t: [] for t in self.tags}
        for b in self.body:
            t = owner(_name(b))
            if t is None:
                raise LibcheckError(f"{self.title}: line {b!r} belongs to no instance")
            lines[t].append(b)
        for m in self.meas:
            t = owner(_name(m))
            if t is None:
                raise LibcheckError(f"{self.title}: measurement {m!r} belongs to no instance")
            meas[t].append(m)
        missing = [t for t in self.tags if t not in self.stops]
        if missing:
            raise LibcheckError(f"{self.title}: instances {missing} have no end time")
        return [Point(t, [_rename(b, t) for b in lines[t]], [_rename(m, t) for m in meas[t]],
                      self.stops[t], self.step) for t in self.tags]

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


INST = "k"
"""The one instance name of a circuit: an instance's tag becomes this in its lines, and back in
the names of its measurements."""


def _rename(line: str, tag: str) -> str:
    """A line of instance `tag` with the tag replaced by INST (a tag followed by a digit is
    another instance's, never this one's)."""
    return re.sub(rf"{re.escape(tag)}(?![0-9])", INST, line)


@dataclass
class Point:
    """One instance as its own transient: its lines (renamed), measurements, end and step."""
    tag: str
    lines: list[str]
    meas: list[str]
    tstop: float
    step: float

    def values(self) -> dict[str, tuple[str, str]]:
        """element -> (form, value) of every line whose value may differ between points: a
        voltage source ('pwl' or 'dc'), a capacitor or a resistor ('value')."""
        out = {}
        for ln in self.lines:
            v = _value(ln)
            if v:
                out[v[0]] = v[1:]
        return out

    def shape(self) -> tuple[str, ...]:
        """The circuit without its values: points of the same shape run in one session."""
        return tuple(f"{v[0]} {v[1]} {ln.split()[1]} {ln.split()[2]}" if (v := _value(ln)) else ln
                     for ln in self.lines)


def _value(line: str) -> tuple[str, str, str] | None:
    """(element, form, value) of a V, C or R line, None for any other line."""
    w = line.split(None, 3)
    if len(w) < 4 or w[0][0].lower() not in "vcr" or w[0].startswith("."):
        return None
    kind, val = w[0][0].lower(), w[3].strip()
    if kind == "v":
        if val.upper().startswith("PWL(") and val.endswith(")"):
            return w[0].lower(), "pwl", val[4:-1].strip()
        if len(val.split()) == 1:
            return w[0].lower(), "dc", val
        raise LibcheckError(f"source {line!r}: only PWL(...) or a DC value can change between points")
    if len(val.split()) != 1:
        raise LibcheckError(f"element {line!r}: a value with parameters cannot be altered")
    return w[0].lower(), "value", val


def executable() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise LibcheckError("ngspice not found on PATH: the verifier simulates with it")
    return exe


class Session:
    """One ngspice process holding one circuit, read once from <stem>.sp; the commands it was
    given and all it printed go to <stem>.log."""

    def __init__(self, head: list[str], point: Point, stem: Path, title: str) -> None:
        self.sp, self.log_path = stem.with_name(stem.name + ".sp"), stem.with_name(stem.name + ".log")
        self.sp.parent.mkdir(parents=True, exist_ok=True)
        self.sp.write_text("\n".join([f"* {title}", *head, *point.lines, ".end", ""]))
        self.state = point.values()
        self.runs = 0
        self.log: IO[str] = open(self.log_path, "w")
        self.proc = subprocess.Popen([executable(), "-n", "-p", str(self.sp.absolute())],
                                     cwd=self.sp.parent, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                     bufsize=1)
        out = self._send(["set noaskquit"], "ready")
        if not re.search(r"^Circuit: ", out, re.M):
            self.close()
            raise LibcheckError(f"ngspice did not read the circuit {self.sp}: see {self.log_path}")

    def _send(self, commands: list[str], mark: str) -> str:
        """Send commands, then an echo of `mark`; what ngspice printed up to the echo."""
        end = f"@@{mark}"
        text = "\n".join(commands) + f"\necho {end}\n"
        self.log.write(text)
        try:
            self.proc.stdin.write(text)
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise LibcheckError(f"ngspice ended early on {self.sp}: see {self.log_path}") from None
        out = []
        for ln in self.proc.stdout:
            self.log.write(ln)
            if ln.strip() == end:
                return "".join(out)
            out.append(ln)
        self.log.flush()
        raise LibcheckError(f"ngspice ended early on {self.sp} (exit {self.proc.wait()}): see {self.log_path}")

    def run(self, p: Point) -> dict[str, float]:
        """The point's measurements, named as its instance named them."""
        cmds = []
        for el, (form, v) in p.values().items():
            if self.state.get(el) == (form, v):
                continue
            cmds.append(f"alter @{el}[pwl] = [ {v} ]" if form == "pwl" else f"alter {el} = {v}")
            self.state[el] = (form, v)
        cmds += [f"tran 1p {fmt(p.tstop)} 0 {fmt(p.step)}", *p.meas, "destroy all"]
        self.runs += 1
        out = self._send(cmds, str(self.runs))
        return {p.tag + k[len(INST):]: float(v) for k, v in MEAS.findall(out) if k.startswith(INST)}

    def close(self) -> None:
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except BrokenPipeError:
                pass
            rest = self.proc.stdout.read()
            self.log.write(rest)
            self.proc.wait()
        self.log.close()


class Sessions:
    """A job's sessions, one per circuit shape and deck head, kept open across its rounds."""

    def __init__(self, folder: Path, stem: str) -> None:
        self.folder, self.stem = folder, stem
        self.open: dict[tuple, Session] = {}

    def __enter__(self) -> Sessions:
        return self

    def __exit__(self, *exc) -> None:
        for s in self.open.values():
            s.close()

    def run(self, deck: Deck) -> dict[str, float]:
        """Every instance of the deck as a point of its session; the measurements of all."""
        head = deck.head()
        out: dict[str, float] = {}
        t0, n = time.monotonic(), 0
        with jobslots.slot():
            for p in deck.points():
                key = (tuple(head), p.shape())
                if key not in self.open:
                    k = len(self.open)
                    self.open[key] = Session(head, p, self.folder / f"{self.stem}.{k}",
                                             f"{deck.title} circuit {k}")
                out.update(self.open[key].run(p))
                n += 1
        print(f"[libcheck] {deck.title}: {n} points in {time.monotonic() - t0:.1f} s", flush=True)
        return out


def pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{fmt(t)} {fmt(v)}" for t, v in points) + ")"
