"""Drawing pieces shared by DLY_TRIM1 and DLY_TRIM2: poly pads flush with their gate, mcons
onto met1 kept m1.2 clear of the rails, and pins on the track nearest a pad."""


def helpers(c):
    r, t = c.r, c.t
    lc, lg = r["licon.1"], r["poly.1a"]
    yc = c.poly_contact_yc_top()

    def pad(gx, y_from=None):
        """Poly contact with its pad flush with the gate's left edge; riser from y_from."""
        p, li = c.poly_contact(round(gx + r["licon.8"] + lc / 2, 6), yc)
        if y_from is not None:
            c.gate(gx, y_from, p.y2)
        return p, li

    m1_lo = round(t.rail_width / 2 + r["m1.2"] + r["m1.5"] + r["ct.1"] / 2, 6)
    m1_hi = round(t.height - m1_lo, 6)

    def via(b, where):
        """mcon on li1 box b: 'n' at the top of an n contact, 'p' at the bottom of a p contact,
        'c' centred (poly pads)."""
        x = round((b.x1 + b.x2) / 2, 6)
        if where == "n":
            y = max(round(b.y2 - r["ct.1"] / 2, 6), m1_lo)
        elif where == "p":
            y = min(round(b.y1 + r["ct.1"] / 2, 6), m1_hi)
        else:
            y = round((b.y1 + b.y2) / 2, 6)
        return c.mcon(x, y)[1]

    def pin_near(net, li, y2, step=0):
        """Pin on the track nearest the li1 pad (or `step` tracks from it: a pin whose nearest
        track has another net's met1 riser beside it moves away, so the router can reach it),
        from the pad up to y2, joined to the pad."""
        k = round((li.xc - t.track_x(0)) / t.x_pitch) + step
        p = c.pin(net, k, li.y1, y2)
        c.li(min(p.x1, li.x1), li.y1, max(p.x2, li.x2), li.y2)
        return p

    return pad, via, pin_near
