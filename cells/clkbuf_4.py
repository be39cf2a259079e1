"""CLKBUF_4: X = A. A one-finger inverter (A -> XB) drives a four-finger inverter (XB -> X).

One diffusion per row: gap 0 is the XB drain, gate 0 takes A, gap 1 the shared VGND / VPWR
source (widened to hold the XB poly contact), then four output fingers with X drains in gaps 2
and 4 and rail sources in gaps 3 and 5. A poly bar low between the rows (its contact licon.14 /
li.3 above the n row) joins the four output gates and carries the XB contact; the A contact sits
level with it (their npc merges) just right of the XB strap. XB: a li1 strap on gap 0 and a lane
li.3 above the A contact over to the XB contact; the contacts are low so that the lane keeps
li.3 under the two-licon contacts of the 0.84 um p row. X: li1 straps on gaps 2 and 4, joined
li.3 above the n contacts (level with the bar, right of the XB contact), pin on track 3
(against the gap-2 strap). A on track 1.
"""
KIT = "clkbuf_4"  # nearest kit cell, for comparisons
SITES = 7
FUNCTION = {"X": "A"}  # each output in Liberty syntax (views: Liberty, Verilog, logic check)
WN, WP = 0.42, 0.84


def draw(c):
    r = c.r
    R = lambda v: round(v, 6)
    lg, lc, l8, e = r["poly.1a"], r["licon.1"], r["licon.8"], r["licon.15"]
    c.frame()
    g0 = c.gate_x(1)[0]
    gap0_x2 = R(g0 - r["licon.11"])  # right edge of the gap-0 licon
    # A licon: li.3 right of the gap-0 strap; XB pad poly.2 right of the A pad
    al_x1 = R(gap0_x2 + r["li.3"])
    xp_x1 = R(al_x1 + lc + l8 + r["poly.2"])
    xl_x1 = R(xp_x1 + l8)
    # first output gate: its drain licon (gap 2) keeps li.3 from the XB contact li1
    g1 = R(xl_x1 + lc + r["li.3"] - r["licon.11"] - lg)
    pitch = R(lg + 2 * r["licon.11"] + lc)
    g = [g0] + [R(g1 + k * pitch) for k in range(4)]
    n = c.fet_row("n", g, WN, contacts=[0, 1, 2, 3, 4, 5])
    p = c.fet_row("p", g, WP, contacts=[0, 1, 2, 3, 4, 5])
    bot, top = c.endcap_below(n), c.endcap_above(p)
    for x in g:
        c.gate(x, bot, top)
    for i in (1, 3, 5):
        c.to_rail(n.contacts[i], "VGND")
        c.to_rail(p.contacts[i], "VPWR")

    # both poly contacts at the lowest level above the n row, so that the XB lane above the A
    # contact keeps li.3 under the (0.84 um, two-licon) p contacts
    ly1 = R(c.poly_contact_yc_above(n) - lc / 2)
    ly2 = R(ly1 + lc)
    py1, py2 = R(ly1 - r["licon.8a"]), R(ly2 + r["licon.8a"])
    # A
    c.box("licon1", al_x1, ly1, R(al_x1 + lc), ly2)
    c.poly(g0, py1, R(al_x1 + lc + l8), py2)
    c.box("npc", R(al_x1 - e), R(ly1 - e), R(al_x1 + lc + e), R(ly2 + e))
    a_li = c.li(al_x1, R(ly1 - r["li.5"]), R(al_x1 + lc), R(ly2 + r["li.5"]))
    a = c.pin("A", 1, R(n.contacts[1].y2 + r["li.3"]), a_li.y2)
    # XB: bar over the four output gates, contact at its left end
    c.poly(xp_x1, py1, R(g[-1] + lg), py2)
    c.box("licon1", xl_x1, ly1, R(xl_x1 + lc), ly2)
    c.box("npc", R(xl_x1 - e), R(ly1 - e), R(xl_x1 + lc + e), R(ly2 + e))
    lane_y1 = R(a_li.y2 + r["li.3"])
    lane_y2 = R(lane_y1 + r["li.1"])
    c.li(xl_x1, R(ly1 - r["li.5"]), R(xl_x1 + lc), lane_y2)
    s = n.contacts[0]
    c.li(s.x1, s.y1, s.x2, p.contacts[0].y2)
    c.li(s.x1, lane_y1, R(xl_x1 + lc), lane_y2)

    # X: straps on gaps 2 and 4, joined under the bar, pin on track 3
    d2, d4 = n.contacts[2], n.contacts[4]
    for d in (d2, d4):
        c.li(d.x1, d.y1, d.x2, p.contacts[2].y2)
    j_y1 = R(d2.y2 + r["li.3"])
    c.li(d2.x1, j_y1, d4.x2, R(j_y1 + r["li.1"]))
    c.pin("X", 3, j_y1, R(p.contacts[3].y1 - r["li.3"]))
