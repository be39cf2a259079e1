"""Every ngspice run repeats (issue 18): started one way, single-threaded, in a folder of its own.

- Every kind of deck the build writes (listed by name in DECK_KINDS, each with the place its
  module writes it under build/: one folder per parallel job) exists after `make generated`, and
  every such deck holds `.options num_threads=1`; so do the decks the tests write themselves.
- witrack/ starts ngspice only through witrack/characterise/engine/ngspice.py (a scan of the sources:
  no other file names the executable or passes ngspice to a subprocess), whose command line is
  `ngspice -n -b <deck>` with stdin closed; the tests' own ngspice command lines carry `-n` and
  close stdin too. The one other start is the independent Liberty verifier's own session,
  witrack/libcheck/spice.py (issue 20: it shares no code with the characteriser, its runner
  included): `ngspice -n -p <circuit>`, no .spiceinit either, its commands on a pipe that only the
  session writes (it reads each circuit once and reruns it, issue 36), single-threaded circuits.
- A run reads no .spiceinit, neither HOME's nor the run folder's: a planted one that would print
  a marker stays silent under the module's command, and prints it when `-n` is left out (so the
  planted file is live and the check can fail).
- Planted cases for every check above: a deck without the option, a command without `-n`, a
  source that starts ngspice itself, a test command line without `-n`, a build tree with a kind
  missing; each must be rejected by the same function that passes the real ones.
"""
from __future__ import annotations

import ast
import re
import subprocess
from pathlib import Path

import pytest

from witrack import ROOT
from witrack.characterise.engine import ngspice
from witrack.characterise.engine.models import spice_setup

BUILD = ROOT / "build"
MODULE = ROOT / "witrack" / "characterise" / "engine" / "ngspice.py"
VERIFIER = ROOT / "witrack" / "libcheck" / "spice.py"
"""The independent Liberty verifier's own runner (issue 20), the one other start."""

DECK_KINDS: dict[str, str] = {
    # kind: the deck's path under build/ (regex); each parallel job has a folder of its own
    "sizing sweep": r"sizing/(\w+)/\1\.sp",                                    # <cell>/
    "DCO ring": r"dco/(\w+)/dco_\1\.sp",                     # <corner>_c<coarse setting>/
    "TDC line": r"tdc/(\w+)/tdc_\1\.sp",                     # <corner>_d<deck of offsets>/
    "energy bench": r"energy/(\w+)/(\w+)/(\w+)/\1__\3\.\2\.sp",               # <lib>/<corner>/<cell>/
    "logic check": r"logic/\w+/(?!tiehi/|tielo/|diode/)(\w+)/\1\.sp",         # <corner>/<cell>/
    "logic tie check": r"logic/\w+/(tiehi|tielo)/\1\.sp",
    "logic antenna check": r"logic/\w+/(diode)/\1\.sp",
    # Liberty: one job per (corner, cell, part), build/wt333/char/<corner>/<cell>/<part>/<cell>_<bench>.sp,
    # each a swept deck (one instance, one transient per point)
    "Liberty combinational": r"wt333/char/\w+/(\w+)/\w+/\1_comb_[A-Z]+(_retry\d)?\.sp",     # per output
    "Liberty condition screening": r"wt333/char/\w+/(\w+)/\w+/\1_screen_[A-Z]+\.sp",
    "Liberty three-state enable": r"wt333/char/\w+/(\w+)/\w+/\1_tristate_enable\.sp",
    "Liberty three-state disable": r"wt333/char/\w+/(\w+)/\w+/\1_tristate_disable\.sp",
    "Liberty input capacitance": r"wt333/char/\w+/(\w+)/\w+/\1_cap_\d+\.sp",
    "Liberty input power": r"wt333/char/\w+/(\w+)/\w+/\1_input_power\.sp",
    "Liberty leakage": r"wt333/char/\w+/(\w+)/\w+/\1_leak_\d+\.sp",
    # the converged-step reference (make reference): build/reference/<corner>/
    "Liberty reference": r"reference/\w+/\w+\.sp",
    "Liberty flop timing": r"wt333/char/\w+/(\w+)/\w+/\1_flop_timing(_async)?(_retry\d+)?\.sp",
    "Liberty flop input power": r"wt333/char/\w+/(\w+)/\w+/\1_flop_input_power(_retry\d+)?\.sp",
    "Liberty flop leakage": r"wt333/char/\w+/(\w+)/\w+/\1_flop_leak\.sp",
    "Liberty constraint searches": r"wt333/char/\w+/(\w+)/\w+/\1_flop_constraints_(r\d+|full)\.sp",   # per round
    # the independent check: build/libcheck/<Liberty or kit>/<cell>/p<part>/<cell>.<circuit>.sp,
    # one folder per job (a part of a cell), one circuit per session
    "Liberty check": r"libcheck/\w+/(\w+)/p\d+/\1\.\d+\.sp",
}


def deck_report(build: Path) -> tuple[list[str], list[str], dict[str, int]]:
    """(kinds with no deck, decks failing ngspice.deck_problems, decks per kind) of a build
    tree: every deck of every kind is read."""
    pats = {k: re.compile(p) for k, p in DECK_KINDS.items()}
    count = dict.fromkeys(DECK_KINDS, 0)
    bad = []
    # only the folders the kinds live in: build/ also holds the flow runs' many files
    tops = sorted({re.match(r"[\w/]+/", p).group(0) for p in DECK_KINDS.values()})
    for sp in sorted(sp for t in tops if (build / t).is_dir() for sp in (build / t).rglob("*.sp")):
        rel = sp.relative_to(build).as_posix()
        kinds = [k for k, p in pats.items() if p.fullmatch(rel)]
        for k in kinds:
            count[k] += 1
        if kinds:
            bad += [f"{rel} ({kinds[0]}): {p}" for p in ngspice.deck_problems(sp.read_text())]
    return [k for k, n in count.items() if n == 0], bad, count


# ---- scanning sources for ngspice starts --------------------------------------------------------
STARTS = {"subprocess": {"run", "Popen", "call", "check_call", "check_output"},
          "os": {"system", "popen", "execv", "execve", "execvp", "execvpe", "execl", "execle",
                 "execlp", "execlpe", "spawnv", "spawnve", "spawnvp", "spawnvpe", "spawnl",
                 "spawnle", "spawnlp", "spawnlpe", "posix_spawn", "posix_spawnp"}}
"""Every way the standard library starts a process."""


def _start_calls(tree: ast.AST) -> list[ast.Call]:
    """Calls that start a process, however subprocess / os or their functions were imported."""
    modules = {m: m for m in STARTS}                   # local name -> module
    funcs = {}                                         # local name -> function
    for n in ast.walk(tree):
        if isinstance(n, ast.Import):
            modules |= {a.asname or a.name: a.name for a in n.names if a.name in STARTS}
        elif isinstance(n, ast.ImportFrom) and n.module in STARTS:
            funcs |= {a.asname or a.name: a.name for a in n.names if a.name in STARTS[n.module]}
    out = []
    for n in ast.walk(tree):
        if not isinstance(n, ast.Call):
            continue
        f = n.func
        if isinstance(f, ast.Attribute) and isinstance(f.value, ast.Name) \
                and f.value.id in modules and f.attr in STARTS[modules[f.value.id]]:
            out.append(n)
        elif isinstance(f, ast.Name) and f.id in funcs:
            out.append(n)
    return out


def _mentions_ngspice(node: ast.AST) -> bool:
    """The expression names ngspice: a string holding it, or a name / attribute `ngspice`."""
    for n in ast.walk(node):
        if isinstance(n, ast.Constant) and isinstance(n.value, str) and "ngspice" in n.value.lower():
            return True
        if (isinstance(n, ast.Name) and n.id == "ngspice") or \
                (isinstance(n, ast.Attribute) and n.attr == "ngspice"):
            return True
    return False


def _args(call: ast.Call) -> list[ast.AST]:
    return [*call.args, *(k.value for k in call.keywords)]


def _stdin_closed(call: ast.Call) -> bool:
    """stdin=subprocess.DEVNULL (or DEVNULL imported by name)."""
    for k in call.keywords:
        if k.arg == "stdin":
            v = k.value
            return (isinstance(v, ast.Attribute) and v.attr == "DEVNULL") or \
                (isinstance(v, ast.Name) and v.id == "DEVNULL")
    return False


def _stdin_piped(call: ast.Call) -> bool:
    """stdin=subprocess.PIPE: the verifier's session writes its commands there."""
    return any(k.arg == "stdin" and isinstance(k.value, ast.Attribute) and k.value.attr == "PIPE"
               for k in call.keywords)


def own_starts(source: str, where: str) -> list[str]:
    """Places in a witrack source other than the one module that start ngspice themselves:
    a process start whose arguments name ngspice, or the executable's name as a value (what
    shutil.which or a command list would take)."""
    tree = ast.parse(source)
    bad = [f"{where}:{c.lineno}: starts ngspice itself" for c in _start_calls(tree)
           if any(_mentions_ngspice(a) for a in _args(c))]
    bad += [f"{where}:{n.lineno}: names the executable {n.value!r}" for n in ast.walk(tree)
            if isinstance(n, ast.Constant) and n.value == ngspice.NAME]
    return bad


def _argv(node: ast.AST) -> list[str] | None:
    """A literal command list as strings (ngspice for its executable, <expr> for any other
    computed part); None if the command is not a literal list."""
    if not isinstance(node, ast.List):
        return None
    out = []
    for e in node.elts:
        if isinstance(e, ast.Constant) and isinstance(e.value, str):
            out.append(e.value)
        else:
            out.append(ngspice.NAME if _mentions_ngspice(e) else "<expr>")
    return out


def ngspice_command_lines(source: str, where: str) -> tuple[int, list[str]]:
    """(ngspice starts found, problems) in a test source: each start is a literal command list
    that command_problems passes (-n, -b) with stdin closed."""
    found, bad = 0, []
    for c in _start_calls(ast.parse(source)):
        if not any(_mentions_ngspice(a) for a in _args(c)):
            continue
        found += 1
        argv = _argv(c.args[0]) if c.args else None
        if argv is None:
            bad.append(f"{where}:{c.lineno}: ngspice command is not a literal list")
            continue
        bad += [f"{where}:{c.lineno}: {p}" for p in ngspice.command_problems(argv)]
        if not _stdin_closed(c):
            bad.append(f"{where}:{c.lineno}: stdin not subprocess.DEVNULL")
    return found, bad


TINY = "\n".join(["* two resistors", ngspice.THREADS, "V1 a 0 1", "R1 a b 1k", "R2 b 0 1k",
                  ".control", "op", "print v(b)", "quit", ".endc", ".end", ""])
"""A deck that needs no models: V(b) = 0.5 V."""
MARK = "SPICEINIT_WAS_READ"
"""What a planted .spiceinit prints if ngspice reads it."""


# ---- (a) decks ----------------------------------------------------------------------------------
def test_every_deck_kind_built_and_single_threaded():
    missing, bad, count = deck_report(BUILD)
    assert missing == [], f"no deck of kind(s) {missing} under {BUILD} (make generated)"
    assert bad == [], f"{len(bad)} deck(s) not single-threaded: " + "; ".join(bad[:10])
    assert all(n > 0 for n in count.values()), count


def test_tests_own_decks_single_threaded():
    """The decks tests/test_models.py and tests/test_liberty.py write and run themselves."""
    import test_liberty
    import test_models
    decks = {
        "test_models NAND2_1, FET models": test_models.deck(spice_setup("tt"), "tt", 1.8, 25),
        "test_models NAND2_1, whole section": test_models.deck(test_models.whole_section("tt"), "tt", 1.8, 25),
        "test_models DIODE, models": test_models.diode_deck(spice_setup("ss"), 100),
        "test_models DIODE, whole section": test_models.diode_deck(test_models.whole_section("ss"), 100),
        "test_liberty re-simulation": test_liberty.resim_deck("tt_025C_1v80", {("inv_1", "Y"): (0.1, 0.01)})[0],
        "test_liberty energy": test_liberty.energy_deck("ss_100C_1v60", 0.1, 0.01)[0],
    }
    bad = {k: p for k, t in decks.items() if (p := ngspice.deck_problems(t))}
    assert bad == {}


# ---- (b) one way to start ngspice ---------------------------------------------------------------
def test_witrack_starts_ngspice_only_through_one_module():
    sources = sorted(p for p in (ROOT / "witrack").rglob("*.py") if p not in (MODULE, VERIFIER))
    assert len(sources) > 20, sources          # the scan reads the package, not an empty folder
    bad = [b for p in sources for b in own_starts(p.read_text(), str(p.relative_to(ROOT)))]
    assert bad == []


def test_the_module_command_and_stdin():
    """`ngspice -n -b <deck>`, and every process the module starts has stdin closed."""
    assert MODULE.is_file() and MODULE.samefile(ngspice.__file__), MODULE
    argv = ngspice.command(Path("deck.sp"))
    assert ngspice.command_problems(argv) == [] and argv[-1] == "deck.sp", argv
    calls = _start_calls(ast.parse(MODULE.read_text()))
    assert len(calls) == 1, "run: the module's one process start (simulate and simulate_all use it)"
    assert all(_stdin_closed(c) for c in calls), [c.lineno for c in calls if not _stdin_closed(c)]


def test_the_verifier_runner_command_and_stdin():
    """The verifier's session: one process start, `ngspice -n -p <circuit>` with stdin a pipe
    (the session's commands), and the single-thread option in every circuit it writes."""
    from witrack.libcheck import spice
    tree = ast.parse(VERIFIER.read_text())
    calls = _start_calls(tree)
    assert len(calls) == 1 and _stdin_piped(calls[0]), [c.lineno for c in calls]
    argv = [e.value if isinstance(e, ast.Constant) else
            ngspice.NAME if isinstance(e, ast.Call) and getattr(e.func, "id", "") == "executable"
            else "<deck>" for e in calls[0].args[0].elts]
    assert "ngspice" in spice.executable()
    assert argv == [ngspice.NAME, "-n", "-p", "<deck>"], argv
    assert spice.THREADS == ngspice.THREADS


def test_tests_command_lines_have_no_spiceinit():
    found, bad = {}, []
    for p in sorted((ROOT / "tests").glob("*.py")):
        n, b = ngspice_command_lines(p.read_text(), p.name)
        found[p.name], bad = n, bad + b
    # test_models.py runs its decks through the module (engine.ngspice.simulate), starting none
    assert found["test_liberty.py"] == 2 and found["test_models.py"] == 0, found
    assert bad == []


def test_deck_without_the_option_is_refused(tmp_path):
    """The module itself refuses to start a deck that is not single-threaded."""
    sp = tmp_path / "bare.sp"
    sp.write_text(TINY.replace(ngspice.THREADS + "\n", ""))
    with pytest.raises(ValueError, match="num_threads"):
        ngspice.run(sp, tmp_path)


# ---- no .spiceinit, wherever it lies ------------------------------------------------------------
@pytest.mark.parametrize("place", ["home", "run folder"])
def test_no_spiceinit_read(place, tmp_path, monkeypatch):
    """A .spiceinit in HOME, or in the run folder, that echoes a marker: the module's command
    runs the deck without it; the same command without -n (planted) prints the marker, so the
    planted file is live and a missing -n would be seen."""
    home, run = tmp_path / "home", tmp_path / "run"
    home.mkdir()
    run.mkdir()
    (home if place == "home" else run).joinpath(".spiceinit").write_text(f"echo {MARK}\n")
    monkeypatch.setenv("HOME", str(home))
    sp = run / "tiny.sp"
    sp.write_text(TINY)
    r = ngspice.run(sp, run, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert r.returncode == 0 and re.search(r"^v\(b\)\s*=\s*5\.0+e-01", r.stdout, re.M), r.stdout
    assert MARK not in r.stdout
    without_n = [a for a in ngspice.command(sp) if a != "-n"]
    assert ngspice.command_problems(without_n)
    planted = subprocess.run(without_n, cwd=run, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert MARK in planted.stdout + planted.stderr


# ---- (c) planted cases: each check rejects what it is there to reject ---------------------------
def test_planted_deck_and_command_rejected():
    assert ngspice.deck_problems(TINY) == []
    assert ngspice.deck_problems(TINY.replace(ngspice.THREADS + "\n", ""))          # no option
    assert ngspice.deck_problems(TINY.replace("num_threads=1", "num_threads=2"))    # not 1
    assert ngspice.deck_problems(TINY.replace("quit", "option num_threads=4\nquit"))  # reset later
    assert ngspice.command_problems(["/usr/bin/ngspice", "-n", "-b", "x.sp"]) == []
    assert ngspice.command_problems(["/usr/bin/ngspice", "-b", "x.sp"])             # no -n
    assert ngspice.command_problems(["/usr/bin/ngspice", "-n", "x.sp"])             # no -b


def test_planted_sources_rejected():
    own = ('import shutil, subprocess\n'
           'exe = shutil.which("ngspice")\n'
           'subprocess.Popen([exe, "-b", "x.sp"], stdin=subprocess.DEVNULL)\n')
    assert len(own_starts(own, "planted.py")) == 1                 # the executable's name
    inline = 'from subprocess import run as go\ngo(["ngspice", "-n", "-b", "x.sp"])\n'
    assert len(own_starts(inline, "planted.py")) == 2              # the start and the name
    through = "from witrack.characterise.engine import ngspice\nngspice.simulate(deck, stem)\n"
    assert own_starts(through, "fine.py") == []
    n, bad = ngspice_command_lines('import shutil, subprocess\n'
                                'subprocess.run([shutil.which("ngspice"), "-b", "x.sp"], '
                                'capture_output=True)\n', "planted.py")
    assert n == 1 and len(bad) == 2, bad                          # no -n, stdin open


def test_planted_build_tree_rejected(tmp_path):
    """A build tree with one deck of every kind but the last, one of them without the option:
    the missing kind and the deck are both named."""
    tt = "tt_025C_1v80"
    paths = {"sizing sweep": "sizing/inv_1/inv_1.sp", "DCO ring": f"dco/{tt}_c0/dco_{tt}_c0.sp",
             "TDC line": f"tdc/{tt}_d0/tdc_{tt}_d0.sp", "energy bench": f"energy/wt333/{tt}/inv_1/wt333__inv_1.{tt}.sp",
             "logic check": f"logic/{tt}/inv_1/inv_1.sp", "logic tie check": f"logic/{tt}/tiehi/tiehi.sp",
             "logic antenna check": f"logic/{tt}/diode/diode.sp",
             "Liberty check": f"libcheck/wt333__{tt}/inv_1/p0/inv_1.0.sp",
             "Liberty reference": f"reference/{tt}/nand2_1_A_Y.sp",
             **{k: f"wt333/char/tt/inv_1/{job}/inv_1_{b}.sp" for k, job, b in (     # <part>/: the job's folder
                 ("Liberty combinational", "arcs_Y", "comb_Y"), ("Liberty condition screening", "arcs_Y", "screen_Y"),
                 ("Liberty three-state enable", "tristate_Y", "tristate_enable"),
                 ("Liberty three-state disable", "tristate_Y", "tristate_disable"),
                 ("Liberty input capacitance", "fixed", "cap_0"), ("Liberty input power", "inpower", "input_power"),
                 ("Liberty leakage", "fixed", "leak_0"), ("Liberty flop timing", "timing", "flop_timing"),
                 ("Liberty flop input power", "power", "flop_input_power"), ("Liberty flop leakage", "power", "flop_leak"))}}
    assert set(paths) | {"Liberty constraint searches"} == set(DECK_KINDS)
    for kind, rel in paths.items():
        p = tmp_path / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(TINY if kind != "DCO ring" else TINY.replace(ngspice.THREADS + "\n", ""))
    missing, bad, count = deck_report(tmp_path)
    assert missing == ["Liberty constraint searches"], missing
    assert len(bad) == 1 and bad[0].startswith(f"dco/{tt}_c0/dco_{tt}_c0.sp"), bad
    # a deck in a folder shared by the jobs (the old layout) is no deck of its kind
    (tmp_path / "sizing/inv_1/inv_1.sp").rename(tmp_path / "sizing/inv_1.sp")
    assert "sizing sweep" in deck_report(tmp_path)[0]
