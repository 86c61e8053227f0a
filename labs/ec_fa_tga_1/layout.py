"""Reference layout of ec_fa_tga_1: the 24T transmission-gate adder.
Every coordinate is written out in this file; no placer or router made it.

Twelve shared (n+p) gate columns, left to right (x in um):

  c_B1 0.64 B     c_A 1.19 A     | c_BN 2.305 BN   c_B2 2.985 B   | c_H1 4.10 H   c_COB 4.83 COB |
  g1 5.82 HN      g2 6.50 H      | g3 7.86 HN      g4 8.54 H      | c_C 9.655 CIN  c_SB 10.385 SB

Diffusion chains ('|' a break, [x] a gate on net x):

  nfet  BN [B] G [A] AN | A [BN] H [B] AN | HN [H] G [COB] COUT | AN [HN] COB [H] CN [HN] SB [H] CIN | CN [CIN] G [SB] SUM
  pfet  BN [B] P [A] AN   [BN] H [B] A    | HN [H] P [COB] COUT | CN [HN] COB [H] AN | CIN [HN] SB [H] CN  [CIN] P [SB] SUM

The XOR's two transmission gates share the columns BN and B: each column carries the nfet of
one gate and the pfet of the other, so no gate is split. The four multiplexer columns g1..g4
do the same with H/HN: the nfet strip runs through all four, the pfet strip breaks once.

Vertical li1 columns join an n and a p contact of one net: BN 0.30, AN 1.405, H 2.645,
HN 3.885, COUT 5.045, COB 6.16, CN 7.18 and 9.44, SB 8.20, SUM 10.60. Short li1 columns lift
single contacts to a track: A 1.965 (n) and 3.325 (p), AN 6.84 (p, down to N1), CIN 7.52 (p)
and 8.88 (n), H 4.225 (c_H1's pad up to P1), SB 10.26 (N1 up to c_SB's pad).

met1 tracks (y): N1 0.51, T1' 0.88, T2 1.255, T3' 1.63, P1 2.085. T1'/T3' sit 0.05 off the
template's T1/T3 so that a T2 landing may stand beside a row-L or row-H landing (0.145 apart).

  N1   AN 1.405 .. 6.84                       SB 8.20 .. 10.26
  T1'  A  1.065 .. 3.325    HN 3.885 .. 7.86
  T2   BN 0.30 .. 2.305     COB 4.705 .. 6.16  CIN 7.52 .. 9.78
  T3'  B  0.64 .. 2.985     H 4.225 .. 8.54
  P1   H  2.645 .. 4.225    CN 5.605 .. 9.44

Poly pads: row L A, HN (g1, g3), SB; row M BN, COB, CIN; row H B, H (c_H1, g2, g4).
Pads beside a full-height li1 column are moved 0.125 off their gate (EDGE_LI).
"""

T1Y = 0.88     # met1 track for row-L pads (template T1 0.93, moved down)
T2Y = 1.255
T3Y = 1.63     # met1 track for row-H pads (template T3 1.58, moved up)
N1Y = 0.51
P1Y = 2.085
LI_LO, LI_HI = 0.34, 2.165   # li_wire ends of a full-height column (n contact .. p contact)


def create_layout(Cell, name):
    c = Cell(name, sites=24)
    h = c.rules["li.1"] / 2                    # half an li1 width
    m1_half = c.rules["met1.1"] / 2            # half a met1 wire

    def col(x):
        """Full-height li1 column joining the n and the p contact at x."""
        c.sd("n", x)
        c.sd("p", x)
        c.li_wire(x, LI_LO, x, LI_HI)

    def hwire(y, x0, x1):
        c.met1(x0, y - m1_half, x1, y + m1_half)

    def pad(x, row, gate_x=None, y_mcon=None):
        c.poly_contact(x, row, gate_x=gate_x, mcon=False)
        if y_mcon is not None:
            c.via(x, y_mcon)

    # ---- gates ----------------------------------------------------------------------------------
    gx = dict(B1=0.64, A=1.19, BN=2.305, B2=2.985, H1=4.10, COB=4.83,
              g1=5.82, g2=6.50, g3=7.86, g4=8.54, C=9.655, SB=10.385)
    for x in gx.values():
        c.gate(x)

    # ---- diffusion strips (contact centre +- 0.145) --------------------------------------------
    for x0, x1 in ((0.30, 1.405), (1.965, 3.20), (3.885, 5.045), (5.605, 8.88), (9.44, 10.60)):
        c.strip("n", x0 - c.rules.diff_end, x1 + c.rules.diff_end)
    for x0, x1 in ((0.30, 3.325), (3.885, 5.045), (5.605, 6.84), (7.52, 10.60)):
        c.strip("p", x0 - c.rules.diff_end, x1 + c.rules.diff_end)

    # ---- rails ----------------------------------------------------------------------------------
    for x in (0.915, 4.565, 9.87):
        c.sd("n", x, to="rail")
        c.sd("p", x, to="rail")

    # ---- XOR block: inverters of B and A, transmission gates BN / B -----------------------------
    col(0.30)                                   # BN
    c.via(0.30, T2Y)
    pad(gx["B1"], "H", y_mcon=T3Y)              # B
    pad(1.065, "L", gate_x=gx["A"], y_mcon=T1Y)  # A, off the AN column
    col(1.405)                                  # AN
    c.via(1.405, N1Y)
    c.sd("n", 1.965, li_top=T1Y + h)            # A (nfet of the BN gate)
    c.via(1.965, T1Y)
    pad(gx["BN"], "M", y_mcon=T2Y)              # BN
    col(2.645)                                  # H
    c.via(2.645, P1Y)
    pad(gx["B2"], "H", y_mcon=T3Y)              # B
    c.sd("n", 3.20, to="N1")                    # AN
    c.sd("p", 3.325, li_bottom=T1Y - h)         # A (pfet of the B gate)
    c.via(3.325, T1Y)

    # ---- H inverter and COUT inverter -----------------------------------------------------------
    col(3.885)                                  # HN
    c.via(3.885, T1Y)
    pad(4.225, "H", gate_x=gx["H1"], y_mcon=T3Y)  # H: pad lifted to P1 by li1
    c.li(4.225 - h, 1.58, 4.225 + h, P1Y + h)
    c.via(4.225, P1Y)
    pad(4.705, "M", gate_x=gx["COB"], y_mcon=T2Y)  # COB
    col(5.045)                                  # COUT
    c.li(5.045 - h, 0.76, 5.375, 1.74)          # COUT pin reaches site 11 (5.29)
    c.pin("COUT", 5.045 - h, 0.76, 5.375, 1.74)

    # ---- multiplexers ---------------------------------------------------------------------------
    c.sd("n", 5.605, to="N1")                   # AN
    c.sd("p", 5.605, to="P1")                   # CN
    pad(gx["g1"], "L", y_mcon=T1Y)              # HN
    col(6.16)                                   # COB
    c.via(6.16, T2Y)
    pad(gx["g2"], "H", y_mcon=T3Y)              # H
    c.sd("p", 6.84)                             # AN, down to N1
    c.li_wire(6.84, N1Y, 6.84, LI_HI)
    c.via(6.84, N1Y)
    col(7.18)                                   # CN
    c.via(7.18, P1Y)
    c.sd("p", 7.52, li_bottom=T2Y - h)          # CIN
    c.via(7.52, T2Y)
    pad(gx["g3"], "L", y_mcon=T1Y)              # HN
    col(8.20)                                   # SB
    c.via(8.20, N1Y)
    pad(gx["g4"], "H", y_mcon=T3Y)              # H
    c.sd("n", 8.88, li_top=T2Y + h)             # CIN
    c.via(8.88, T2Y)

    # ---- CIN inverter and SUM inverter ----------------------------------------------------------
    col(9.44)                                   # CN
    c.via(9.44, P1Y)
    pad(9.78, "M", gate_x=gx["C"], y_mcon=T2Y)  # CIN
    c.li(9.695, 1.09, 10.005, 1.42)             # CIN pin reaches site 21 (9.89)
    c.pin("CIN", 9.695, 1.09, 10.005, 1.42)
    pad(10.26, "L", gate_x=gx["SB"])            # SB, from N1 by li1
    c.li(10.26 - h, N1Y - h, 10.26 + h, 0.93)
    c.via(10.26, N1Y)
    col(10.60)                                  # SUM
    c.li(10.60 - h, 0.255, 10.895, 2.25)        # SUM pin reaches site 23 (10.81)
    c.pin("SUM", 10.60 - h, 0.255, 10.895, 2.25)

    # ---- input pins -----------------------------------------------------------------------------
    c.li(0.555, 0.765, 1.15, 1.095)             # A pin reaches site 1 (0.69)
    c.pin("A", 0.555, 0.765, 1.15, 1.095)
    c.li(0.555, 1.415, 0.80, 1.745)             # B pin reaches site 1 (0.69)
    c.pin("B", 0.555, 1.415, 0.80, 1.745)

    # ---- met1 tracks ----------------------------------------------------------------------------
    hwire(N1Y, 1.405, 6.84)      # AN
    hwire(N1Y, 8.20, 10.26)      # SB
    hwire(T1Y, 1.065, 3.325)     # A
    hwire(T1Y, 3.885, 7.86)      # HN
    hwire(T2Y, 0.30, 2.305)      # BN
    hwire(T2Y, 4.705, 6.16)      # COB
    hwire(T2Y, 7.52, 9.78)       # CIN
    hwire(T3Y, 0.64, 2.985)      # B
    hwire(T3Y, 4.225, 8.54)      # H
    hwire(P1Y, 2.645, 4.225)     # H
    hwire(P1Y, 5.605, 9.44)      # CN
    return c
