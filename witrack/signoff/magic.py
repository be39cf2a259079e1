"""Magic DRC and extraction. Magic is driven by a generated Tcl script that writes its
answers to a file; a missing answer file means Magic itself failed (it exits 0 after a
script error), which is reported as a ToolError, never as a clean result."""
import re
import tempfile
from pathlib import Path

import klayout.db as db

from witrack import kit
from witrack.characterise.engine.ports import PortError, subckt_ports

from .result import atomic_path, run
from .tools import ToolError

PIN_LAYERS = [(67, 16), (68, 16), (64, 16), (122, 16)]  # li1, met1, nwell (VPB), pwell (VNB)


def rcfile() -> str:
    return str(kit.pdk() / "libs.tech/magic/sky130A.magicrc")


def _magic(script: str, what: str, answer: str) -> str:
    """Run `script` in a scratch dir (Magic drops .ext and other files in its cwd);
    return the contents of the file `answer` the script writes there."""
    with tempfile.TemporaryDirectory(prefix="witrack-magic-") as d:
        guarded = ("if {[catch {\n" + script + "\n} err]} {puts stderr \"WITRACK-ERROR: $err\"}\n"
                   "quit -noprompt\n")
        Path(d, "run.tcl").write_text(guarded)
        log = run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile(), "run.tcl"], "magic", what, Path(d))
        out = Path(d, answer)
        if "WITRACK-ERROR" in log or not out.exists():
            raise ToolError(f"magic failed on {what}:\n{log[-3000:]}")
        return out.read_text()


def drc(gds: Path, top: str) -> dict:
    """Full-style Magic DRC of `top` in `gds`, flattened so the count is the top cell's
    own (`drc listall count` would also count each subcell checked alone)."""
    text = _magic(f"""
gds read {{{gds.resolve()}}}
load {top}
flatten {top}_flat
load {top}_flat
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set f [open answer w]
puts $f [list [drc list count total] [cif scale out] [drc listall why]]
close $f
""", f"DRC of {top}", "answer")
    count, scale, why = _tcl_list(text)
    scale = float(scale)
    rules, boxes = {}, []
    items = _tcl_list(why)
    for rule, blist in zip(items[::2], items[1::2]):
        bl = [[round(float(v) * scale, 3) for v in _tcl_list(b)] for b in _tcl_list(blist)]
        rules[rule] = len(bl)
        boxes += [{"rule": rule, "box_um": b} for b in bl]
    count = int(count or 0)
    return {"count": count, "rules": rules, "boxes": boxes, "pass": count == 0 and not boxes}


def _tcl_list(s: str) -> list[str]:
    """Split one level of a Tcl list (braces and bare words; Magic emits no escapes here)."""
    out, i, s = [], 0, s.strip()
    while i < len(s):
        if s[i].isspace():
            i += 1
        elif s[i] == "{":
            depth, j = 1, i + 1
            while depth:
                depth += {"{": 1, "}": -1}.get(s[j], 0)
                j += 1
            out.append(s[i + 1:j - 1])
            i = j
        else:
            j = i
            while j < len(s) and not s[j].isspace():
                j += 1
            out.append(s[i:j])
            i = j
    return out


def pin_labels(gds: Path, top: str) -> set[str]:
    """Texts on the pin layers of the top cell: the ports the extracted subckt must have."""
    ly = db.Layout()
    ly.read(str(gds))
    names = set()
    for layer, dt in PIN_LAYERS:
        li = ly.find_layer(layer, dt)
        if li is not None:
            names |= {s.text_string for s in ly.cell(top).shapes(li).each(db.Shapes.STexts)}
    return names


def canonical(spice: str) -> str:
    """The netlist with its capacitor lines sorted and renumbered in place. Magic writes the
    same parasitic capacitors in an order that changes from run to run; ngspice's result then
    moves in the 5th digit where a node floats (EINV_1's released Z: its leakage read 7.6931e-05
    and 7.6938e-05 nW from two extractions of one layout), and the committed Liberty could not
    equal a fresh one."""
    lines = spice.splitlines(keepends=True)
    at = [i for i, l in enumerate(lines) if re.match(r"C\d+\s", l)]
    caps = sorted(lines[i].split(None, 1)[1] for i in at)
    for k, (i, rest) in enumerate(zip(at, caps)):
        lines[i] = f"C{k} {rest}"
    return "".join(lines)


def diode_units(spice: str) -> str:
    """Diode area and perimeter in the units of the kit's models: um^2 and um. Magic writes an
    ndiode's `area` x 1e12 and `perim` x 1e6 of those (its msubcircuit line a=area*1E12
    p=perim*1E6 applied to um values: area=4.9075e+11 for 0.49075 um^2), while the kit's
    sky130_fd_pr__diode_pw2nd_05v5 subcircuit reads them under `.option scale=1u` (models_global):
    so written, the antenna diode conducted 1.2 MA at -0.7 V in ngspice instead of 2.6 uA. The
    hand CDLs use the same units, for LVS and simulation alike."""
    def fix(m: re.Match) -> str:
        line = re.sub(r"\barea=(\S+)", lambda a: f"area={float(a.group(1)) / 1e12:.6g}", m.group(0))
        return re.sub(r"\bperim=(\S+)", lambda p: f"perim={float(p.group(1)) / 1e6:.6g}", line)
    return re.sub(r"^X\S*\s.*\bsky130_fd_pr__diode_\S+.*$", fix, spice, flags=re.M)


def extract(gds: Path, cell: str, out: Path, parasitics: bool) -> dict:
    """Extract `cell` to a SPICE subckt at `out`; LVS style, or with parasitic C to ground
    and coupling (no R). Checks that the ports are exactly the pin labels and that no
    device sits on Magic's implicit substrate net VSUBS: without a VNB text on the pwell
    pin layer (122/16) the nfet bodies land on VSUBS, which is not a port."""
    opts = ("extract do capacitance\nextract do coupling\nextract all\next2spice lvs\n"
            "ext2spice cthresh 0\next2spice hierarchy off\next2spice subcircuit top on\n"
            if parasitics else "extract all\next2spice lvs\n")
    spice = _magic(f"""
gds read {{{gds.resolve()}}}
load {cell}
select top cell
extract path .
{opts}ext2spice -o answer
""", f"extraction of {cell}", "answer")
    try:
        ports = subckt_ports(out, cell, spice)
    except PortError as e:        # Magic wrote no subcircuit of the cell: the tool failed
        raise ToolError(f"magic extraction of {cell}: {e}") from None
    spice = diode_units(canonical(spice))
    tmp = atomic_path(out)
    tmp.write_text(spice)
    tmp.replace(out)
    labels = pin_labels(gds, cell)
    return {"netlist": str(out), "ports": ports, "pin_labels": sorted(labels),
            "devices": len(re.findall(r"^X", spice, re.M)), "vsubs": "VSUBS" in spice,
            "pass": set(ports) == labels and len(ports) == len(labels) and "VSUBS" not in spice}
