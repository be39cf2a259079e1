"""MUX2_1: X = S ? A1 : A0. S inverter (S -> Sb), AOI22 Y = !(S & A1 | Sb & A0), output
inverter (Y -> X). Three diffusions per row, left to right:

  Sinv:   n Sb-S-VGND            p Sb-S-VPWR
  AOI22:  n VGND-S-n1-A1-Y-A0-n2-Sb-VGND (n1, n2 bare)
          p P-S-VPWR-A1-P-A0-Y-Sb-P
  Xinv:   n VGND-Y-X             p VPWR-Y-X

S: one poly contact between the first two diffusions on a poly bar joining the Sinv gate and
the AOI S gate; pin on track 2. A1, A0: contacts on their gates (AOI pitch widened so that the
poly pads keep poly.2), pins on tracks 3 and 5 beside them. Sb: li1 column at the Sinv drains,
li1 strap across the gap (above the poly contacts) down to the Sb contact. P: met1 strap high
in the p row (m1.2 under VPWR) joining the three P contacts (the 0.84 um p contacts leave no
room for a second li1 strap under the p row). Y: met1 riser at the AOI n drain (left of
A0) up to a run at the bottom of the Y p contact, over to a li1 tab raised from the output
gate's contact (left of its gate); S and A1 carry met1 pads that stop the riser sliding over
them when wt333 compacts leftwards, and nothing of Y comes near the A0 pin. X: drains jog right to
the pin on track 9.
"""
KIT = "mux2_1"  # nearest kit cell, for comparisons
SITES = 10
FUNCTION = {"X": "(A0 & !S) | (A1 & S)"}  # each output in Liberty syntax (views: Liberty, Verilog, logic check)
WN, WP = 0.42, 0.84


def draw(c):
    r = c.r
    c.frame()
    lc, lg, l11, li3, l1 = r["licon.1"], r["poly.1a"], r["licon.11"], r["li.3"], r["li.1"]
    cpitch = lg + 2 * l11 + lc                        # contacted gate pitch
    ppitch = max(cpitch, lc + 2 * r["licon.8"] + r["poly.2"])  # centred poly pads keep poly.2
    brk = r["licon.5c"] + r["difftap.3"] + r["licon.5c"]  # contact to contact across a break

    def next_block(row):                              # left x of the first gate of the next diff
        return round(row.diff.x2 + r["difftap.3"] + r["licon.5c"] + lc + l11, 6)

    # Sinv
    g0 = c.gate_x(1)
    n0 = c.fet_row("n", g0, WN, contacts=[0, 1])
    p0 = c.fet_row("p", g0, WP, contacts=[0, 1])
    # AOI22: S, A1 at the contacted pitch, A1..Sb at the pad pitch
    s = next_block(n0)
    h = [s, round(s + cpitch, 6)]
    h += [round(h[1] + ppitch, 6), round(h[1] + 2 * ppitch, 6)]
    n1 = c.fet_row("n", h, WN, contacts=[0, 2, 4])
    p1 = c.fet_row("p", h, WP, contacts=[0, 1, 2, 3, 4])
    # Xinv
    k = [next_block(n1)]
    n2 = c.fet_row("n", k, WN, contacts=[0, 1])
    p2 = c.fet_row("p", k, WP, contacts=[0, 1])
    for x in g0 + h + k:
        c.gate(x, c.endcap_below(n0), c.endcap_above(p0))
    for row, i in ((n0, 1), (n1, 0), (n1, 4), (n2, 0)):
        c.to_rail(row.contacts[i], "VGND")
    for row, i in ((p0, 1), (p1, 1), (p2, 0)):
        c.to_rail(row.contacts[i], "VPWR")

    yc = c.poly_contact_yc_above(n0)
    top = round(p0.contacts[0].y1 - li3, 6)           # highest li1 under the p contacts

    # S: contact midway between the Sinv gate and the AOI S gate, bar across both
    ps, ls = c.poly_contact(round((g0[0] + lg + h[0]) / 2, 6), yc)
    c.poly(g0[0], ps.y1, h[0] + lg, ps.y2)
    sp = c.pin("S", 2, ls.y1, ls.y2)
    c.li(min(ls.x1, sp.x1), ls.y1, max(ls.x2, sp.x2), ls.y2)
    # A1, A0, Sb: contacts centred on their gates
    pa1, la1 = c.poly_contact(round(h[1] + lg / 2, 6), yc)
    pa0, la0 = c.poly_contact(round(h[2] + lg / 2, 6), yc)
    psb, lsb = c.poly_contact(round(h[3] + lg / 2, 6), yc)
    a1 = c.pin("A1", 3, la1.y1, la1.y2)
    c.li(min(la1.x1, a1.x1), la1.y1, max(la1.x2, a1.x2), la1.y2)
    a0 = c.pin("A0", 5, la0.y1, la0.y2)
    c.li(min(la0.x1, a0.x1), la0.y1, max(la0.x2, a0.x2), la0.y2)

    # Sb: column at the Sinv drains, strap li.3 above the poly contacts, down to the Sb contact
    dn, dp = n0.contacts[0], p0.contacts[0]
    c.li(dn.x1, dn.y1, dn.x2, dp.y2)
    sb1 = round(lsb.y2 + li3, 6)
    c.li(dn.x1, sb1, lsb.x2, round(sb1 + l1, 6))
    c.li(lsb.x1, lsb.y1, lsb.x2, round(sb1 + l1, 6))
    assert sb1 + l1 <= top + 1e-9

    # P: met1 strap high in the p row (m1.2 under VPWR) joining contacts 0, 2, 4
    yhi = round(c.t.height - c.t.rail_width / 2 - r["m1.2"] - r["m1.4"] - r["ct.1"] / 2, 6)
    pm = [c.mcon(p1.contacts[i].xc, yhi, vertical=False)[1] for i in (0, 2, 4)]
    c.met1(pm[0].x1, pm[0].y1, pm[-1].x2, pm[-1].y2)

    # Xinv gate contact left of its gate (over the rail contacts' gap)
    lyx1 = round(k[0] - r["licon.8"] - lc, 6)
    py, ly = c.poly_contact(round(lyx1 + lc / 2, 6), yc)
    c.poly(py.x1, py.y1, k[0] + lg, py.y2)

    # X: drains jog right to the pin on track 9
    xn, xp = n2.contacts[1], p2.contacts[1]
    xpin = c.pin("X", 9, xn.y1, xp.y2)
    for d in (xn, xp):
        c.li(d.x1, d.y1, xpin.x2, d.y2)

    # Y in met1. Retargeting compacts leftwards, and a met1 edge with no other net's met1 to
    # its left slides to the cell edge: so no Y met1 runs right of a pin at the pin's height
    # except a riser stopped by met1 of the pins it passes. S and A1 get met1 pads of their own
    # (m1.5 all round, for m1.6), the riser rises at the AOI n drain (left of A0) straight to a
    # run at the bottom of the Y p contact; that run reaches the Y p contact and a tab raised
    # from the Xinv gate contact, both above the pins.
    ylo = round(c.t.rail_width / 2 + r["m1.2"] + r["m1.4"] + r["ct.1"] / 2, 6)
    e5 = r["m1.5"]
    for pin, pad in ((sp, ls), (a1, la1)):
        cut, _ = c.mcon(pin.xc, pad.yc, vertical=False)
        c.met1(round(cut.x1 - e5, 6), round(cut.y1 - e5, 6), round(cut.x2 + e5, 6), round(cut.y2 + e5, 6))
    yn = n1.contacts[2]
    yp = p1.contacts[3]
    _, m0 = c.mcon(yn.xc, ylo, vertical=False)
    _, m1 = c.mcon(yp.xc, round(yp.y1 + r["ct.1"] / 2, 6), vertical=True)
    ty1 = round(top - r["ct.1"], 6)                    # Xinv gate tab: li.3 under the p contacts
    c.li(ly.x1, ly.y1, ly.x2, top)
    _, m2 = c.mcon(ly.xc, round(ty1 + r["ct.1"] / 2, 6), vertical=True)
    c.met1(m0.x1, m0.y1, m0.x2, m1.y2)                 # riser from the n drain
    c.met1(m0.x1, m1.y1, m2.x2, m1.y2)                 # run along the p contact's bottom
    c.met1(m2.x1, m2.y1, m2.x2, m1.y2)                 # down to the Xinv gate tab
    assert m2.y1 >= la0.y2 + r["m1.2"] - 1e-9          # the tab pad keeps clear of the pins
    assert m1.y2 + r["m1.2"] <= pm[0].y1 + 1e-9        # clear of the P strap
