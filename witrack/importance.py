"""Cell importance of the wt333 library in the routed demo block (the method of the reference
chapter on library architecture): use = instances of a cell in the routed block, importance =
use x cell area, i.e. the area the cell contributes. Cells are ranked by importance and both
measures are normalised twice, to INV_1 and to the top cell; the 80/20 observation (a fifth
of the cell types carries most of the area and of the use) is shown as a comparison only.
The compactor's saving (naive vs compacted width, reports/compaction.md) is then weighted by
importance: the area the compaction saves in this block, not the mean over cell types.

    python -m witrack.importance --out reports/importance.md --plot build/block/importance.png

Inputs: build/block/signoff.json (instance counts of the final odb), lef/wt333.lef (areas),
reports/compaction.md (naive and compacted widths).
"""
from __future__ import annotations

import argparse
import json
import math
import re
from pathlib import Path

from witrack import ROOT, cli
from witrack.block import LIB, OUT, cell_areas, row_cells
from witrack.committed import gen_path

COMPACTION = gen_path("reports/compaction.md")


def counts(signoff: Path = OUT / "signoff.json") -> dict[str, int]:
    """Instances per row cell in the routed block (tap and fill excluded: the flow places
    them by rule, they are not chosen by the design)."""
    inst = json.loads(signoff.read_text())["odb"]["instances"]
    return {c: inst.get(f"{LIB}__{c}", 0) for c in row_cells()}


def widths(path: Path = COMPACTION) -> dict[str, tuple[float, float]]:
    """(naive, compacted) widths in um per cell from the compaction report's table."""
    out = {}
    for line in path.read_text().splitlines():
        m = re.match(rf"\|\s*{LIB}__(\S+)\s*\|[^|]*\|[^|]*\|\s*([0-9.]+)\s*\|\s*([0-9.]+)", line)
        if m:
            out[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    if not out:
        raise ValueError(f"no {LIB} rows with naive/compacted widths in {path}")
    return out


def kit_widths(path: Path = COMPACTION) -> dict[str, float]:
    """Width in um of each cell's kit hs twin, from the compaction report's last column (cells
    without a twin, '-', are left out)."""
    out = {}
    for line in path.read_text().splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) == 8 and cols[0].startswith(f"{LIB}__") and cols[7] != "-":
            out[cols[0].split("__", 1)[1]] = float(cols[7])
    return out


def kit_ratio(use: dict[str, int], w: dict[str, tuple[float, float]], kit: dict[str, float]) -> dict:
    """The block's logic area in our cells against the same instances in their kit hs twins
    (sum of use x width; the height is common), over the used cells that have a twin."""
    used = [c for c, n in use.items() if n and c in kit]
    ours = sum(use[c] * w[c][1] for c in used)
    theirs = sum(use[c] * kit[c] for c in used)
    return {"cells": used, "ours_um": ours, "kit_um": theirs, "ratio": ours / theirs,
            "no_twin": sorted(c for c, n in use.items() if n and c not in kit)}


def table(use: dict[str, int], area: dict[str, float]) -> list[dict]:
    """Rows ranked by importance (ties by use, then name); both normalisations."""
    if use.get("inv_1", 0) == 0:
        raise ValueError("INV_1 is not used in the block: no INV_1 normalisation possible")
    rows = [{"cell": c, "use": n, "area": area[c], "importance": n * area[c]} for c, n in use.items()]
    rows.sort(key=lambda r: (-r["importance"], -r["use"], r["cell"]))
    inv = next(r for r in rows if r["cell"] == "inv_1")
    top_i, top_u = rows[0]["importance"], max(r["use"] for r in rows)
    for k, r in enumerate(rows, 1):
        r.update(rank=k, use_inv=r["use"] / inv["use"], imp_inv=r["importance"] / inv["importance"],
                 use_top=r["use"] / top_u, imp_top=r["importance"] / top_i)
    return rows


def pareto(rows: list[dict], key: str) -> dict:
    """For the 80/20 comparison: the share of `key` carried by the top ceil(20 %) of the cell
    types (ranked by `key` itself), and how many types it takes to reach 80 %."""
    vals = sorted((r[key] for r in rows), reverse=True)
    total, n = sum(vals), len(vals)
    k20 = math.ceil(0.2 * n)
    cum, need = 0.0, n
    for i, v in enumerate(vals, 1):
        cum += v
        if cum >= 0.8 * total:
            need = i
            break
    return {"types": n, "top20_types": k20, "top20_share": sum(vals[:k20]) / total,
            "types_for_80": need, "types_for_80_frac": need / n}


def savings(use: dict[str, int], w: dict[str, tuple[float, float]]) -> dict:
    """Compaction saving, plain (mean over used cell types) and importance-weighted (the block's
    own area: sum of use x naive vs use x compacted width; the height is common)."""
    used = [c for c, n in use.items() if n]
    per = {c: 1 - w[c][1] / w[c][0] for c in used}
    naive = sum(use[c] * w[c][0] for c in used)
    comp = sum(use[c] * w[c][1] for c in used)
    return {"per_cell": per, "mean": sum(per.values()) / len(per), "weighted": 1 - comp / naive,
            "naive_width_um": naive, "compacted_width_um": comp}


def plot(rows: list[dict], png: Path) -> None:
    """Use and importance side by side, both normalised to the top cell, ranked by importance."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    x = range(len(rows))
    fig, ax = plt.subplots(figsize=(10, 4.5))
    ax.bar([i - 0.2 for i in x], [r["imp_top"] for r in rows], 0.4, label="importance (use x area)")
    ax.bar([i + 0.2 for i in x], [r["use_top"] for r in rows], 0.4, label="use (instances)")
    ax.set_xticks(list(x), [r["cell"] for r in rows], rotation=60, ha="right")
    ax.set_ylabel("normalised to the top cell")
    ax.set_title(f"{LIB} cell use and importance in the routed demo block")
    ax.legend()
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=120)
    plt.close(fig)


def report(out: Path, png: Path) -> None:
    use = counts()
    rows = table(use, cell_areas())
    used = [r for r in rows if r["use"]]
    pi, pu = pareto(used, "importance"), pareto(used, "use")
    sv = savings(use, widths())
    by_use = sorted(used, key=lambda r: (-r["use"], r["cell"]))
    top_imp = {r["cell"] for r in used[:pi["top20_types"]]}
    top_use = {r["cell"] for r in by_use[:pu["top20_types"]]}
    L = ["# Cell importance in the demo block (generated by `python -m witrack.importance`; do not edit)", "",
         "Use = instances in the routed block (final odb, build/block/signoff.json); area = LEF width x "
         "3.33 um; importance = use x area, the area a cell contributes to the block. Ranked by importance. "
         "Tap and fill cells are placed by the flow, not chosen by the design, and are left out "
         f"(plot: {png.relative_to(ROOT) if png.is_relative_to(ROOT) else png}).", "",
         "| rank | cell | use | area um^2 | importance um^2 | use / INV_1 | importance / INV_1 | use / top | importance / top |",
         "|---|---|---|---|---|---|---|---|---|"]
    L += [f"| {r['rank']} | {r['cell']} | {r['use']} | {r['area']:.2f} | {r['importance']:.1f} | "
          f"{r['use_inv']:.2f} | {r['imp_inv']:.2f} | {r['use_top']:.2f} | {r['imp_top']:.2f} |" for r in rows]
    L += ["", "## The 80/20 observation, compared (not a pass mark)", "",
          f"{len(used)} cell types are used. The top 20 % ({pi['top20_types']} types):", "",
          f"- by importance ({', '.join(r['cell'] for r in used[:pi['top20_types']])}) carry "
          f"{100 * pi['top20_share']:.0f} % of the logic area; 80 % of the area takes "
          f"{pi['types_for_80']} types ({100 * pi['types_for_80_frac']:.0f} %).",
          f"- by use ({', '.join(r['cell'] for r in by_use[:pu['top20_types']])}) account for "
          f"{100 * pu['top20_share']:.0f} % of the instances; 80 % of the instances take "
          f"{pu['types_for_80']} types ({100 * pu['types_for_80_frac']:.0f} %).",
          f"- the two top sets share {len(top_imp & top_use)} of {pi['top20_types']} cells: "
          + ("the most used cells are also the most important here."
             if top_imp == top_use else "the most used cells are not the ones that decide the area."),
          "",
          "A structural block of a few dozen instances with a fixed DCO/TDC skeleton is far from the "
          "synthesised gate-array designs behind the 80/20 figure; the comparison says how concentrated "
          "this block is, not whether the library is right.", "",
          "## Compaction saving weighted by importance", "",
          "Saving per cell = 1 - compacted / naive width (reports/compaction.md; naive = the source "
          "width snapped up to whole sites).", "",
          "| cell | use | naive um | compacted um | saving |", "|---|---|---|---|---|"]
    w = widths()
    L += [f"| {r['cell']} | {r['use']} | {w[r['cell']][0]:.2f} | {w[r['cell']][1]:.2f} | "
          f"{100 * sv['per_cell'][r['cell']]:.1f} % |" for r in used]
    L += ["", f"- mean over the {len(used)} used cell types (unweighted): {100 * sv['mean']:.1f} %",
          f"- weighted by importance (this block's logic row length: naive {sv['naive_width_um']:.2f} um, "
          f"compacted {sv['compacted_width_um']:.2f} um): {100 * sv['weighted']:.1f} %", ""]
    kr = kit_ratio(use, w, kit_widths())
    L += ["## Area against the kit, weighted by importance", "",
          "The block's logic row length in wt333 cells against the same instances in their "
          "sky130_fd_sc_hs twins (KIT; widths from reports/compaction.md), i.e. each cell's width "
          "ratio weighted by its importance in this block:", "",
          f"- wt333 {kr['ours_um']:.2f} um / kit hs {kr['kit_um']:.2f} um = **{kr['ratio']:.3f}** "
          f"over the {len(kr['cells'])} used cells with a twin",
          f"- left out (special cells without a kit twin): {', '.join(kr['no_twin']) or 'none'}", ""]
    out.write_text("\n".join(L))
    plot(rows, png)
    print(f"[importance] wrote {out} and {png}", flush=True)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="witrack.importance", description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=gen_path("reports/importance.md"))
    ap.add_argument("--plot", type=Path, default=OUT / "importance.png")
    a = ap.parse_args(argv)
    report(a.out, a.plot)
    return 0


if __name__ == "__main__":
    cli.run(main)
