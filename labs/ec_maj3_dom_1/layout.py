"""Reference layout of ec_maj3_dom_1: footed domino majority gate with keeper.
Every coordinate is written out in this file; no placer or router made it.

One nfet strip and one pfet strip (x in um before the offset DX, left to right):

  nfet  n2 [B] F [A] n2 [CIN] DYN [A] n1 [B] F [CLK] GND ==== GND [DYN] X
  pfet                                      VPWR [CLK] DYN [X] VPWR [DYN] X

  - the parallel pair (A, B between n2 and F) sits at the left end; n2's two contacts are joined
    by a low li1 hop over the F contact between them (y 0.765..0.935), so the pads of that pair
    and of CIN are on row H;
  - the CLK column is a full gate: footer below, precharge pfet above;
  - the keeper (gate X) is a p-only gate; under it the nfet strip is one GND diffusion with a
    rail contact on each side;
  - the output inverter ends the row; X is the li1 column at the right edge.

Nets and tracks: F on N1 (its two contacts); DYN is the li1 column between CIN and A (0.34 from
both gates), with mcons on T1 (to the inverter's row-L gate pad) and on P1 (to the precharge and
keeper drain); A on T3 (row-H pads), B on T2 (the left B pad's li1 drops from row H to T2), X on T3
right of the keeper pad.  CIN and CLK pads are li1 only.  Pins: B, CIN and A have li1 flags above
row H (no pfets over the pull-down), CLK widens along row M, X is the right-edge column.
"""

from ecdora.config import template
from ecdora.layout import Rules

R = Rules(template()["rules"])
DX = 0.04          # whole-cell offset: puts a site centre inside every pin's li1
CONTACT = R.contact    # gate centre to diffusion-contact centre
EDGE_LI = R.li_pass    # gate (pad) centre to an li1 column that crosses the middle
NARROW_W = 0.42    # precharge and keeper pfets: the strip's top 0.42 um, stepping to 0.58 after the keeper
PITCH = R.pad_pitch                         # pads side by side on nearby rows
LI_HALF = R["li.1"] / 2                     # half an li1 width
LICON_LI = R["licon.1"] / 2 + R["li.5"]     # a licon's centre to the end of its li1
GATE_HALF = R["poly.1a"] / 2                # half a gate line


def create_layout(Cell, name):
    c = Cell(name, sites=10)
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
    gI = gK + 0.46                 # inverter gate
    e7 = (gK + gI) / 2             # GND / VPWR
    e8 = gI + CONTACT              # X
    pI = gI - 0.125                # inverter's row-L pad, clear of the X column

    # ---- diffusion and gates --------------------------------------------------------------------
    c.strip("n", e0 - R.diff_end, e8 + R.diff_end)
    top = c.plan["pdiff"][1]
    step = gK + GATE_HALF + R["poly.4"]                                # poly.4 from the keeper gate
    c.rect("diff", e5 - R.diff_end, top - NARROW_W, step, top)               # precharge + keeper, W 0.42
    c.rect("diff", step, c.plan["pdiff"][0], e8 + R.diff_end, top)           # inverter pfet, W 0.58
    for g in (gB2, gA2, gCIN, gA, gB):
        nbottom = c.plan["ndiff"][0] - c.rules["poly.8"]
        c.poly(g - GATE_HALF, nbottom, g + GATE_HALF, y["H"] if g != gB else y["M"])
    c.gate(gCLK)
    c.gate(gI)
    c.gate(gK, part="p")
    # the keeper for tests/faults.py: its channel and 0.065 of diffusion either side (clear of the
    # contacts' licons), across the narrow strip
    c.mark("keeper", gK - 0.14, top - NARROW_W, gK + 0.14, top)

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
    c.sd("n", e7, to="rail")

    # ---- pfet contacts --------------------------------------------------------------------------
    def narrow_sd(x, to):
        """A contact on the narrow (W 0.42, top-aligned) part of the pfet strip."""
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
    narrow_sd(e7, "rail")                                         # its licon sits on the step

    # ---- DYN: column at e3, T1 to the inverter pad, P1 to the pfet drain ----------------------
    c.sd("n", e3)
    c.li(e3 - LI_HALF, 0.255, e3 + LI_HALF, tr["P1"] + LI_HALF)
    c.via(e3, tr["T1"])
    c.via(e3, tr["P1"])
    c.track("P1", e3, e6)
    c.poly_contact(pI, "L", gate_x=gI)
    c.track("T1", e3, pI)

    # ---- X: right-edge column, T3 to the keeper pad ---------------------------------------------
    c.sd("n", e8)
    c.sd("p", e8)
    right = c.width - 0.085
    c.li(e8 - LI_HALF, 0.255, right, 2.25)
    c.pin("X", e8 - LI_HALF, 0.255, right, 2.25)
    c.poly_contact(gK, "H")
    c.via(e8, tr["T3"])
    c.track("T3", gK, e8)

    # ---- A on T3 -------------------------------------------------------------------------------
    pA2 = gA2 + 0.01               # 0.21 poly space to the CIN gate
    c.poly_contact(pA2, "H", gate_x=gA2)
    c.poly_contact(gA, "H")
    c.track("T3", pA2, gA)
    a_flag = (gA - LI_HALF, 1.6, e5 - LI_HALF - R["li.3"], 2.3)
    c.li(*a_flag)
    c.pin("A", *a_flag)

    # ---- B on T2: the left pad drops from row H to T2 ----------------------------------------------
    pB2 = gB2 - 0.04               # 0.48 from the A2 pad
    c.poly_contact(pB2, "H", gate_x=gB2, mcon=False)
    c.li(pB2 - LI_HALF, tr["T2"] - LI_HALF, pB2 + LI_HALF, 2.3)
    c.via(pB2, tr["T2"])
    c.poly_contact(gB, "M")
    c.track("T2", pB2, gB)
    b_flag = (0.085, 1.915, pB2 + LI_HALF, 2.3)
    c.li(*b_flag)
    c.pin("B", *b_flag)

    # ---- CIN: row-H pad and a flag above the A2 pad --------------------------------------------
    c.poly_contact(pCIN, "H", gate_x=gCIN, mcon=False)
    c.li(pCIN - LI_HALF, y["H"], pCIN + LI_HALF, 2.3)
    cin_flag = (pB2 + LI_HALF + R["li.3"], 1.915, pCIN + LI_HALF, 2.3)
    c.li(*cin_flag)
    c.pin("CIN", *cin_flag)

    # ---- CLK: row-M pad widened towards the B pad ------------------------------------------------
    c.poly_contact(gCLK, "M", mcon=False)
    clk = (gB + LI_HALF + R["li.3"], y["M"] - LI_HALF, gCLK + LI_HALF, y["M"] + LI_HALF)
    c.li(*clk)
    c.pin("CLK", *clk)
    return c
