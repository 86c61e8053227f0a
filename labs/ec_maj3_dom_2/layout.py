"""Reference layout of ec_maj3_dom_2: footed domino majority gate, drive 2.
Every coordinate is written out in this file; no placer or router made it.

The pull-down and keeper are those of ec_maj3_dom_1, the precharge pfet has the full strip (W 0.58)
and the output stage is a two-finger inverter on tall diffusion (nfets W 0.73, pfets W 1.00, two
licons per contact). Left to right
(x in um before the offset DX):

  nfet  n2 [B] F [A] n2 [CIN] DYN [A] n1 [B] F [CLK] GND |      GND [DYN] X [DYN] GND
  pfet                                      VPWR [CLK] DYN [X] ..VPWR [DYN] X [DYN] VPWR
                                                          keeper   ^ the pfet strip widens here

  - pull-down, CLK column (footer below, precharge above) and keeper as in ec_maj3_dom_1; the
    nfet strip of the pull-down ends after the GND contact under the precharge drain; the pfet
    strip narrows to its top 0.42 um 0.075 right of the CLK gate (poly.4), for the keeper;
  - the pfet strip runs on (W 0.42, the strip's top) from the keeper into the inverter island,
    whose first contact (VPWR, two licons) is the keeper's source too; the pfet steps down to
    W 1.00 0.235 right of the keeper's row-H licon (licon.9 + psdm.5a);
  - the two inverter gates are joined by a poly bar at y 1.115 between the tall strips (0.075 from
    the nfet top, 0.225 below the keeper's poly) that runs left, under the keeper, to a row-L pad
    0.19 left of the tall diffusion; no npc over the tall diffusion (licon.4);
  - X is the li1 column between the two inverter gates; its pin is a flag over a site centre in
    the band between the rail contacts' li1 (y 1.095..1.41).

Nets and tracks: F on N1; DYN is the li1 column between CIN and A with mcons on T1 (to the
inverter's row-L pad) and P1 (to the precharge/keeper drain); A on T3, B on T2; X on T3 from the
keeper's row-H pad to the X column. CIN and CLK pads are li1 only. Pins: A, B, CIN flags above
row H, CLK along row M, X the middle column of the output island.
"""

from ecdora.config import template
from ecdora.layout import Rules

R = Rules(template()["rules"])
DX = 0.04          # whole-cell offset: puts a site centre inside every pin's li1
CONTACT = R.contact    # gate centre to diffusion-contact centre
EDGE_LI = R.li_pass    # gate (pad) centre to an li1 column that crosses the middle
NARROW_W = 0.42    # keeper pfet: the strip's top 0.42 um (the precharge pfet has the strip's 0.58)
INV_N_TOP = 0.965  # output nfets W 0.73: 0.34 below the nwell
INV_P_BOTTOM = 1.485  # output pfets W 1.00
LICON_NDIFF = R["licon.14"]  # poly licon to n-diffusion (licon.14)
LICON_PDIFF = 0.235 # poly licon to p-diffusion (licon.9 + psdm.5a)
BAR_Y = 1.115      # centre of the poly bar joining the inverter gates
PITCH = R.pad_pitch                         # pads side by side on nearby rows
LI_HALF = R["li.1"] / 2                     # half an li1 width
LICON_LI = R["licon.1"] / 2 + R["li.5"]     # a licon's centre to the end of its li1
GATE_HALF = R["poly.1a"] / 2                # half a gate line (and of a poly bar)


def create_layout(Cell, name):
    c = Cell(name, sites=12)
    y = c.plan["poly_rows"]
    tr = c.plan["tracks"]

    # ---- columns (x) --------------------------------------------------------------------------
    e0 = 0.30 + DX                 # n2
    gB2 = e0 + CONTACT             # B of the parallel pair
    e1 = gB2 + CONTACT             # F
    gA2 = e1 + CONTACT             # A of the parallel pair
    e2 = gA2 + CONTACT             # n2
    gCIN = e2 + CONTACT            # CIN
    pCIN = gCIN + 0.06             # its row-H pad, 0.48 from the A2 pad
    e3 = pCIN + EDGE_LI            # DYN column
    gA = e3 + EDGE_LI              # A (of A.B)
    gB = gA + PITCH                 # B (row-M pad beside a row-H pad)
    e4 = (gA + gB) / 2             # n1
    gCLK = gB + PITCH               # CLK: footer + precharge (row-M pads side by side)
    e5 = (gB + gCLK) / 2           # F (nfet) / VPWR (pfet)
    gK = gCLK + PITCH               # keeper, p-only (row-H pad beside CLK's row-M pad)
    e6 = (gCLK + gK) / 2           # GND (nfet) / DYN (pfet)
    pI = gK                        # inverter pad on row L, under the keeper's row-H pad
    tall = max(pI + R["licon.1"] / 2 + LICON_NDIFF, gK + R["licon.1"] / 2 + LICON_PDIFF)  # left edge of the tall diffusion
    t0 = tall + R.diff_end              # GND / VPWR (also the keeper's source)
    gI1 = t0 + CONTACT
    xX = gI1 + CONTACT             # X
    gI2 = xX + CONTACT
    t1 = gI2 + CONTACT             # GND / VPWR
    top = c.plan["pdiff"][1]

    # ---- diffusion and gates --------------------------------------------------------------------
    c.strip("n", e0 - R.diff_end, e6 + R.diff_end)
    step = gCLK + GATE_HALF + R["poly.4"]                              # poly.4 from the CLK gate
    c.rect("diff", e5 - R.diff_end, c.plan["pdiff"][0], step, top)          # precharge, W 0.58
    c.rect("diff", step, top - NARROW_W, tall, top)                     # keeper, W 0.42
    c.strip("n", tall, t1 + R.diff_end, inner=INV_N_TOP)
    c.strip("p", tall, t1 + R.diff_end, inner=INV_P_BOTTOM)
    c.no_npc(tall - 0.03, c.width)
    for g in (gB2, gA2, gCIN, gA, gB):
        nbottom = c.plan["ndiff"][0] - c.rules["poly.8"]
        c.poly(g - GATE_HALF, nbottom, g + GATE_HALF, y["H"] if g != gB else y["M"])
    c.gate(gCLK)
    c.gate(gK, part="p")
    # the keeper for tests/faults.py: its channel and 0.065 of diffusion either side (clear of the
    # contacts' licons), across the narrow strip
    c.mark("keeper", gK - 0.14, top - NARROW_W, gK + 0.14, top)
    c.gate(gI1)
    c.gate(gI2)

    # ---- nfet contacts --------------------------------------------------------------------------
    hop = (0.765, 0.935)
    c.sd("n", e0, li_top=hop[1])
    c.sd("n", e2, li_top=hop[1])
    c.li(e0 - LI_HALF, hop[0], e2 + LI_HALF, hop[1])                 # n2 hops over F
    c.sd("n", e1, to="N1")
    c.sd("n", e5, to="N1")
    c.track("N1", e1, e5)                                         # F
    # the footer's drain contact (F) for tests/faults.py: its licon
    lc, nl = c.rules["licon.1"] / 2, c.plan["nlicon"]
    c.mark("footer_contact", e5 - lc, nl[0], e5 + lc, nl[1])
    c.sd("n", e4)                                                 # n1
    c.sd("n", e6, to="rail")

    # ---- pfet contacts on the narrow strip ------------------------------------------------------
    def narrow_sd(x, to):
        yc = top - NARROW_W / 2
        c.box("licon1", x, yc, R["licon.1"], R["licon.1"])
        lo, hi = yc - LICON_LI, yc + LICON_LI
        if to == "rail":
            hi = c.height
        else:
            lo = min(lo, tr["P1"] - LI_HALF)
            c.via(x, tr["P1"])
        c.li(x - LI_HALF, lo, x + LI_HALF, hi)

    narrow_sd(e5, "rail")
    narrow_sd(e6, "P1")                                           # DYN

    # ---- output island: two fingers, X in the middle ----------------------------------------------
    for x in (t0, t1):
        c.sd("n", x, to="rail", licons=2)
        c.sd("p", x, to="rail", licons=2)
    c.sd("n", xX, licons=2)
    c.sd("p", xX, licons=2)
    c.li(xX - LI_HALF, 0.255, xX + LI_HALF, 2.25)
    # pin flag between the rail contacts' li1 (they end at 0.925 and 1.58), over a site centre
    pitch = c.row["site_um"]
    site = int(xX / pitch - 0.5) * pitch + pitch / 2
    flag = (min(site - LI_HALF, xX - LI_HALF), 1.095, xX + LI_HALF, 1.41)
    c.li(*flag)
    c.pin("X", *flag)
    c.poly(pI - R.pad[0] / 2, BAR_Y - GATE_HALF, gI2 + GATE_HALF, BAR_Y + GATE_HALF)  # gate bar, over the whole pad
    c.poly_contact(pI, "L")

    # ---- DYN: column at e3, T1 to the inverter pad, P1 to the pfet drain ----------------------
    c.sd("n", e3)
    c.li(e3 - LI_HALF, 0.255, e3 + LI_HALF, tr["P1"] + LI_HALF)
    c.via(e3, tr["T1"])
    c.via(e3, tr["P1"])
    c.track("P1", e3, e6)
    c.track("T1", e3, pI)

    # ---- X to the keeper: T3 --------------------------------------------------------------------
    c.poly_contact(gK, "H")
    c.via(xX, tr["T3"])
    c.track("T3", gK, xX)

    # ---- A on T3 -------------------------------------------------------------------------------
    pA2 = gA2 + 0.01
    c.poly_contact(pA2, "H", gate_x=gA2)
    c.poly_contact(gA, "H")
    c.track("T3", pA2, gA)
    a_flag = (gA - LI_HALF, 1.6, e5 - LI_HALF - R["li.3"], 2.3)
    c.li(*a_flag)
    c.pin("A", *a_flag)

    # ---- B on T2 -------------------------------------------------------------------------------
    pB2 = gB2 - 0.04
    c.poly_contact(pB2, "H", gate_x=gB2, mcon=False)
    c.li(pB2 - LI_HALF, tr["T2"] - LI_HALF, pB2 + LI_HALF, 2.3)
    c.via(pB2, tr["T2"])
    c.poly_contact(gB, "M")
    c.track("T2", pB2, gB)
    b_flag = (0.085, 1.915, pB2 + LI_HALF, 2.3)
    c.li(*b_flag)
    c.pin("B", *b_flag)

    # ---- CIN -----------------------------------------------------------------------------------
    c.poly_contact(pCIN, "H", gate_x=gCIN, mcon=False)
    c.li(pCIN - LI_HALF, y["H"], pCIN + LI_HALF, 2.3)
    cin_flag = (pB2 + LI_HALF + R["li.3"], 1.915, pCIN + LI_HALF, 2.3)
    c.li(*cin_flag)
    c.pin("CIN", *cin_flag)

    # ---- CLK -----------------------------------------------------------------------------------
    c.poly_contact(gCLK, "M", mcon=False)
    clk = (gB + LI_HALF + R["li.3"], y["M"] - LI_HALF, gCLK + LI_HALF, y["M"] + LI_HALF)
    c.li(*clk)
    c.pin("CLK", *clk)
    return c
