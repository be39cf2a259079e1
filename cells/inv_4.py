"""INV_4: Y = !A, four parallel fingers (rail - A - Y - A - rail - A - Y - A - rail).

Contacts 0, 2, 4 strap to the rails; the Y contact columns 1 and 3 run between the rows and are
joined by a horizontal li1 strap high in the gap (li.3 under the middle p rail contact). The four
gates are joined by a poly bar low in the gap, with one poly contact on track 2; the A pin
(track 2) rises from it to li.3 under the Y strap.
Y leaves on track 1.
"""
KIT = "inv_4"  # nearest kit cell, for comparisons
SITES = 5
FUNCTION = {"Y": "!A"}  # each output in Liberty syntax (views: Liberty, Verilog, logic check)
WN, WP = 0.42, 0.84  # per finger


def draw(c):
    r = c.r
    c.frame()
    g = c.gate_x(4)
    n = c.fet_row("n", g, WN, contacts=[0, 1, 2, 3, 4])
    p = c.fet_row("p", g, WP, contacts=[0, 1, 2, 3, 4])
    for x in g:
        c.gate(x, c.endcap_below(n), c.endcap_above(p))
    for i in (0, 2, 4):
        c.to_rail(n.contacts[i], "VGND")
        c.to_rail(p.contacts[i], "VPWR")

    # A: poly contact on track 2, low between the rows; bar across all four gates
    pad, li = c.poly_contact(c.t.track_x(2), c.poly_contact_yc_above(n))
    c.poly(g[0], pad.y1, max(pad.x2, g[-1] + r["poly.1a"]), pad.y2)
    # Y strap high in the gap, li.3 under the middle p rail contact; A pin rises to li.3 below it
    s2 = round(p.contacts[2].y1 - r["li.3"], 6)
    s1 = round(s2 - r["li.1"], 6)
    c.pin("A", 2, li.y1, round(s1 - r["li.3"], 6))

    # Y: columns 1 and 3 from n drain to p drain, strap above the A contact, pin on track 1
    y = c.pin("Y", 1, n.contacts[1].y1, p.contacts[1].y2)
    for i in (1, 3):
        c.li(n.contacts[i].x1, n.contacts[i].y1, n.contacts[i].x2, p.contacts[i].y2)
    for d in (n.contacts[1], p.contacts[1]):
        c.li(min(d.x1, y.x1), d.y1, max(d.x2, y.x2), d.y2)
    c.li(y.x1, s1, n.contacts[3].x2, s2)
