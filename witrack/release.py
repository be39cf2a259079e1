"""The release bundle of the wt333 library, refused while reports/unmet.md holds any row.

    python -m witrack.release check  [--unmet F]              # exit 1 naming the rows, if any
    python -m witrack.release bundle [--unmet F] [--out D]    # build/release/ (checks first)

`make release` runs `check` before it builds anything, then (through make, so every view is
fresh and the library's sign-off passed) `bundle`, which checks again and writes into D:

    lef/wt333.lef, lef/wt333_site.lef    library and SITE LEF
    lib/wt333__<corner>.lib              Liberty of every characterised corner
    verilog/wt333.v                      Verilog with specify
    cdl/wt333.cdl                        every cell's hand CDL, subcircuits named wt333__<cell>
    datasheets/<cell>.md, <cell>*.svg    pages with the pictures they show beside them
    gds/wt333.gds                        every cell's GDS, built from its script by make, merged
    manifest.json                        source commit, and path, bytes and SHA-256 of each file

The bundle takes the committed views, and only when each equals a fresh build of this checkout
(witrack.committed). It is assembled in a scratch folder next to D and moved into place whole, so D is either
the previous bundle or a complete new one.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from witrack import ROOT, block, cli, committed, datasheets as ds, unmet

LIB = block.LIB
OUT = ROOT / "build" / "release"


def refusal(unmet_file: Path) -> str | None:
    """Why the release is refused (the rows of the unmet list), or None if it may go ahead."""
    rows = unmet.parse(unmet_file)
    if not rows:
        return None
    return "\n".join([f"release refused: {unmet_file} holds {len(rows)} unmet figure(s):",
                      *(f"  - {r}" for r in rows)])


def merged_gds(out: Path) -> Path:
    """One GDS with every cell of the library (each cell's own file, as make built it)."""
    files = sorted((ROOT / "build" / LIB / "gds").glob(f"{LIB}__*.gds"))
    if not files:
        raise FileNotFoundError(f"no build/{LIB}/gds/{LIB}__*.gds: run make first")
    ly = kdb.Layout()
    for f in files:
        ly.read(str(f))
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def datasheets(out: Path) -> None:
    """Each committed page with the pictures it shows, which sit beside it in docs/datasheets/."""
    src = ROOT / "docs" / "datasheets"
    bad = ds.link_faults(src)
    if bad:
        raise FileNotFoundError("\n".join(bad) + "\n(make datasheets, make update)")
    out.mkdir(parents=True)
    for page in sorted(src.glob("*.md")):
        for name in [page.name, *ds.picture_links(page.read_text())]:
            shutil.copy2(src / name, out / name)


def source_commit() -> dict:
    def git(*args: str) -> str:
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return {"commit": git("rev-parse", "HEAD"), "dirty": bool(git("status", "--porcelain"))}


def sha256(p: Path) -> str:
    return hashlib.sha256(p.read_bytes()).hexdigest()


def bundle(out: Path, unmet_file: Path) -> dict:
    """Write the bundle into `out`; raises if the unmet list holds a row or a committed view
    differs from the fresh build."""
    why = refusal(unmet_file)
    if why:
        raise PermissionError(why)
    stale = committed.differences()
    if stale:
        raise PermissionError("\n".join(["release refused: committed files differ from a fresh build:",
                                          *(f"  - {s}" for s in stale)]))
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=".release-", dir=out.parent) as d:
        tmp = Path(d) / "bundle"
        (tmp / "lef").mkdir(parents=True)
        for f in (f"{LIB}.lef", f"{LIB}_site.lef"):
            shutil.copy2(ROOT / "lef" / f, tmp / "lef" / f)
        (tmp / "lib").mkdir()
        for f in sorted((ROOT / "lib").glob(f"{LIB}__*.lib")):
            shutil.copy2(f, tmp / "lib" / f.name)
        (tmp / "verilog").mkdir()
        shutil.copy2(ROOT / "verilog" / f"{LIB}.v", tmp / "verilog" / f"{LIB}.v")
        block.schematic(tmp / "cdl" / f"{LIB}.cdl")
        datasheets(tmp / "datasheets")
        merged_gds(tmp / "gds" / f"{LIB}.gds")
        files = sorted(p for p in tmp.rglob("*") if p.is_file())
        manifest = {"library": LIB, **source_commit(), "unmet_rows": 0,
                    "files": [{"path": str(p.relative_to(tmp)), "bytes": p.stat().st_size, "sha256": sha256(p)}
                              for p in files]}
        (tmp / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
        shutil.rmtree(out, ignore_errors=True)
        tmp.rename(out)
    return manifest


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="witrack.release", description=__doc__.splitlines()[0])
    ap.add_argument("cmd", choices=["check", "bundle"])
    ap.add_argument("--unmet", type=Path, default=unmet.PATH)
    ap.add_argument("--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    why = refusal(a.unmet)
    if why:
        print(why, file=sys.stderr)
        return 1
    if a.cmd == "bundle":
        m = bundle(a.out, a.unmet)
        print(f"release: {len(m['files'])} files in {a.out} (manifest.json; commit {m['commit'][:12]}"
              f"{', uncommitted changes' if m['dirty'] else ''})")
    else:
        print(f"release: {a.unmet} holds no row")
    return 0


if __name__ == "__main__":
    cli.run(main)
