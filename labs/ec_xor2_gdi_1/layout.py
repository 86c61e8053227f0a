"""Reference layout of ec_xor2_gdi_1: GDI XOR/XNOR, restorer and output inverter.
Every coordinate is written out in this file; no placer or router made it.

Three diffusion chains on the nfet and pfet strips (x in um, left to right; [g] is a gate):

  chain 1  A [B] XO (pfet MP2) / A [B] XN (nfet MN3)       the GDI pair that takes A on diffusion
  chain 2  VPWR [A] AN [B] XN [XO] VPWR [XN] X            pfets MP1 MP3 MP4 MP5
           VGND [A] AN [B] XO                             nfets MN1 MN2 (the nfet strip breaks)
  chain 3  XN [XO] VGND [XN] X                            nfets MN4 MN5

Columns: A (li1, pin) joins both A contacts; AN is one li1 column; XN is one li1 column h where
the nfet and pfet XN contacts meet, X one more (pin). Chain 1 ends crossed (pfet XO over nfet XN)
and so does chain 2 at g (pfet XN over nfet XO), so those contacts leave on tracks:

  XO  pfet contact d -> P1 -> li1 drop beside chain 1 -> T1 -> nfet contact g (li1 stub) -> gate XO4 (row L)
  XN  nfet contact d -> N1 -> column h; pfet contact g -> li1 along the pfet strip to h; h -> T3 -> gate XN5 (row H)
  A   column a -> T2 -> gate A1 (row M);  B  gates Bc, Ba on row H, joined on T3

Width is set by the two diffusion breaks (the drop beside chain 1 needs 0.72 between contacts,
the nfet break at g 0.56) and by the two gate pads squeezed between the XN and X columns.
"""

from ecdora.config import template
from ecdora.layout import Rules

R = Rules(template()["rules"])


def create_layout(Cell, name):
    c = Cell(name, sites=9)
    rows, tr = c.plan["poly_rows"], c.plan["tracks"]

    # ---- x plan ---------------------------------------------------------------------------
    a = 0.30                  # A column (chain 1 left end)
    g_bc = a + R.contact        # B (MP2 / MN3)
    d = g_bc + R.contact        # pfet XO / nfet XN (chain 1 right end)
    drop = d + 0.34           # XO li1 drop from P1 to T1, in the gap between chains 1 and 2
    e = d + 0.72              # rails
    g_a1 = e + R.contact        # A (MP1 / MN1)
    f = g_a1 + R.contact        # AN column
    g_ba = f + R.contact        # B (MP3 / MN2)
    g = g_ba + R.contact        # pfet XN / nfet XO (the nfet strip ends here)
    h = g + R.strip_gap              # XN column (chain 3 starts on the nfet strip)
    g_xo = h + R.contact        # XO (MP4 / MN4)
    pad_xo = h + R.li_pass      # its pad, right of the XN column, row L
    g_xn = 3.63               # XN (MP5 / MN5): poly.2 from the XO pad
    i = (g_xo + g_xn) / 2     # rails
    pad_xn = g_xo + R.pad_gate   # its pad, clear of the XO gate line, row H
    j = g_xn + R.contact        # X column

    # ---- diffusion and gates ----------------------------------------------------------------
    for kind in "np":
        c.strip(kind, a - R.diff_end, d + R.diff_end)              # chain 1
    c.strip("p", e - R.diff_end, j + R.diff_end)                   # chain 2 pfets (and chain 3's)
    c.strip("n", e - R.diff_end, g + R.diff_end)                   # chain 2 nfets
    c.strip("n", h - R.diff_end, j + R.diff_end)                   # chain 3 nfets
    for x in (g_bc, g_a1, g_ba, g_xo, g_xn):
        c.gate(x)

    # ---- contacts ---------------------------------------------------------------------------
    pin_x0 = 0.085
    c.sd("n", a); c.sd("p", a)
    c.li(pin_x0, 0.255, a + R.li_half, 2.255)                 # A column, also the A pin
    c.pin("A", pin_x0, 0.255, a + R.li_half, 2.255)
    c.sd("p", d)                                          # XO, on P1 a little left (mcon.2 to the drop)
    c.li(d - 0.105, 1.915, d + R.li_half, 2.255)
    c.via(d - 0.02, tr["P1"])
    c.sd("n", d, to="N1")                                # XN
    c.sd("n", e, to="rail"); c.sd("p", e, to="rail")
    c.sd("n", f); c.sd("p", f)
    c.li_wire(f, 0.42, f, 2.085)                          # AN column
    c.sd("p", g)                                          # XN
    c.li(g - R.li_half, 1.915, h + R.li_half, 2.255)              # ... along the pfet strip to column h
    c.sd("n", g, li_top=rows["L"] + R.li_half)                # XO stub up to T1
    c.via(g, tr["T1"])
    c.sd("n", h, to="N1"); c.sd("p", h)
    c.li_wire(h, 0.42, h, 2.085)                          # XN column
    c.via(h, tr["T3"])
    c.sd("n", i, to="rail"); c.sd("p", i, to="rail")
    c.sd("n", j); c.sd("p", j)
    x_right = c.width - 0.085
    c.li(j - R.li_half, 0.255, x_right, 2.255)                # X column, also the X pin
    c.pin("X", j - R.li_half, 0.255, x_right, 2.255)

    # ---- XO: P1 from d to the drop, li1 down to T1, T1 to the nfet contact g and the XO4 pad --
    c.met1(d - 0.02, tr["P1"] - R.landing[1], drop, tr["P1"] + R.landing[1])   # as tall as the two via landings
    c.via(drop, tr["P1"])
    c.li_wire(drop, tr["T1"], drop, tr["P1"])
    c.via(drop, tr["T1"])
    c.poly_contact(pad_xo, "L", gate_x=g_xo)
    c.track("T1", drop, pad_xo)

    # ---- XN: N1 from d to column h; column h to the XN5 pad on T3 ----------------------------
    c.track("N1", d, h)
    c.poly_contact(pad_xn, "H", gate_x=g_xn)
    c.track("T3", h, pad_xn)

    # ---- inputs -------------------------------------------------------------------------------
    c.via(a - 0.07, tr["T2"])                             # left on the pin, clear of B's via
    pad_a1 = g_a1 - 0.195                                 # overlaps its gate (poly.2), clear of the drop
    c.poly_contact(pad_a1, "M", gate_x=g_a1)
    c.track("T2", a - 0.07, pad_a1)
    pad_bc = g_bc + 0.205                                 # overlaps its gate (poly.2)
    c.poly_contact(pad_bc, "H", gate_x=g_bc)
    c.li(0.605, rows["H"] - R.licon_li, pad_bc + R.li_half, rows["H"] + R.licon_li)   # B pin over the site-1 centre
    c.pin("B", 0.605, rows["H"] - R.licon_li, pad_bc + R.li_half, rows["H"] + R.licon_li)
    pad_ba = g_ba + 0.205                                 # overlaps its gate (poly.2)
    c.poly_contact(pad_ba, "H", gate_x=g_ba)
    c.track("T3", pad_bc, pad_ba)
    return c
