"""`make release` on copies of the unmet list: refused, naming every row, while the list holds
any; with the rows removed it writes the bundle, whose manifest hashes every file in it."""
import hashlib
import json
import os
import subprocess
from pathlib import Path

from witrack import ROOT, datasheets as ds, release, unmet
from witrack.committed import gen_path

ROW = "| 12 | tdcro: wt333 / kit hs cell area | <= 1.00x | 1.31x (1.0 / 1.0 um^2) | reports/synthesis.md |"


def make_release(unmet_file: Path, out: Path) -> subprocess.CompletedProcess:
    # a make of its own, not a job of the make that runs the tests
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "--no-print-directory", "release", f"UNMET={unmet_file}", f"RELEASE_DIR={out}"],
                          cwd=ROOT, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)


def without_rows(tmp: Path) -> Path:
    f = tmp / "unmet_empty.md"
    f.write_text("".join(l for l in unmet.PATH.read_text().splitlines(keepends=True)
                         if not l.startswith("|") or l.startswith("| issue ") or l.startswith("|---")))
    assert unmet.parse(f) == []
    return f


def test_release_refused_while_rows(tmp_path):
    f = tmp_path / "unmet.md"
    f.write_text(unmet.PATH.read_text().replace("|---|---|---|---|---|\n", "|---|---|---|---|---|\n" + ROW + "\n", 1))
    rows = unmet.parse(f)
    assert rows
    p = make_release(f, tmp_path / "release")
    assert p.returncode != 0
    assert f"holds {len(rows)} unmet figure(s)" in p.stderr
    for r in rows:
        assert str(r) in p.stderr
    assert not (tmp_path / "release").exists()


def check_bundle(out: Path) -> None:
    m = json.loads((out / "manifest.json").read_text())
    listed = {f["path"] for f in m["files"]}
    on_disk = {str(p.relative_to(out)) for p in out.rglob("*") if p.is_file() and p.name != "manifest.json"}
    assert listed == on_disk
    for f in m["files"]:
        data = (out / f["path"]).read_bytes()
        assert len(data) == f["bytes"] and hashlib.sha256(data).hexdigest() == f["sha256"]
    cells = sorted(p.stem for p in gen_path("docs/datasheets").glob("*.md"))
    assert {"lef/wt333.lef", "lef/wt333_site.lef", "verilog/wt333.v", "cdl/wt333.cdl", "gds/wt333.gds",
            "lib/wt333__tt_025C_1v80.lib", "lib/wt333__ss_100C_1v60.lib"} <= listed
    pictures = {f"datasheets/{name}" for c in cells
                for name in ds.picture_links(gen_path(f"docs/datasheets/{c}.md").read_text())}
    assert {f"datasheets/{c}.svg" for c in cells} <= pictures
    assert {f"datasheets/{c}.md" for c in cells} | pictures <= listed
    cdl = (out / "cdl" / "wt333.cdl").read_text()
    assert all(f".subckt wt333__{c} " in cdl for c in cells)
    assert len(m["commit"]) == 40 and m["unmet_rows"] == 0


def test_bundle_written_when_no_row(tmp_path):
    """The bundle alone (witrack.release), without make's sign-off gate in front of it."""
    out = tmp_path / "release"
    release.bundle(out, without_rows(tmp_path))
    check_bundle(out)


def test_make_release_with_no_row(tmp_path):
    """The whole `make release`: sign-off gate, fresh views, then the bundle."""
    out = tmp_path / "release"
    p = make_release(without_rows(tmp_path), out)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    check_bundle(out)
