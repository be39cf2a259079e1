"""NAND2_1: Y = !(A & B). Series n stack (VGND-A-B-Y), parallel p pair (VPWR-A-Y-B-VPWR).

A on track 0, B on track 2, Y on track 3; the shared p drain drops below the p row to reach Y.
"""
KIT = "nand2_1"  # nearest kit cell, for comparisons
SITES = 4
FUNCTION = {"Y": "!(A & B)"}  # each output in Liberty syntax (views: Liberty, Verilog, logic check)
WN, WP = 0.42, 0.67  # least-energy sizes at 1.8 V within the delay and balance bounds (docs/sizing.md)


def draw(c):
    r = c.r
    c.frame()
    g = c.gate_x(2)
    n = c.fet_row("n", g, WN, contacts=[0, 2])
    p = c.fet_row("p", g, WP, contacts=[0, 1, 2])
    for x in g:
        c.gate(x, c.endcap_below(n), c.endcap_above(p))
    c.to_rail(n.contacts[0], "VGND")
    c.to_rail(p.contacts[0], "VPWR")
    c.to_rail(p.contacts[2], "VPWR")

    # poly pads pushed apart so that neighbouring pads keep poly.2
    pitch = g[1] - g[0]
    pad_w = r["licon.1"] + 2 * r["licon.8"]
    shift = r.snap_up(max(0.0, (r["poly.2"] - (pitch - pad_w)) / 2))
    yc = c.poly_contact_yc_above(n)
    half = r["poly.1a"] / 2
    pa, la = c.poly_contact(round(g[0] + half - shift, 6), yc)
    pb, lb = c.poly_contact(round(g[1] + half + shift, 6), yc)
    c.poly(pa.x1, pa.y1, g[0] + r["poly.1a"], pa.y2)
    c.poly(g[1], pb.y1, pb.x2, pb.y2)

    # Y: n drain jogs right in the n row; shared p drain drops to a strap below the p row
    top = round(p.contacts[1].y1 - r["li.3"], 6)
    strap_y1 = round(top - r["li.1"], 6)
    y = c.pin("Y", 3, n.contacts[2].y1, top)
    c.li(n.contacts[2].x1, n.contacts[2].y1, y.x2, n.contacts[2].y2)
    d = p.contacts[1]
    c.li(d.x1, strap_y1, d.x2, d.y2)
    c.li(d.x1, strap_y1, y.x2, top)

    a = c.pin("A", 0, la.y1, top)
    c.li(a.x1, la.y1, la.x2, la.y2)
    b = c.pin("B", 2, lb.y1, round(strap_y1 - r["li.3"], 6))
    c.li(lb.x1, lb.y1, b.x2, lb.y2)
