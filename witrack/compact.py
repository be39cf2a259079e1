"""One-dimensional (x) compaction on a constraint graph.

Nodes are the left and right x-edges of rectangles plus the cell's left (L) and right (R)
abutment edges. An edge u -> v of weight d says x_v >= x_u + d, and carries the rule name it
comes from. The leftmost legal placement is the longest path from L (Bellman-Ford on negated
weights, since equalities make the graph cyclic); a positive cycle means the rules cannot all be
met, and its edges name the rules and shapes involved.

Relations come from the source layout, which is DRC-clean: spacing only between shapes that
interact vertically, edge order kept between touching shapes of one layer (connectivity), and
enclosures kept at the largest kit value the source already meets (licon.5c rather than
licon.5a where the source had room), so compaction never trades one rule for another.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import networkx as nx

from witrack import WitrackError
from witrack.geometry import EDGE_RULES
from witrack.rules import Rules

EPS = 1e-6

SPACING = {
    "diff": "difftap.3", "tap": "difftap.3", "poly": "poly.2", "licon1": "licon.2",
    "li1": "li.3", "mcon": "ct.2", "met1": "m1.2",
}
"""Same-layer spacing rules (diff and tap share difftap.3)."""

WIDTH = {"diff": "difftap.1", "tap": "difftap.1", "poly": "poly.1a", "li1": "li.1", "met1": "m1.1"}
AREA = {"li1": "li.6", "met1": "m1.6"}
CUTS = {"licon1": "licon.1", "mcon": "ct.1"}
"""Cuts have one exact size."""

ENCLOSURE: dict[tuple[str, str], tuple[str | None, ...]] = {
    ("licon1", "diff"): ("licon.5c", "licon.5a"),
    ("licon1", "tap"): ("licon.7", None),
    ("licon1", "poly"): ("licon.8a", "licon.8"),
    ("licon1", "li1"): ("li.5", None),
    ("mcon", "li1"): ("ct.4",),
    ("mcon", "met1"): ("m1.5", "m1.4"),
}
"""(inner, outer): enclosure rules from largest to smallest; None is a zero enclosure that the
kit allows on the sides other than the directional ones."""

MARKERS = {"areaid.diode": "diff"}
"""Device marker layers and the layer they mark. A marker keeps its source offsets from the
shape it encloses exactly (leftmost compaction would otherwise stretch it to the cell edge,
over a neighbour's diffusion), and the marked shape is a device whose size is its value
(a diode's area and perimeter are in the CDL), so its width never changes either."""


class CompactionError(WitrackError, RuntimeError):
    """The rules cannot all be met: names the cell, the rule keys and the shapes on the cycle."""


@dataclass
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    span: bool = False
    """Spans the whole cell (rails, implant bands): its edges are L and R."""
    pin: str | None = None
    """Net name if this li1 strip is a pin: its centre goes on a track column."""

    @property
    def yc(self) -> float:
        return (self.y1 + self.y2) / 2

    def __str__(self) -> str:
        return f"{self.layer}[{self.x1:.3f}..{self.x2:.3f} x {self.y1:.3f}..{self.y2:.3f}]"


@dataclass
class Graph:
    rects: list[Rect]
    g: nx.DiGraph = field(default_factory=nx.DiGraph)

    def add(self, u, v, d: float, rule: str) -> None:
        """x_v >= x_u + d; keep the strongest constraint per node pair.

        Weights are whole nanometres: float sums of +w and -w must cancel exactly, or an
        equality would read as a positive cycle."""
        d = round(d * 1000)
        if self.g.has_edge(u, v) and self.g[u][v]["d"] >= d:
            return
        self.g.add_edge(u, v, d=d, w=-d, rule=rule)

    def equal(self, u, v, d: float, rule: str) -> None:
        self.add(u, v, d, rule)
        self.add(v, u, -d, rule)

    def name(self, node) -> str:
        if node in ("L", "R"):
            return f"cell edge {node}"
        i, side = node
        return f"{'left' if side == 0 else 'right'} edge of {self.rects[i]}"


def _y_gap(a: Rect, b: Rect) -> float:
    return max(a.y1, b.y1) - min(a.y2, b.y2)


def _touch(a: Rect, b: Rect) -> bool:
    return a.x1 <= b.x2 + EPS and b.x1 <= a.x2 + EPS and a.y1 <= b.y2 + EPS and b.y1 <= a.y2 + EPS


def _inside(a: Rect, b: Rect) -> bool:
    return b.x1 <= a.x1 + EPS and a.x2 <= b.x2 + EPS and b.y1 <= a.y1 + EPS and a.y2 <= b.y2 + EPS


def _overlap(a: Rect, b: Rect) -> bool:
    return a.x1 < b.x2 - EPS and b.x1 < a.x2 - EPS and a.y1 < b.y2 - EPS and b.y1 < a.y2 - EPS


def build(rects: list[Rect], rules: Rules) -> Graph:
    """Turn a DRC-clean layout into the x-constraints that keep it DRC-clean and connected."""
    G = Graph(rects)
    G.g.add_node("L")
    G.add("L", "R", 0, "cell width")
    snap = rules.snap_up
    diffs = [i for i, r in enumerate(rects) if r.layer == "diff"]
    gate = {i for i, r in enumerate(rects) if r.layer == "poly" and any(_overlap(r, rects[j]) for j in diffs)}
    on_poly = {i for i, r in enumerate(rects)
               if r.layer == "licon1" and any(rects[j].layer == "poly" and _inside(r, rects[j]) for j in range(len(rects)))}
    marked = {}  # marker index -> index of the shape it marks
    for i, r in enumerate(rects):
        if r.layer in MARKERS:
            inner = [j for j, q in enumerate(rects) if q.layer == MARKERS[r.layer] and _inside(q, r)]
            if len(inner) != 1:
                raise CompactionError(f"{r} marks {len(inner)} {MARKERS[r.layer]} shapes, not one")
            marked[i] = inner[0]

    for i, r in enumerate(rects):
        lft, rgt = (i, 0), (i, 1)
        if r.span:
            G.equal("L", lft, 0, "abutment")
            G.equal("R", rgt, 0, "abutment")
            continue
        G.add("L", lft, 0, "cell edge")
        if r.layer in CUTS:
            G.equal(lft, rgt, rules[CUTS[r.layer]], CUTS[r.layer])
        elif i in gate:
            G.equal(lft, rgt, r.x2 - r.x1, "gate length (poly.1a, never changed)")
        elif i in marked.values():
            G.equal(lft, rgt, r.x2 - r.x1, f"marked device ({r.layer}) width, never changed")
        elif r.pin:
            G.equal(lft, rgt, r.x2 - r.x1, f"pin {r.pin} strip width (centred on its track)")
        else:
            G.add(lft, rgt, rules[WIDTH[r.layer]] if r.layer in WIDTH else 0, WIDTH.get(r.layer, "width"))
            if r.layer in AREA:  # never shrink a shape below the area rule it met in the source
                need = min(r.x2 - r.x1, snap(rules[AREA[r.layer]] / (r.y2 - r.y1)))
                G.add(lft, rgt, need, AREA[r.layer])
        if i in on_poly:  # its npc (licon.15 around it) keeps half of npc.2 from the edges
            half = snap(rules["npc.2"] / 2) + rules["licon.15"]
            G.add("L", lft, half, "npc.2 (half, at abutment) + licon.15")
            G.add(rgt, "R", half, "npc.2 (half, at abutment) + licon.15")
        if r.layer in EDGE_RULES:
            half = snap(rules[EDGE_RULES[r.layer]] / 2)
            G.add("L", lft, half, EDGE_RULES[r.layer] + " (half, at abutment)")
            G.add(rgt, "R", half, EDGE_RULES[r.layer] + " (half, at abutment)")
        else:
            G.add(rgt, "R", 0, "cell edge")

    for m, d in marked.items():
        G.equal((d, 0), (m, 0), rects[m].x1 - rects[d].x1, f"{rects[m].layer} on its {rects[d].layer}")
        G.equal((d, 1), (m, 1), rects[m].x2 - rects[d].x2, f"{rects[m].layer} on its {rects[d].layer}")

    n = len(rects)
    comp = list(range(n))  # touching shapes of one layer form one conductor: no spacing inside it

    def find(k: int) -> int:
        while comp[k] != k:
            comp[k] = comp[comp[k]]
            k = comp[k]
        return k

    for i in range(n):
        for j in range(i + 1, n):
            if rects[i].layer == rects[j].layer and not rects[i].span and not rects[j].span \
                    and _touch(rects[i], rects[j]):
                comp[find(i)] = find(j)

    for i in range(n):
        a = rects[i]
        for j in range(n):
            if i == j:
                continue
            b = rects[j]
            if a.span or b.span:
                continue
            same = a.layer == b.layer or {a.layer, b.layer} == {"diff", "tap"}
            # connectivity: touching shapes of one layer keep the order of all their edges
            if a.layer == b.layer and _touch(a, b):
                if i < j:
                    for sa, xa in ((0, a.x1), (1, a.x2)):
                        for sb, xb in ((0, b.x1), (1, b.x2)):
                            if xa <= xb + EPS:
                                G.add((i, sa), (j, sb), 0, f"connection ({a.layer})")
                            if xb <= xa + EPS:
                                G.add((j, sb), (i, sa), 0, f"connection ({a.layer})")
                continue
            # enclosure kept at the largest kit value the source meets
            key = (a.layer, b.layer)
            if key in ENCLOSURE and _inside(a, b):
                for side, src in ((0, a.x1 - b.x1), (1, b.x2 - a.x2)):
                    rule = next((k for k in ENCLOSURE[key] if k is None or rules[k] <= src + EPS), None)
                    e = 0.0 if rule is None else rules[rule]
                    name = rule or f"{ENCLOSURE[key][0]} (zero side)"
                    if side == 0:
                        G.add((j, 0), (i, 0), e, name)
                    else:
                        G.add((i, 1), (j, 1), e, name)
                continue
            if a.x2 > b.x1 + EPS:  # only pairs with a left of b
                continue
            rule = None
            if a.layer == b.layer and find(i) == find(j):
                continue
            if a.layer == b.layer == "licon1" and (i in on_poly) != (j in on_poly):
                rule = "licon.4+licon.15"  # npc around the poly licon vs the diff licon
            elif same and a.layer in SPACING:
                rule = SPACING[a.layer]
            elif {a.layer, b.layer} == {"poly", "diff"}:
                rule = "poly.4"  # a is left of b, so this poly is not over this diff
            elif {a.layer, b.layer} == {"poly", "tap"}:
                rule = "poly.5"
            elif {a.layer, b.layer} == {"licon1", "poly"}:
                c, p = (i, j) if a.layer == "licon1" else (j, i)
                if p in gate and c not in on_poly:
                    rule = "licon.11_sc"
            elif {a.layer, b.layer} & {"licon1"} and {a.layer, b.layer} & {"diff", "tap"}:
                c = i if a.layer == "licon1" else j
                if c in on_poly:
                    rule = "licon.14"
            if rule is None:
                continue
            s = sum(rules[k] for k in rule.split("+"))
            dy = _y_gap(a, b)
            if dy >= s - EPS:
                continue
            d = s if dy <= EPS else snap(math.sqrt(s * s - dy * dy))
            G.add((i, 1), (j, 0), d, rule)

    _pin_access(G, rules)

    # a gate keeps poly.7 of diffusion on both sides
    for p in gate:
        for d in diffs:
            if _overlap(rects[p], rects[d]):
                G.add((d, 0), (p, 0), rules["poly.7"], "poly.7")
                G.add((p, 1), (d, 1), rules["poly.7"], "poly.7")
    return G


def _nets(rects: list[Rect]) -> list[int]:
    """Net of every li1/mcon/met1 shape: same-layer shapes that touch, and a cut that overlaps
    li1 or met1, are one conductor (other layers get their own index)."""
    net = list(range(len(rects)))

    def find(k: int) -> int:
        while net[k] != k:
            net[k] = net[net[k]]
            k = net[k]
        return k

    wires = [i for i, r in enumerate(rects) if r.layer in ("li1", "mcon", "met1") and not r.span]
    for a in wires:
        for b in wires:
            ra, rb = rects[a], rects[b]
            if a < b and ((ra.layer == rb.layer and _touch(ra, rb))
                          or ("mcon" in (ra.layer, rb.layer) and ra.layer != rb.layer and _overlap(ra, rb))):
                net[find(a)] = find(b)
    return [find(k) for k in range(len(rects))]


def _pin_access(G: Graph, rules: Rules) -> None:
    """Keep foreign met1 off the router's via landing on every li1 pin strip.

    The router reaches an li1 pin through an li1-met1 via centred on the pin's track; its
    narrowest met1 pad is ct.1 + 2 m1.4 wide, and other nets' met1 must stay m1.2 from it.
    Leftmost compaction slides a met1 edge that has no met1 of its own layer to its left all
    the way to the cell edge, over any pin in between (DRT-0073: no access point). So every
    foreign met1 that faces a pin strip (less than m1.2 apart vertically) and keeps that
    clearance beside the landing in the source keeps it in the target, on the same side.
    Since y never changes in compaction, every via row that was free in the source stays free."""
    rects = G.rects
    net = _nets(rects)
    s = rules["m1.2"]
    half = rules["ct.1"] / 2 + rules["m1.4"]
    for i, p in enumerate(rects):
        if not (p.layer == "li1" and p.pin):
            continue
        xc = (p.x1 + p.x2) / 2
        lo, hi = xc - half, xc + half  # landing, whose offsets from the strip's edges are fixed
        for j, m in enumerate(rects):
            if m.layer != "met1" or m.span or net[j] == net[i] or _y_gap(m, p) >= s - EPS:
                continue
            if m.x2 + s <= lo + EPS:
                G.add((j, 1), (i, 0), s + (p.x1 - lo), f"pin {p.pin} via landing (m1.2)")
            elif hi + s <= m.x1 + EPS:
                G.add((i, 1), (j, 0), s + (hi - p.x2), f"pin {p.pin} via landing (m1.2)")


def solve(G: Graph, cell: str) -> dict:
    """Leftmost positions (longest path from L); a positive cycle is a named CompactionError."""
    try:
        dist = nx.single_source_bellman_ford_path_length(G.g, "L", weight="w")
    except nx.NetworkXUnbounded:
        cycle = nx.find_negative_cycle(G.g, "L", weight="w")
        steps = [f"  {G.g[u][v]['rule']}: {G.name(u)} -> {G.name(v)} ({G.g[u][v]['d'] / 1000:+.3f})"
                 for u, v in zip(cycle, cycle[1:])]
        rules_hit = sorted({G.g[u][v]["rule"] for u, v in zip(cycle, cycle[1:])})
        raise CompactionError(f"{cell}: rules cannot all be met ({', '.join(rules_hit)}):\n"
                              + "\n".join(steps)) from None
    return {k: round(-v / 1000, 6) for k, v in dist.items()}


def compact(rects: list[Rect], rules: Rules, cell: str, *, track_x0: float, track_pitch: float,
            site: float, min_sites: int = 1) -> tuple[list[Rect], int, float]:
    """Compact, put pin strips on track columns (before the final solve), round up to sites.

    Returns the placed shapes, the width in sites and the compacted width before rounding.

    Pins are fixed left to right, each on the first column at or right of where the rules put
    it, then the whole graph is solved again, so no pin is moved after compaction.
    """
    G = build(rects, rules)
    pins = sorted((i for i, r in enumerate(rects) if r.pin), key=lambda i: rects[i].x1)
    x = solve(G, cell)
    for i in pins:
        w = rects[i].x2 - rects[i].x1
        k = max(0, math.ceil((x[(i, 0)] + w / 2 - track_x0) / track_pitch - EPS))
        for _ in range(8):
            trial = Graph(rects, G.g.copy())
            trial.equal("L", (i, 0), round(track_x0 + k * track_pitch - w / 2, 6), f"pin {rects[i].pin} on track")
            try:
                x = solve(trial, cell)
                G = trial
                break
            except CompactionError:
                k += 1
        else:
            raise CompactionError(f"{cell}: pin {rects[i].pin} finds no track column")
    raw = x["R"]
    sites = max(min_sites, math.ceil(raw / site - EPS))
    G.equal("L", "R", round(sites * site, 6), "whole sites")
    x = solve(G, cell)
    out = [Rect(r.layer, x[(i, 0)], r.y1, x[(i, 1)], r.y2, r.span, r.pin) for i, r in enumerate(rects)]
    return out, sites, raw
