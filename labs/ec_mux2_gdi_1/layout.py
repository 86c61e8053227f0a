"""Reference layout of ec_mux2_gdi_1: dual-rail GDI mux, restorer and output inverter.
Every coordinate is written out in this file; no placer or router made it.

Three diffusion chains on the nfet and pfet strips (x in um, left to right; [g] is a gate):

  chain 1  A0 [S] M (pfet MP3) / A1 [S] M (nfet MN3)       the GDI mux of the data inputs
  chain 2  A1B [A1] rails [A0] A0B                          the two data inverters
           ... A0B [S] MB [M] VPWR [MB] X                  pfets: the strip runs on (MP4 MP5 MP6)
  chain 3  A1B [S] MB [M] VGND [MB] X                       nfets: the strip breaks after A0B

Columns (li1, nfet to pfet): M, A1B, A0B, MB and X (pin). The left contacts of chain 1 are the
A0 (pfet) and A1 (nfet) pins. Tracks:

  P1  A0: chain-1 pfet contact -> the A0 gate, whose row-H pad reaches up to P1
  N1  A1: chain-1 nfet contact -> the A1 gate, whose row-L pad reaches down to N1
  T1  A1B: column -> nfet contact of chain 3 (li1 stub);  MB: column -> MB gate pad (row L)
  T2  M: column -> M gate pad (row M)
  T3  S: pad left of chain 1's S gate (the S pin) -> pad of chain 3's S gate (row H)

The data-inverter gates stand 0.34 from their contacts so that their pads can drop to N1/P1;
the M and MB pads share the gap around the second rail contact (0.48 apart, rows M and L).
"""

from ecdora.config import template
from ecdora.layout import Rules

R = Rules(template()["rules"])


def create_layout(Cell, name):
    c = Cell(name, sites=12)
    rows, tr = c.plan["poly_rows"], c.plan["tracks"]

    # ---- x plan ---------------------------------------------------------------------------
    m0 = 0.42                 # pfet A0 / nfet A1 (the data pins); S's pad licon 0.375 from the edge (npc.2 setback + licon.15)
    g_s3 = m0 + R.contact       # S (MP3 / MN3)
    m1 = g_s3 + R.contact       # M column
    a1b = m1 + R.strip_gap           # A1B column (chain 2)
    g_a1 = a1b + R.li_pass      # A1 (MP2 / MN2), pad on row L dropping to N1
    r1 = g_a1 + R.li_pass       # rails
    g_a0 = r1 + R.li_pass       # A0 (MP1 / MN1), pad on row H rising to P1
    a0b = g_a0 + R.li_pass      # A0B column; the nfet strip ends here
    c3n = a0b + R.strip_gap          # nfet A1B contact of chain 3
    g_s4 = c3n + R.contact      # S (MP4 / MN4)
    mb = g_s4 + R.contact       # MB column
    g_m = mb + R.contact        # M (MP5 / MN5)
    pad_m = mb + 0.38         # row M, right of the MB column
    pad_mb = pad_m + R.pad_pitch     # row L: poly.2 and li.3 from the M pad
    g_mb = pad_mb + 0.125     # MB (MP6 / MN6)
    r2 = (g_m + g_mb) / 2     # rails
    x = g_mb + R.contact        # X column

    # ---- diffusion and gates ----------------------------------------------------------------
    for kind in "np":
        c.strip(kind, m0 - R.diff_end, m1 + R.diff_end)            # chain 1
    c.strip("p", a1b - R.diff_end, x + R.diff_end)                 # chain 2 pfets, on through chain 3
    c.strip("n", a1b - R.diff_end, a0b + R.diff_end)               # chain 2 nfets
    c.strip("n", c3n - R.diff_end, x + R.diff_end)                 # chain 3 nfets
    for g in (g_s3, g_a1, g_a0, g_s4, g_m, g_mb):
        c.gate(g)

    # ---- chain 1: the data pins, M column -----------------------------------------------------
    c.sd("p", m0, to="P1")                                # A0
    c.li(0.085, 1.915, m0 + R.li_half, 2.255)
    c.pin("A0", 0.085, 1.915, m0 + R.li_half, 2.255)
    c.sd("n", m0, to="N1")                                # A1
    c.li(0.085, 0.255, m0 + R.li_half, 0.595)
    c.pin("A1", 0.085, 0.255, m0 + R.li_half, 0.595)
    c.sd("n", m1); c.sd("p", m1)
    c.li_wire(m1, 0.42, m1, 2.085)                         # M column
    c.via(m1, tr["T2"])

    # ---- chain 2: data inverters --------------------------------------------------------------
    c.sd("n", a1b); c.sd("p", a1b)
    c.li_wire(a1b, 0.42, a1b, 2.085)                       # A1B column
    c.via(a1b, tr["T1"])
    c.sd("n", r1, to="rail"); c.sd("p", r1, to="rail")
    c.sd("n", a0b); c.sd("p", a0b)
    c.li_wire(a0b, 0.42, a0b, 2.085)                       # A0B column (the pfet strip runs on)
    # A1: pad on row L, its li1 reaching down to N1
    c.poly_contact(g_a1, "L", mcon=False)
    c.li_wire(g_a1, tr["N1"], g_a1, rows["L"])
    c.via(g_a1, tr["N1"])
    c.track("N1", m0, g_a1)
    # A0: pad on row H, its li1 reaching up to P1
    c.poly_contact(g_a0, "H", mcon=False)
    c.li_wire(g_a0, rows["H"], g_a0, tr["P1"])
    c.via(g_a0, tr["P1"])
    c.track("P1", m0, g_a0)

    # ---- chain 3: GDI mux of the complements, restorer, output inverter -----------------------
    c.sd("n", c3n, li_top=rows["L"] + R.li_half)               # A1B stub up to T1
    c.via(c3n, tr["T1"])
    c.track("T1", a1b, c3n)
    c.sd("n", mb); c.sd("p", mb)
    c.li_wire(mb, 0.42, mb, 2.085)                         # MB column
    c.via(mb, tr["T1"])
    c.sd("n", r2, to="rail"); c.sd("p", r2, to="rail")
    c.sd("n", x); c.sd("p", x)
    x_right = c.width - 0.145
    c.li(x - R.li_half, 0.255, x_right, 2.255)                 # X column, also the X pin
    c.pin("X", x - R.li_half, 0.255, x_right, 2.255)
    c.poly_contact(pad_m, "M", gate_x=g_m, mcon=False)
    c.via(pad_m, rows["M"] + 0.05)                         # raised: met1.2 to the MB via on T1
    c.track("T2", m1, pad_m)
    c.poly_contact(pad_mb, "L", gate_x=g_mb)
    c.track("T1", mb, pad_mb)

    # ---- S: pads of both S gates on row H, T3 between them ------------------------------------
    pad_s3 = g_s3 - 0.175                                  # overlaps its gate, clear of the M column
    c.poly_contact(pad_s3, "H", gate_x=g_s3, mcon=False)
    c.via(0.25, tr["T3"])                                  # on the pin, met1.2 from the M via
    c.li(0.145, rows["H"] - R.licon_li, pad_s3 + R.li_half, rows["H"] + R.licon_li)   # S pin over site 0
    c.pin("S", 0.145, rows["H"] - R.licon_li, pad_s3 + R.li_half, rows["H"] + R.licon_li)
    pad_s4 = g_s4 - 0.15
    c.poly_contact(pad_s4, "H", gate_x=g_s4)
    c.track("T3", 0.25, pad_s4)
    return c
