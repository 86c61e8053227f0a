"""Reference layout of ec_or8_dom_1: footed domino eight-input OR with keeper.
Every coordinate is written out in this file; no placer or router made it.

One nfet strip and one pfet strip (x in um before the offset DX):

  nfet  F [A] DYN [B] F [C] DYN [D] F [E] DYN [F] F [G] DYN [H] F [CLK] GND ===== GND [DYN] X
  pfet                                                       VPWR [CLK] DYN [X] VPWR [DYN] X

  - the eight input nfets share their contacts: five F contacts (both ends and every second one)
    and four DYN contacts; the last F contact is also the footer's drain;
  - the CLK column is a full gate (footer below, precharge above); the keeper (gate X) is a p-only
    gate 0.68 right of it; under it the nfet strip is GND diffusion with a rail contact each side;
  - the output inverter ends the row; X is the li1 column at the right edge.

Nets and tracks: F on N1 (its five contacts). DYN on li1 only: the four DYN contacts rise to a
low li1 hop (y 0.765..0.935, over the F contacts) that runs right, over the footer and under the
keeper, into the inverter's row-L pad; a DYN li1 column at the precharge/keeper drain (0.34 from
the CLK pad and from the keeper pad) rises from the hop to the pfet contact; the keeper is therefore 0.34 right of that column (0.68 from CLK). X on T3 from
the keeper pad to the X column. No other met1.
Inputs: pads alternate rows H and M at a 0.48 pitch (the M pads and CLK's at y 1.28, so that
their li1 clears the hop); each pad's li1 rises as a pin column widened
at the top over its site centre (H, next to the precharge pfet, keeps its pin below y 1.75).
CLK: row-M pad widened left over a site centre. X: the right-edge column.
"""

from ecdora.config import template
from ecdora.layout import Rules

R = Rules(template()["rules"])
DX = 0.09          # whole-cell offset: spreads the gates' offsets from the site centres to +-0.075
CONTACT = R.contact    # gate centre to diffusion-contact centre
EDGE_LI = R.li_pass    # pad centre to a neighbouring li1 column
PITCH = R.pad_pitch    # row-H pad beside a row-M pad
SITE = template()["row"]["site_um"]
ROW_M = 1.28       # the middle pads, 0.025 above row M: their li1 clears the DYN hop by 0.18
INPUTS = "ABCDEFGH"
GATE_HALF = R["poly.1a"] / 2                # half a gate line
LI_HALF = R["li.1"] / 2                     # half an li1 width
LICON_LI = R["licon.1"] / 2 + R["li.5"]     # a licon's centre to the end of its li1


def create_layout(Cell, name):
    c = Cell(name, sites=14)
    y = c.plan["poly_rows"]
    tr = c.plan["tracks"]

    def site_centre(x):
        return (int(x / SITE) + 0.5) * SITE

    # ---- columns (x) --------------------------------------------------------------------------
    e = [0.30 + DX]                                   # contacts of the pull-down, F at both ends
    g = []
    for k in range(8):
        g.append(e[0] + CONTACT + k * PITCH)
        e.append(g[-1] + CONTACT if k == 7 else g[-1] + PITCH / 2)
    gCLK = g[7] + PITCH                               # footer + precharge
    eD = gCLK + EDGE_LI                               # GND (nfet) / DYN (pfet) and the DYN column
    gK = eD + EDGE_LI                                 # keeper, p-only; its row-H pad 0.34 from the column
    pK = gK
    eV = gK + 0.23                                    # GND / VPWR
    gI = gK + 0.46                                    # inverter
    pI = gI - 0.125                                   # its row-L pad, clear of the X column
    eX = gI + CONTACT                                 # X

    # ---- diffusion and gates --------------------------------------------------------------------
    c.strip("n", e[0] - R.diff_end, eX + R.diff_end)
    c.strip("p", e[8] - R.diff_end, eX + R.diff_end)
    rows = ["H", "M"] * 4
    ypad = {"H": y["H"], "M": ROW_M}
    nbottom = c.plan["ndiff"][0] - c.rules["poly.8"]
    for x, row in zip(g, rows):
        c.poly(x - GATE_HALF, nbottom, x + GATE_HALF, ypad[row])
    c.gate(gCLK)
    c.gate(gK, part="p")
    # the keeper for tests/faults.py: its channel and 0.065 of diffusion either side (clear of the
    # contacts' licons), across the pfet strip
    c.mark("keeper", gK - 0.14, c.plan["pdiff"][0], gK + 0.14, c.plan["pdiff"][1])
    c.gate(gI)

    # ---- pull-down contacts: F on N1, DYN up to the hop -------------------------------------------
    hop = (0.765, 0.935)
    for k, x in enumerate(e):
        if k % 2 == 0:
            c.sd("n", x, to="N1")
        else:
            c.sd("n", x, li_top=hop[1])
    c.track("N1", e[0], e[8])
    # the footer's drain contact (the last F) for tests/faults.py: its licon
    lc, nl = c.rules["licon.1"] / 2, c.plan["nlicon"]
    c.mark("footer_contact", e[8] - lc, nl[0], e[8] + lc, nl[1])
    c.li(e[1] - LI_HALF, hop[0], pI + LI_HALF, hop[1])   # DYN hop, into the inverter pad
    c.poly_contact(pI, "L", gate_x=gI, mcon=False)

    # ---- footer, keeper, inverter contacts -------------------------------------------------------
    c.sd("n", eD, to="rail")
    c.sd("n", eV, to="rail")
    c.sd("p", e[8], to="rail")
    c.sd("p", eV, to="rail")
    c.sd("p", eD, li_bottom=hop[0])                  # DYN column from the hop to the pfet drain

    # ---- X: right-edge column, T3 to the keeper pad -------------------------------------------
    c.sd("n", eX)
    c.sd("p", eX)
    right = c.width - 0.085
    c.li(eX - LI_HALF, 0.255, right, 2.25)
    c.pin("X", eX - LI_HALF, 0.255, right, 2.25)
    c.poly_contact(pK, "H", gate_x=gK)
    c.via(eX, tr["T3"])
    c.track("T3", pK, eX)

    # ---- inputs: pads and pin columns -------------------------------------------------------------
    for k, (x, row, pin) in enumerate(zip(g, rows, INPUTS)):
        c.poly_contact(x, ypad[row], mcon=False)
        sc = site_centre(x)
        if pin == "H":                               # beside the precharge pfet's VPWR li1
            top, low = 1.75, ypad[row] - LICON_LI
        else:
            top, low = 2.3, 1.9
        c.li(x - LI_HALF, ypad[row], x + LI_HALF, top)
        flag = (min(x, sc) - LI_HALF, low, max(x, sc) + LI_HALF, top)
        c.li(*flag)
        c.pin(pin, *flag)

    # ---- CLK: row-M pad widened left over a site centre -----------------------------------------
    c.poly_contact(gCLK, ROW_M, mcon=False)
    sc = site_centre(gCLK)
    clk = (min(sc, gCLK) - LI_HALF, ROW_M - LICON_LI, max(sc, gCLK) + LI_HALF, ROW_M + LICON_LI)
    c.li(*clk)
    c.pin("CLK", *clk)
    return c
