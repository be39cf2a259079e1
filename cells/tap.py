"""TAP: the well and substrate taps of a row. A p+ tap on VGND, an n+ tap in the nwell on VPWR.

Each tap is one licon wide (licon.7 up and down only, so neighbours keep difftap.3 at the edge)
and tall enough for the tap area rules psd.10b/nsd.10b, under its own implant with nsd.5a/psd.5a
enclosure; the n+ tap keeps difftap.10 inside the nwell.
"""
KIT = "tapvpwrvgnd_1"  # nearest kit cell, for comparisons
SITES = 1
FUNCTION = {}  # each output in Liberty syntax (views: Liberty, Verilog, logic check)


def draw(c):
    r, t = c.r, c.t
    c.frame(tap=True)
    x1 = c.snap(t.track_x(0) - r["licon.1"] / 2)
    x2 = round(x1 + r["licon.1"], 6)
    enc = r["licon.7"]
    tall = max(2 * enc + r["licon.1"], r.snap_up(max(r["psd.10b"], r["nsd.10b"]) / r["licon.1"]))
    # p+ tap: half of difftap.3 above the cell edge, for the mirrored row across the rail
    ptap = c.box("tap", x1, c.edge, x2, round(c.edge + tall, 6))
    lc = round(c.edge + enc, 6)
    c.box("licon1", x1, lc, x2, round(lc + r["licon.1"], 6))
    c.li(x1, 0, x2, round(lc + r["licon.1"] + r["li.5"], 6))
    c.box("psdm", 0, t.nsdm.bottom, c.width, round(ptap.y2 + r["psd.5a"], 6))
    # n+ tap: as high as difftap.10 inside the nwell and half of difftap.3 below the edge allow
    ntop = round(min(t.nwell.top - r["difftap.10"], t.height - c.edge), 6)
    ntap = c.box("tap", x1, round(ntop - tall, 6), x2, ntop)
    lc = round(ntop - enc - r["licon.1"], 6)
    c.box("licon1", x1, lc, x2, round(lc + r["licon.1"], 6))
    c.li(x1, round(lc - r["li.5"], 6), x2, t.height)
    c.box("nsdm", 0, round(ntap.y1 - r["nsd.5a"], 6), c.width, t.psdm.top)
