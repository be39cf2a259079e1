"""INV_1: Y = !A. One gate column; A enters on track 1 above the n row, Y leaves on track 2."""
KIT = "inv_1"  # nearest kit cell, for comparisons
SITES = 3
FUNCTION = {"Y": "!A"}  # each output in Liberty syntax (views: Liberty, Verilog, logic check)
WN, WP = 0.42, 0.84  # least-energy sizes at 1.8 V within the delay and balance bounds (docs/sizing.md)


def draw(c):
    r = c.r
    c.frame()
    g = c.gate_x(1)
    n = c.fet_row("n", g, WN, contacts=[0, 1])
    p = c.fet_row("p", g, WP, contacts=[0, 1])
    c.gate(g[0], c.endcap_below(n), c.endcap_above(p))
    c.to_rail(n.contacts[0], "VGND")
    c.to_rail(p.contacts[0], "VPWR")

    # A: poly contact on track 1, joined to the gate
    pad, li = c.poly_contact(c.t.track_x(1), c.poly_contact_yc_above(n))
    c.poly(g[0], pad.y1, pad.x2, pad.y2)
    c.pin("A", 1, li.y1, round(p.contacts[0].y1 - r["li.3"], 6))

    # Y: both drains jog right to the track-2 strip
    y = c.pin("Y", 2, n.contacts[1].y1, p.contacts[1].y2)
    for d in (n.contacts[1], p.contacts[1]):
        c.li(d.x1, d.y1, y.x2, d.y2)
