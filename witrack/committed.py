"""Committed files that the build generates: written under build/gen/ first, checked against git.

The repository carries what the build makes for its readers (LEF, Liberty, Verilog, reports,
datasheets, the sizing study). If `make` rewrote those files in place, a clean checkout would
overwrite a hand edit before any test looked at it, and "committed equals regenerated" would
compare the new file with itself. So every generator writes `build/gen/<path>` (`gen_path(path)`),
everything downstream reads the fresh copy, and `check` compares each fresh file with git's
version of `<path>` (the committed blob, not the work tree). `update` is the one way a
deliberate change reaches the tree.

    python -m witrack.committed check     # fails naming each file and its first differing line
    python -m witrack.committed update    # copy build/gen/ over the committed files
"""
from __future__ import annotations

import argparse
import shutil
import subprocess
import sys
from fnmatch import fnmatch
from pathlib import Path

from witrack import ROOT, cli

GEN = "build/gen"
GENERATED = ("lef/*.lef", "lib/*.lib", "verilog/*.v", "reports/*.md", "docs/sizing.md",
             "docs/datasheets/*")
"""Globs of the committed files the build writes. Every file of the tree that matches is
generated: a committed file with no fresh twin is stale (its cell is gone, say)."""
MEASURED = ("reports/runtime.md",)
"""Committed reports that match GENERATED but that `make` does not write: `make bench` measures
them on the machine it runs on (witrack.runtime), so no build could reproduce them."""


def gen_path(rel: str, root: Path = ROOT) -> Path:
    """Where the build writes the generated file whose committed path is `rel`."""
    return root / GEN / rel


def committed_path(path: Path, root: Path = ROOT) -> Path:
    """The committed path of a fresh file (build/gen/x -> x); other paths are returned as they are."""
    try:
        return root / path.resolve().relative_to((root / GEN).resolve())
    except ValueError:
        return path


def _git(root: Path, *args: str) -> subprocess.CompletedProcess:
    return subprocess.run(["git", "-C", str(root), *args], capture_output=True)


def committed_files(root: Path = ROOT) -> list[str]:
    """Committed generated files (paths in git's HEAD that match GENERATED). The whole tree is
    listed and filtered here: `git ls-tree` takes its paths literally, not as globs, so passing
    GENERATED to it would list nothing."""
    p = _git(root, "ls-tree", "-r", "--name-only", "HEAD")
    if p.returncode:
        raise RuntimeError(f"git ls-tree in {root}: {p.stderr.decode().strip()}")
    return sorted(f for f in p.stdout.decode().splitlines() if is_generated(f))


def is_generated(rel: str) -> bool:
    """Whether `rel` matches a GENERATED glob, `*` within one folder as in Path.glob (which
    built_files uses): verilog/*.v is verilog/wt333.v, not the hand-written verilog/maps/*.v."""
    return rel not in MEASURED and any(fnmatch(rel, g) and rel.count("/") == g.count("/") for g in GENERATED)


def built_files(root: Path = ROOT) -> list[str]:
    """Generated files the build wrote (paths relative to build/gen/)."""
    gen = root / GEN
    return sorted({str(p.relative_to(gen)) for g in GENERATED for p in gen.glob(g) if p.is_file()})


def committed_bytes(rel: str, root: Path = ROOT) -> bytes | None:
    """git's version of `rel` at HEAD, or None if it is not committed."""
    p = _git(root, "show", f"HEAD:{rel}")
    return p.stdout if p.returncode == 0 else None


def first_difference(rel: str, old: bytes, new: bytes) -> str:
    """`rel` with the first line where the committed and the fresh file part, both shown."""
    a, b = old.decode(errors="replace").splitlines(), new.decode(errors="replace").splitlines()
    for n, (x, y) in enumerate(zip(a, b), 1):
        if x != y:
            return f"{rel}:{n}: committed {x.strip()[:100]!r}, fresh {y.strip()[:100]!r}"
    n = min(len(a), len(b)) + 1
    if len(a) != len(b):
        longer, which = (a, "committed") if len(a) > len(b) else (b, "fresh")
        return f"{rel}:{n}: only the {which} file goes on: {longer[n - 1].strip()[:100]!r}"
    return f"{rel}: same lines, different bytes (line endings or a final newline)"


def differences(root: Path = ROOT) -> list[str]:
    """One message per committed generated file that a fresh build does not reproduce."""
    out = []
    made, kept = set(built_files(root)), set(committed_files(root))
    for rel in sorted(made | kept):
        if rel not in made:
            out.append(f"{rel}: committed, but the build made no such file (stale: git rm it, or build it)")
            continue
        new = gen_path(rel, root).read_bytes()
        old = committed_bytes(rel, root) if rel in kept else None
        if old is None:
            out.append(f"{rel}: built but not committed (run `make update` and commit it)")
        elif old != new:
            out.append(first_difference(rel, old, new))
    return out


def update(root: Path = ROOT) -> list[str]:
    """Copy every fresh file over its committed path; delete generated files the build no
    longer makes. Returns the paths that changed."""
    changed = []
    made = set(built_files(root))
    for rel in sorted(made):
        dst, src = root / rel, gen_path(rel, root)
        if not dst.exists() or dst.read_bytes() != src.read_bytes():
            dst.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(src, dst)
            changed.append(rel)
    for rel in sorted(set(committed_files(root)) - made):
        (root / rel).unlink(missing_ok=True)
        changed.append(f"{rel} (removed)")
    return changed


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="witrack.committed", description=__doc__.splitlines()[0])
    ap.add_argument("action", choices=["check", "update"])
    ap.add_argument("--root", type=Path, default=ROOT)
    a = ap.parse_args(argv)
    if a.action == "update":
        for rel in update(a.root):
            print(f"updated {rel}")
        return 0
    bad = differences(a.root)
    for line in bad:
        print(line, file=sys.stderr)
    print(f"committed generated files: {len(built_files(a.root))} built, "
          f"{'all equal to git' if not bad else f'{len(bad)} differ'}")
    return 1 if bad else 0


if __name__ == "__main__":
    cli.run(main)
