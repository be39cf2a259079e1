"""INV_2: Y = !A, two parallel fingers (VGND/VPWR - A - Y - A - VGND/VPWR).

The outer contacts strap to the rails, the middle contact column is Y (track 1, full height
between the rows). Both gates are joined by a poly bar at the poly-contact height; the single
poly contact sits on track 2 between the rows, where the right rail contacts leave room.
"""
KIT = "inv_2"  # nearest kit cell, for comparisons
SITES = 4
FUNCTION = {"Y": "!A"}  # each output in Liberty syntax (views: Liberty, Verilog, logic check)
WN, WP = 0.42, 0.84  # per finger


def draw(c):
    r = c.r
    c.frame()
    g = c.gate_x(2)
    n = c.fet_row("n", g, WN, contacts=[0, 1, 2])
    p = c.fet_row("p", g, WP, contacts=[0, 1, 2])
    for x in g:
        c.gate(x, c.endcap_below(n), c.endcap_above(p))
    for i in (0, 2):
        c.to_rail(n.contacts[i], "VGND")
        c.to_rail(p.contacts[i], "VPWR")

    # A: poly contact on track 2 between the rows, bar across both gates
    pad, li = c.poly_contact(c.t.track_x(2), c.poly_contact_yc_above(n))
    c.poly(g[0], pad.y1, max(pad.x2, g[-1] + r["poly.1a"]), pad.y2)
    c.pin("A", 2, li.y1, round(p.contacts[2].y1 - r["li.3"], 6))

    # Y: the middle drains joined by the track-1 strip
    y = c.pin("Y", 1, n.contacts[1].y1, p.contacts[1].y2)
    for d in (n.contacts[1], p.contacts[1]):
        c.li(min(d.x1, y.x1), d.y1, max(d.x2, y.x2), d.y2)
