"""TIEHI: HI = 1 through a pfet whose gate is strapped to VGND, so no logic gate sees the rail."""
KIT = "conb_1"  # nearest kit cell, for comparisons
SITES = 3
FUNCTION = {"HI": "1"}  # each output in Liberty syntax (views: Liberty, Verilog, logic check)
WP = 0.42


def draw(c):
    r = c.r
    c.frame()
    g = c.gate_x(1)
    p = c.fet_row("p", g, WP, contacts=[0, 1])
    c.to_rail(p.contacts[0], "VPWR")
    # gate pad left of the gate, its npc half npc.2 inside the cell edge, strapped down to VGND
    xc = round(r.snap_up(r["npc.2"] / 2) + r["licon.15"] + r["licon.1"] / 2, 6)
    pad, li = c.poly_contact(xc, c.poly_contact_yc_top())
    c.poly(pad.x1, pad.y1, g[0] + r["poly.1a"], pad.y2)
    c.gate(g[0], pad.y1, c.endcap_above(p))
    c.to_rail(li, "VGND")
    c.pin("HI", 1, li.y1, p.contacts[1].y2)
