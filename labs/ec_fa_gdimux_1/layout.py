"""Reference layout of ec_fa_gdimux_1: the 29T modified-GDI mux adder.
Every coordinate is written out in this file; no placer or router made it.

Three diffusion pieces share the strips (left to right; [g] a gate, a bare name a contact,
n/p the nfet and pfet strips, '|' a diffusion break, '.' no diffusion under a gate):

  B1  n  AN [A] gnd [AN] AND [A] B [AN] OR          A inverter, GDI OR (MP1 MN1 MP1C) and AND
      p  AN [A] vdd [AN] OR  [A] B [AN] AND         (MP2C MN2 MN2F)
  C   n  gnd [CIN] NOR3 [OR]  gnd [OR] NOR [CIN] COB   [AND] gnd [AND] NAND [CIN] NAND3 ....... [COUT] SB [COB] NOR3
      p    .       NOR3 [CIN] NOR [OR] vdd [CIN] NAND3 [AND] vdd [AND] NAND [CIN] COB | NOR3 [COUT] SB [COB] NAND3
  INV n  COUT [COB] gnd [SB] SUM                    output inverters
      p  COUT [COB] vdd [SB] SUM

In C the first gate is nfet-only (MN4), the second a split gate (MN4F on OR, MP4 on CIN); the
OR gate that follows has no pad of its own (a row-L poly bar from the split gate). The two AND
gates around the rail contact share one pad on a poly bar. The nfet strip runs on under the
pfet break before the mux, where three li1 columns stand side by side: COB (pfet contact down
to N1), NAND3 (nfet contact up to P1) and NOR3 (pfet contact down to N1). This lets the mux,
whose outer contacts swap NAND3 and NOR3 between the strips, keep NAND3 on P1 and NOR3 on N1.

met1 tracks (y): N1 0.51, T1 0.88, T2 1.255, T3 1.63, P1 2.085 (T1/T3 0.05 off the pad rows
so that a T2 landing may stand beside a row-L or row-H landing):

  N1  AND (a2 to the jumper)  OR (x_k to the split gate, dropped by li1)  COB (y2 to w0)  NOR3 (m2p to m0)
  T1  A   NOR3 (y5 to m2p)   COUT (z0 to the mux)
  T2  B (pin pad)   AND (jumper to the AND pad)   COB (w0 to the mux and the COUT inverter)   SUM (pin pad)
  T3  AN   CIN   SB (mux to the SUM inverter)
  P1  OR (a2 to the x_k column)   NAND3 (y2 to w0n to m0)

In B1 the AND from a2 climbs from N1 to T2 by a met1 jumper right of the B column; OR from a2
runs on P1 to an li1 column (x_k) that drops it to N1; the a4 nfet contact joins x_k by li1.
Every pin has met1 of its own: A (T1), CIN (T3), COUT (T1), and pads on the B and SUM columns.
"""

from ecdora.config import template
from ecdora.layout import Rules

R = Rules(template()["rules"])
T1Y, T2Y, T3Y = 0.88, 1.255, 1.63
N1Y, P1Y = 0.51, 2.085
LI_LO, LI_HI = 0.34, 2.165   # li_wire ends of a full-height column (n contact .. p contact)
H = R["li.1"] / 2            # half an li1 / contact width
M1_HALF = R["met1.1"] / 2    # half a met1 wire
LANDING_X = R["mcon.1"] / 2 + R["met1.5"]   # a via's met1 landing, half width

# contact and gate centres (um)
X = dict(
    a0=0.26, c1=0.60, a1=0.83, c2=1.06, a2=1.275, c3=1.49, a3=1.83, c4=2.20, a4=2.54,
    xk=2.88,
    y5a=3.22, gK0=3.45, y5=3.79, gX=4.13, y4=4.47, gO=4.685, y3=4.90, gK1=5.115, y2=5.33,
    gF=5.545, y1=5.775, gA=6.005, w1=6.22, gK2=6.56, w0=6.90, w0n=7.24, m2p=7.58,
    gM2=8.01, m1=8.35, gM1=8.69, m0=8.905,
    z0=9.43, gCO=9.77, z1=10.0, gSB=10.25, z2=10.59,
)
XJ = 2.185                   # B1: met1 jumper of AND from N1 up to T2


def create_layout(Cell, name):
    c = Cell(name, sites=24)
    x = X

    def col(px, *tracks):
        """n and p contacts at px joined by an li1 column, with vias onto the given tracks."""
        c.sd("n", px)
        c.sd("p", px)
        c.li_wire(px, LI_LO, px, LI_HI)
        for y in tracks:
            c.via(px, y)

    def hwire(y, x0, x1):
        c.met1(min(x0, x1) - LANDING_X, y - M1_HALF, max(x0, x1) + LANDING_X, y + M1_HALF)

    def pad(px, row, y_mcon=None, li_to=None):
        """A poly pad at (px, row); mcon at y_mcon; li1 stretched to li_to."""
        c.poly_contact(px, row, mcon=False)
        yr = c.plan["poly_rows"][row]
        if li_to is not None:
            c.li(px - H, min(li_to - H, yr), px + H, max(li_to + H, yr))
        if y_mcon is not None:
            c.via(px, y_mcon)

    # ---- diffusion ------------------------------------------------------------------------------
    def strip(kind, x0, x1):
        c.strip(kind, x0 - 0.125, x1 + 0.125)

    strip("n", x["a0"], x["a4"])
    strip("p", x["a0"], x["a4"])
    strip("n", x["y5a"], x["m0"])
    strip("p", x["y5"], x["w0"])
    strip("p", x["m2p"], x["m0"])
    strip("n", x["z0"], x["z2"])
    strip("p", x["z0"], x["z2"])

    # ---- gates ----------------------------------------------------------------------------------
    for g in ("c1", "c2", "c3", "c4", "gK0", "gO", "gK1", "gF", "gA", "gK2", "gM2", "gM1", "gCO", "gSB"):
        c.gate(x[g])
    c.gate(x["gX"], "n")
    c.gate(x["gX"], "p")

    # ---- B1 -------------------------------------------------------------------------------------
    col(x["a0"], T3Y)                               # AN
    pad(x["c1"], "L", T1Y)                          # A
    c.sd("n", x["a1"], to="rail")
    c.sd("p", x["a1"], to="rail")
    pad(x["c2"], "H", T3Y)                          # AN
    c.sd("n", x["a2"], to="N1")                     # AND
    c.sd("p", x["a2"], to="P1")                     # OR
    pad(x["c3"], "L", T1Y)                          # A
    col(x["a3"], T2Y)                               # B, pin pad on T2
    pad(x["c4"], "H", T3Y)                          # AN
    c.sd("n", x["a4"])                              # OR, li1 over to the x_k column
    c.li(x["a4"], 0.255, x["xk"], 0.425)
    c.sd("p", x["a4"], li_bottom=T2Y - H)           # AND, down to T2
    c.via(x["a4"], T2Y)
    col(x["xk"], N1Y, P1Y)                          # OR: P1 down to N1

    # ---- C: NOR3 / NOR part -----------------------------------------------------------------------
    c.sd("n", x["y5a"], to="rail")
    pad(x["gK0"], "H", T3Y)                         # CIN (MN4)
    col(x["y5"], T1Y)                               # NOR3
    pad(x["gX"], "L", N1Y, li_to=N1Y)               # OR (MN4F), li1 down to N1
    pad(x["gX"], "H", T3Y)                          # CIN (MP4)
    c.poly(x["gX"], 0.855, x["gO"], 1.005)          # OR bar to the MNR1/MPR1 gate
    c.sd("n", x["y4"], to="rail")
    c.sd("p", x["y4"], li_bottom=0.76)              # NOR, down to the li1 bar
    c.li(x["y4"] - H, 0.76, x["y3"] + H, 0.93)      # NOR bar
    c.sd("n", x["y3"], li_top=0.93)                 # NOR
    c.sd("p", x["y3"], to="rail")
    pad(x["gK1"], "H", T3Y)                         # CIN (MN3/MP5)
    c.sd("n", x["y2"], to="N1")                     # COB
    c.sd("p", x["y2"], to="P1")                     # NAND3

    # ---- C: AND and NAND part ----------------------------------------------------------------------
    c.sd("n", x["y1"], to="rail")
    c.sd("p", x["y1"], to="rail")
    c.poly(x["gF"], 1.09, x["gA"], 1.42)            # AND: one pad for both gates
    pad(x["y1"], "M", T2Y)
    col(x["w1"])                                    # NAND
    pad(x["gK2"], "H", T3Y)                         # CIN (MN5/MP3)
    c.sd("p", x["w0"])                              # COB: pfet contact down to N1
    c.li_wire(x["w0"], N1Y, x["w0"], LI_HI)
    c.via(x["w0"], N1Y)
    c.via(x["w0"], T2Y)
    c.sd("n", x["w0n"])                             # NAND3: nfet contact up to P1
    c.li_wire(x["w0n"], LI_LO, x["w0n"], P1Y)
    c.via(x["w0n"], P1Y)
    c.sd("p", x["m2p"])                             # NOR3: pfet contact down to N1
    c.li_wire(x["m2p"], N1Y, x["m2p"], LI_HI)
    c.via(x["m2p"], N1Y)
    c.via(x["m2p"], T1Y)

    # ---- C: mux -----------------------------------------------------------------------------------
    pad(x["gM2"], "L", T1Y)                         # COUT
    col(x["m1"], T3Y)                               # SB
    pad(x["gM1"], "M", T2Y)                         # COB
    c.sd("n", x["m0"], to="N1")                     # NOR3
    c.sd("p", x["m0"], to="P1")                     # NAND3

    # ---- output inverters -------------------------------------------------------------------------
    col(x["z0"], T1Y)                               # COUT
    pad(x["gCO"], "M", T2Y)                         # COB
    c.sd("n", x["z1"], to="rail")
    c.sd("p", x["z1"], to="rail")
    pad(x["gSB"], "H", T3Y)                         # SB
    col(x["z2"], T2Y)                               # SUM, pin pad on T2

    # ---- met1 -------------------------------------------------------------------------------------
    c.met1(x["a2"] - LANDING_X, N1Y - M1_HALF, XJ + M1_HALF, N1Y + M1_HALF)   # AND
    c.met1(XJ - M1_HALF, N1Y - M1_HALF, XJ + M1_HALF, T2Y + M1_HALF)
    c.met1(XJ - M1_HALF, T2Y - M1_HALF, x["y1"] + LANDING_X, T2Y + M1_HALF)
    hwire(N1Y, x["xk"], x["gX"])                    # OR
    hwire(P1Y, x["a2"], x["xk"])
    hwire(T1Y, x["c1"], x["c3"])                    # A
    hwire(T3Y, x["a0"], x["c4"])                    # AN
    hwire(T3Y, x["gK0"], x["gK2"])                  # CIN
    hwire(T1Y, x["y5"], x["m2p"])                   # NOR3
    hwire(N1Y, x["m2p"], x["m0"])
    hwire(N1Y, x["y2"], x["w0"])                    # COB
    hwire(T2Y, x["w0"], x["gCO"])
    hwire(P1Y, x["y2"], x["m0"])                    # NAND3
    hwire(T1Y, x["gM2"], x["z0"])                   # COUT
    hwire(T3Y, x["m1"], x["gSB"])                   # SB
    hwire(T2Y, x["a3"] - 0.29, x["a3"])             # B pin pad (met1.6)
    hwire(T2Y, x["z2"] - 0.34, x["z2"])             # SUM pin pad

    # ---- pins: li1 over a site centre --------------------------------------------------------------
    def pin(net, x0, y0, x1, y1):
        c.li(x0, y0, x1, y1)
        c.pin(net, x0, y0, x1, y1)

    site = c.site_x
    pin("A", x["c1"] - H, 0.765, site(1) + H, 1.095)
    pin("B", x["a3"] - H, 0.765, site(4) + H, 1.095)   # B column to site 4 (2.07), under the c4 pad
    pin("CIN", x["gK0"] - H, 1.415, x["gK0"] + H, 1.745)
    pin("COUT", x["z0"] - H, 0.34, x["z0"] + H, 2.165)
    pin("SUM", x["z2"] - H, 0.34, site(23) + H, 2.165)
    return c
