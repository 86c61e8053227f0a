"""Reference layout of ec_xnor3_hyb_1: GDI XOR/XNOR of A and B, restorer, P = A^B, two
transmission gates selected by C, C inverter and output inverter; every coordinate is written out here.

The A/B part is the ec_xor2_gdi_1 layout (x in um, left to right; [g] is a gate):

  chain 1  A [B] XO (pfet MP2) / A [B] XN (nfet MN3)
  chain 2  VPWR [A] AN [B] XN [XO] VPWR [XN] P [C|CN] Y [CN|C] XN     pfets MP1 MP3 MP4 MP5 MP7 MP8
           VGND [A] AN [B] XO                                         nfets MN1 MN2
  chain 3  XN [XO] VGND [XN] P [CN|C] Y [C|CN] XN                      nfets MN4 MN5 MN7 MN8
  chain 4  CN [C] rails [Y] X                                         C inverter, output inverter

[C|CN] is a split gate: C on the pfet half, CN on the nfet half (the transmission gates).
Columns (li1, nfet to pfet): A (pin), AN, XN (h and k), P, Y, CN, X (pin); the C gate's pad
li1 runs from N1 to P1 as the C column (pin).

Tracks, A/B part as in ec_xor2_gdi_1 (XO: P1 -> drop -> T1; XN: N1 d -> h; A on T2; B on T3),
and then:
  T3  XN: column h -> pad of the P inverter (MP5/MN5) -> column k
  T1  Y: column -> pad of the output inverter (row L)
  T2  CN: stub up from the nfet pad of TG1 -> stub down from the pfet pad of TG2 -> CN column
  P1  C: pfet pad of TG1 (its li1 rises to P1) -> C column
  N1  C: nfet pad of TG2 (its li1 drops to N1) -> C column
The transmission gates stand 0.51 from their contacts: their pads sit 0.17 either side of the
gate line, and each pad's li1 must clear the neighbouring columns.
"""

from ecdora.config import template
from ecdora.layout import Rules

R = Rules(template()["rules"])
TG_PAD = 0.17     # transmission-gate pads: nfet half left of the gate line, pfet half right
TG_GAP = R.li_pass + TG_PAD


def create_layout(Cell, name):
    c = Cell(name, sites=18)
    rows, tr = c.plan["poly_rows"], c.plan["tracks"]
    site = c.row["site_um"]

    # ---- x plan: A/B part -------------------------------------------------------------------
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
    j = g_xn + R.contact        # P column
    # ---- x plan: C part -----------------------------------------------------------------------
    g_t1 = j + TG_GAP         # TG1: pfet C, nfet CN
    y = g_t1 + TG_GAP         # Y column
    g_t2 = y + TG_GAP         # TG2: pfet CN, nfet C
    k = g_t2 + TG_GAP + 0.1   # XN column (end of chains 2 and 3); met1.2 from TG2's T2 via
    g_c = 15.5 * site         # C (MP6 / MN6) on a site centre: the C column is the C pin
    cn = g_c - R.li_pass        # CN column (chain 4)
    r = g_c + R.li_pass         # rails
    g_y = r + R.contact         # Y (MP9 / MN9)
    x = g_y + R.contact         # X column
    assert cn >= k + R.strip_gap

    # ---- diffusion and gates ----------------------------------------------------------------
    for kind in "np":
        c.strip(kind, a - R.diff_end, d + R.diff_end)              # chain 1
        c.strip(kind, cn - R.diff_end, x + R.diff_end)             # chain 4
    c.strip("p", e - R.diff_end, k + R.diff_end)                   # chain 2 pfets
    c.strip("n", e - R.diff_end, g + R.diff_end)                   # chain 2 nfets
    c.strip("n", h - R.diff_end, k + R.diff_end)                   # chain 3 nfets
    for gx in (g_bc, g_a1, g_ba, g_xo, g_xn, g_c, g_y):
        c.gate(gx)
    for gx in (g_t1, g_t2):
        c.gate(gx, "n"); c.gate(gx, "p")

    # ---- contacts: A/B part -------------------------------------------------------------------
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
    c.li_wire(j, 0.42, j, 2.085)                          # P column

    # ---- XO: P1 from d to the drop, li1 down to T1, T1 to the nfet contact g and the XO4 pad --
    c.met1(d - 0.02, tr["P1"] - R.landing[1], drop, tr["P1"] + R.landing[1])   # as tall as the two via landings
    c.via(drop, tr["P1"])
    c.li_wire(drop, tr["T1"], drop, tr["P1"])
    c.via(drop, tr["T1"])
    c.poly_contact(pad_xo, "L", gate_x=g_xo)
    c.track("T1", drop, pad_xo)

    # ---- XN: N1 from d to column h; T3 from h past the P-inverter pad to column k --------------
    c.track("N1", d, h)
    c.poly_contact(pad_xn, "H", gate_x=g_xn)
    c.track("T3", h, k)
    c.sd("n", k); c.sd("p", k)
    c.li_wire(k, 0.42, k, 2.085)                          # XN column at the end of the chains
    c.via(k, tr["T3"])

    # ---- A and B ------------------------------------------------------------------------------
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

    # ---- transmission gates -------------------------------------------------------------------
    c.sd("n", y); c.sd("p", y)
    c.li_wire(y, 0.42, y, 2.085)                          # Y column
    c.via(y, tr["T1"])
    # TG1: nfet half CN (pad row L, li1 up to T2), pfet half C (pad row H, li1 up to P1)
    n1, p1 = g_t1 - TG_PAD, g_t1 + TG_PAD
    c.poly_contact(n1, "L", gate_x=g_t1, mcon=False)
    c.li_wire(n1, rows["L"], n1, tr["T2"])
    c.via(n1, tr["T2"])
    c.poly_contact(p1, "H", gate_x=g_t1, mcon=False)
    c.li_wire(p1, rows["H"], p1, tr["P1"])
    c.via(p1, tr["P1"])
    # TG2: nfet half C (pad row L, li1 down to N1), pfet half CN (pad row H, li1 down to T2)
    n2, p2 = g_t2 - TG_PAD, g_t2 + TG_PAD
    c.poly_contact(n2, "L", gate_x=g_t2, mcon=False)
    c.li_wire(n2, tr["N1"], n2, rows["L"])
    c.via(n2, tr["N1"])
    c.poly_contact(p2, "H", gate_x=g_t2, mcon=False)
    c.li_wire(p2, tr["T2"], p2, rows["H"])
    c.via(p2, tr["T2"])

    # ---- chain 4: C inverter and output inverter ----------------------------------------------
    c.sd("n", cn); c.sd("p", cn)
    c.li_wire(cn, 0.42, cn, 2.085)                        # CN column
    c.via(cn, tr["T2"])
    c.track("T2", n1, cn)
    c.poly_contact(g_c, "H", mcon=False)                  # C pad inside the C column
    c.li_wire(g_c, tr["N1"], g_c, tr["P1"])               # C column, also the C pin
    c.pin("C", g_c - R.li_half, rows["M"] - 0.165, g_c + R.li_half, rows["M"] + 0.165)
    c.via(g_c, tr["N1"]); c.via(g_c, tr["P1"])
    c.track("N1", n2, g_c)
    c.track("P1", p1, g_c)
    c.sd("n", r, to="rail"); c.sd("p", r, to="rail")
    pad_y = g_y - 0.125                                   # row L, clear of the C column and the X column
    c.poly_contact(pad_y, "L", gate_x=g_y)
    c.track("T1", y, pad_y)
    c.sd("n", x); c.sd("p", x)
    x_right = c.width - 0.085
    c.li(x - R.li_half, 0.255, x_right, 2.255)                # X column, also the X pin
    c.pin("X", x - R.li_half, 0.255, x_right, 2.255)
    return c
