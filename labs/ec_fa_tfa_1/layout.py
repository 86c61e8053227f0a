"""Layout of ec_fa_tfa_1: the transmission-function adder (TFA) with output inverters.
Every coordinate is written out in this file; no placer or router made it.

Nets: H = A xor B, HN = not H, AN = not A, SB = not SUM, CB = not COUT.
Three diffusion chains share the nfet and pfet strips (left to right; [g] is a gate; a split
gate, whose nfet and pfet halves take different nets, shows both):

  K1  n  B [AN] H [B] AN ...... [A] gnd [H] HN     XOR (MN2 MN3), A and H inverters (MN1 MN4)
      p  B [A]  H [B] A  |  AN  [A] vdd [H] HN     the pfet strip breaks between A and AN
  K2  n  H  [CIN] SB [H]  CIN                      SB = XNOR(H, CIN): MN6 MN5
      p  HN [CIN] SB [HN] CIN                                         MP6 MP5
  K3  n  AN [HN] CB [H]  SUM [SB] gnd [CB] COUT    COUT mux (MN8 MN7), SUM and COUT inverters
      p  AN [H]  CB [HN] SUM [SB] vdd [CB] COUT

Contacts that join their nfet and pfet (B, H, AN, HN, SB, CIN, SUM, COUT) are li1 columns across
the middle, 0.34 from their neighbours' pads (EDGE_LI), so a column or a pad reaches any met1
track; a pad may also stretch its li1 down to N1 or up to P1.  Tracks (met1):
  T1  H    XOR column, H inverter gate, K2 nfet stub and split gate, both mux gates
  T2  SB   K2 column to the SUM inverter gate
  T3  A    XOR pfet gate, XOR pfet source (stub), A inverter gate; pin A on that pad
      HN   H inverter output, K2 pfet stub and split gate, both mux gates
  N1  AN   XOR nfet gate (pad dropped to N1), inverter output column, mux input column
      CB   mux output (nfet contact) to the COUT inverter gate
  P1  B    B column to the XOR gate (pad raised to P1)
      CIN  K2 gate (pad raised to P1) to the CIN column
      CB   mux output (pfet contact); a met1 riser at the COUT inverter gate joins N1 and P1
SUM has its own met1 pad (mcon on an li1 stub right of the SUM column, between N1 and T2) so
a router can reach the pin; every other pin has met1 room of its own.
A met1 landing on T2 keeps 0.43 from landings on T1/T3 (met1 spacing between landings).
The first mux gate (nfet HN, pfet H) is where H and HN swap rows: its nfet pad stays at the gate
with li1 up to T3, its pfet pad sits 0.34 to the right with li1 down to T1, so T1 and T3 run
straight through.  The CB contact beside it has no column (N1 below, P1 above).

Width: 19 sites.  Twenty sites fail LU.2/LU.3 in the checker's array (tap, inv, 3 cells, inv,
tap: the middle cell's diffusion ends up more than 15 um from a tap), so 19 is the real limit.
"""

from ecdora.config import template
from ecdora.layout import Rules

R = Rules(template()["rules"])
CONTACT = R.contact   # gate centre to diffusion-contact centre (contact li stays in its strip)
EDGE_LI = R.li_pass   # gate centre to an li1 column / stub that passes its pads
LH = 0.23         # gate to a rail contact when the gate's pad is on row L or H
M2 = 0.24         # gate to a rail contact when the pad is on row M
END = 0.125       # contact centre to the end of its strip (licon 0.085 + diff enclosure 0.04)
BREAK = 2 * END + R["difftap.3"]   # contact to contact across a diffusion break (END + 0.27 + END)
T2_CLEAR = R["mcon.1"] + 2 * R["met1.5"] + R["met1.2"]   # a T2 landing to a T1/T3 landing (met1 spacing between the landings)
SWAP = R.li_pass   # the swapping gate's pfet pad, right of the gate (its li1 beside the nfet pad's)
SWAP_NEXT = SWAP + R.pad_pitch   # the swapping gate to the next gate (its pad 0.21 from that gate's row-H pad)


def create_layout(Cell, name):
    c = Cell(name, sites=19)
    y = c.plan["poly_rows"]
    tr = c.plan["tracks"]
    half_li = c.rules["li.1"] / 2
    pad_h = c.rules["licon.1"] / 2 + c.rules["li.5"]     # li of a poly pad, half height
    landing = (c.rules["mcon.1"] / 2 + c.rules["met1.5"],  # a via's met1, half width and half height
               c.rules["mcon.1"] / 2 + c.rules["met1.4"])

    def column(x, *tracks):
        """n and p contacts at x joined by an li1 column, with vias onto the given tracks."""
        c.sd("n", x)
        c.sd("p", x)
        c.li_wire(x, 0.34, x, 2.165)
        for t in tracks:
            c.via(x, tr[t])

    def n_stub(x, track):          # nfet contact reaching up to T1/T2
        c.sd("n", x, li_top=tr[track] + pad_h)
        c.via(x, tr[track])

    def p_stub(x, track):          # pfet contact reaching down to T3/T2
        c.sd("p", x, li_bottom=tr[track] - pad_h)
        c.via(x, tr[track])

    def pad(x, row, gate_x=None, drop=None):
        """A poly pad; drop='N1'/'P1' stretches its li to that track (no mcon at the pad)."""
        if drop is None:
            return c.poly_contact(x, row, gate_x=gate_x)
        c.poly_contact(x, row, gate_x=gate_x, mcon=False)
        yt = tr[drop]
        c.li(x - half_li, min(yt - pad_h, y[row]), x + half_li, max(yt + pad_h, y[row]))
        c.via(x, yt)

    def strips(x0, x1, kinds="np"):
        for kind in kinds:
            c.strip(kind, x0 - END, x1 + END)

    # ---- K1: XOR, A inverter, H inverter ----------------------------------------------------
    u0 = 0.26                      # B column, P1
    u1 = u0 + EDGE_LI              # split: nfet AN (row L, dropped to N1), pfet A (row H, T3)
    u2 = u1 + EDGE_LI              # H column, T1
    u3 = u2 + EDGE_LI              # B (row H, raised to P1)
    u4 = u3 + EDGE_LI              # pfet A contact, stub to T3 (no nfet contact here)
    u4b = u4 + BREAK               # AN column, N1 (the pfet strip restarts)
    u5 = u4b + EDGE_LI             # A (row H, T3)
    u6 = u5 + LH                   # rails
    u7 = u6 + LH                   # H (row L, T1)
    u8 = u7 + EDGE_LI              # HN column, T3
    strips(u0, u8, "n")
    strips(u0, u4, "p")
    strips(u4b, u8, "p")
    column(u0, "P1")
    c.gate(u1, "n"); c.gate(u1, "p")
    pad(u1, "L", drop="N1")
    pad(u1, "H")
    column(u2, "T1")
    c.gate(u3)
    pad(u3, "H", drop="P1")
    p_stub(u4, "T3")
    column(u4b, "N1")
    c.gate(u5)
    pad(u5, "H")
    c.sd("n", u6, to="rail"); c.sd("p", u6, to="rail")
    c.gate(u7)
    pad(u7, "L")
    column(u8, "T3")
    c.track("P1", u0, u3)          # B
    c.track("T3", u1, u5)          # A

    # ---- K2: SB = XNOR(H, CIN) --------------------------------------------------------------
    f0 = u8 + BREAK                # nfet H (stub to T1), pfet HN (stub to T3)
    k1 = f0 + EDGE_LI              # CIN (row H, raised to P1)
    f1 = k1 + EDGE_LI              # SB column, T2
    k2 = f1 + T2_CLEAR             # split: nfet H (row L, T1), pfet HN (row H, T3)
    f2 = k2 + EDGE_LI              # CIN column, P1
    strips(f0, f2)
    n_stub(f0, "T1")
    p_stub(f0, "T3")
    c.gate(k1)
    pad(k1, "H", drop="P1")
    column(f1, "T2")
    c.gate(k2, "n"); c.gate(k2, "p")
    pad(k2, "L"); pad(k2, "H")
    column(f2, "P1")
    c.track("P1", k1, f2)          # CIN

    # ---- K3: COUT mux, SUM and COUT inverters -------------------------------------------------
    t0 = f2 + BREAK                # AN column, N1
    c4 = t0 + EDGE_LI              # split: nfet HN, pfet H -- the pads swap rows
    c3 = c4 + SWAP_NEXT            # split: nfet H (row L, T1), pfet HN (row H, T3)
    t1 = (c4 + c3) / 2             # CB: nfet to N1, pfet to P1 (no column: the swap is here)
    t2 = c3 + EDGE_LI              # SUM column
    c2 = t2 + EDGE_LI              # SB (row M, T2)
    e1 = c2 + M2                   # rails
    c1 = e1 + M2                   # CB (row M, on the N1-P1 met1 riser)
    t3 = c1 + EDGE_LI              # COUT column
    strips(t0, t3)
    column(t0, "N1")
    c.gate(c4, "n"); c.gate(c4, "p")
    # nfet half HN: pad at the gate, li up to T3; pfet half H: pad SWAP to the right, li down to T1
    c.poly_contact(c4, "L", mcon=False)
    c.li(c4 - half_li, y["L"] - pad_h, c4 + half_li, tr["T3"] + pad_h)
    c.via(c4, tr["T3"])
    h = c4 + SWAP
    c.poly_contact(h, "H", gate_x=c4, mcon=False)
    c.poly(c4, y["H"] - pad_h, h, y["H"] + pad_h)                 # no notch between gate and pad
    c.li(h - half_li, tr["T1"] - pad_h, h + half_li, y["H"] + pad_h)
    c.via(h, tr["T1"])
    c.sd("n", t1, to="N1"); c.sd("p", t1, to="P1")
    c.gate(c3, "n"); c.gate(c3, "p")
    pad(c3, "L"); pad(c3, "H")
    column(t2)
    # SUM reachable on met1: between N1 and T2 the SUM column has met1 room once clear of the
    # T1 landing at c3 (x <= c3 + 0.145).  An li1 stub runs right from the column (under the
    # c2 gate, 0.17 below its row-M pad li); an mcon on it and a met1 pad 0.37 x 0.23 (m1.6)
    # keep 0.14 from that landing, from N1 (CB) and from T2 (SB).
    ym = 0.835                     # mcon centre: pad 0.72..0.95 (N1 top 0.58, T2 bottom 1.185)
    xm = t2 + 0.09                 # mcon 0.06 inside the pad's left edge, 0.14 from the landing
    c.li(t2 - half_li, ym - half_li, xm + half_li, ym + half_li)
    c.box("mcon", xm, ym, c.rules["mcon.1"], c.rules["mcon.1"])
    c.met1(xm - landing[0], ym - landing[1], xm - landing[0] + 0.37, ym + landing[1])
    c.gate(c2)
    pad(c2, "M")
    c.sd("n", e1, to="rail"); c.sd("p", e1, to="rail")
    c.gate(c1)
    pad(c1, "M")
    c.met1_wire(c1, tr["N1"], c1, tr["P1"])                    # CB riser: N1 to P1
    column(t3)

    # ---- long tracks ----------------------------------------------------------------------------
    c.track("T1", u2, c3)          # H
    c.track("T3", u8, c3)          # HN
    c.track("T2", f1, c2)          # SB
    c.track("N1", u1, t0)          # AN
    c.track("N1", t1, c1)          # CB
    c.track("P1", t1, c1)          # CB

    # ---- pins: li1 over a site centre -------------------------------------------------------------
    def pin(net, x0, y0, x1, y1):
        c.li(x0, y0, x1, y1)
        c.pin(net, x0, y0, x1, y1)

    site = c.site_x
    pin("B", site(0) - half_li, 0.255, u0 + half_li, 2.25)
    pin("A", u5 - half_li, y["H"] - pad_h, site(5) + half_li, y["H"] + pad_h)
    pin("CIN", f2 - half_li, 0.255, site(11) + half_li, 2.25)
    pin("SUM", site(15) - half_li, 0.255, t2 + half_li, c.plan["nlicon"][1] + c.rules["li.5"])
    pin("COUT", t3 - half_li, 0.255, site(18) + half_li, 2.25)
    return c
