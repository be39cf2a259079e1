"""TIELO: LO = 0 through an nfet whose gate is strapped to VPWR, so no logic gate sees the rail."""
KIT = "conb_1"  # nearest kit cell, for comparisons
SITES = 3
FUNCTION = {"LO": "0"}  # each output in Liberty syntax (views: Liberty, Verilog, logic check)
WN = 0.42


def draw(c):
    r = c.r
    c.frame()
    g = c.gate_x(1)
    n = c.fet_row("n", g, WN, contacts=[0, 1])
    c.to_rail(n.contacts[0], "VGND")
    xc = round(r.snap_up(r["npc.2"] / 2) + r["licon.15"] + r["licon.1"] / 2, 6)
    pad, li = c.poly_contact(xc, c.poly_contact_yc_above(n))
    c.poly(pad.x1, pad.y1, g[0] + r["poly.1a"], pad.y2)
    c.gate(g[0], c.endcap_below(n), pad.y2)
    c.to_rail(li, "VPWR")
    c.pin("LO", 1, n.contacts[1].y1, li.y2)
