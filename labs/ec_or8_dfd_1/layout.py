"""Reference layout of ec_or8_dfd_1: diode-footed domino eight-input OR (16T), placed by hand.

One nfet strip and one pfet strip (x before the offset DX); * marks lvt nfets, ! the standard pfets:

  nfet  NF [X*] F [A*] D [B*] F ... D [H*] F [FOOT] GND | NF [FOOT] D [FOOT] NF [FOOT] D [FOOT] NF [CLK] GND [DYN] X
  pfet                                 VPWR [X, L 2.0, W 0.42] DYN [CLK] VPWR [DYN!] X [DYN!] VPWR [DYN!] X [DYN!] VPWR

  - the diffusion is an Euler path in two pieces: the bypass MN13 (gate X) opens the strip from an NF contact, the
    eight inputs share five F and four D contacts, the diode MN9 (gate FOOT) follows the last F
    contact 0.565 from H (lvtn.3b) and ends the first piece on a VGND contact (it empties FOOT
    while CLK is low); the second piece (from 0.27 on, difftap.3) holds the mirror's four fingers
    (W 4 x 0.73, taller), the footer and the output nfet; lvtn covers MN13 and the inputs only (Cell.lvt_nfets);
  - the CLK column is a full gate (footer, precharge); the keeper (W 0.42 on a narrowed strip,
    L 2.0) lies above the mirror; the output pfet's four standard-Vt fingers (X, VPWR, X, VPWR contacts),
    the first a full gate with the output nfet, the others joined to it by poly below the strip;
    the hvtp band stops short of them (Cell.std_pfets).

Nets: FOOT on N1 over the F contacts, and by li1 from the last F contact to the poly pad of the diode
gate, which a poly bar above the mirror's tall diffusion joins to the mirror gates. NF on N1 over the mirror's NF
contacts, up at the last one to T2 and along it to the first contact (its li1 column, mcon at 1.2).
DYN: li1 hop (0.765..0.935) over the input D contacts, met1 bridge (y 0.9) over the FOOT pad to a
second hop over the mirror's D contacts, into the inverter's row-L pad and up the precharge/keeper
drain column. X on T3 from the bypass pad (row H, right of the first contact) over the keeper pad,
then up to X_JOG, above CLK's pin, to the X column at the right. Inputs: pads alternate rows M
(1.28) and H at a 0.48 pitch, pin columns widened at the top over a site centre (H to the right,
from its pad). CLK: row-H pad right of the CLK gate, widened over a site centre.
Router access (OpenROAD's pin_access on the LEF): every input column rises above T3 to FLAG_TOP, and
no met1 crosses CLK's pin: a pin under T3 (CLK, and H ending at y 1.75) got no access point.
"""

from ecdora.config import template

DX = 0.10          # whole-cell offset: puts a site centre inside the CLK pad's free span
CONTACT = 0.215    # gate centre to diffusion-contact centre
PITCH = 0.48       # input gates (row-H pad beside a row-M pad)
FINGER = 0.43      # mirror gates
MIRROR_TOP = 0.965  # the mirror's diffusion grows to W 0.73 (as ec_maj3_dom_2's output nfets)
POLY_DIFF = 0.075   # poly to diffusion (poly.4)
SD_EXT = 0.25       # diffusion beyond a gate (poly.7): the tall diffusion's steps
LVT_STD = 0.565    # lvt gate to standard gate along the strip (Magic lvtn.3b: 0.415 edge to edge)
DIFF_GAP = 0.27    # diffusion to diffusion (difftap.3): the break after the diode's VGND contact
SD_END = 0.145     # contact centre to the end of its diffusion
SITE = template()["row"]["site_um"]
ROW_M = 1.28       # the middle pads, 0.025 above row M: their li1 clears the DYN hop by 0.18
HOP = (0.765, 0.935)
BRIDGE = 0.9       # DYN met1 bridge and its mcons
NF_VIA = 1.2       # NF mcon on the first contact, below the bypass pad's li1 (row H)
KEEPER_L = 2.0
KEEPER_TOP = 2.325  # keeper strip W 0.42 (the pfet strip is W 0.58)
X_JOG = 2.1        # X's met1 leaves T3 before CLK and runs at this height to the X column
FLAG_TOP = 2.3     # input flags rise clear of T3 (X): room for a router mcon, met1 and via1
INPUTS = "ABCDEFGH"


def create_layout(Cell, name):
    c = Cell(name, sites=23)
    y = c.plan["poly_rows"]
    tr = c.plan["tracks"]
    nbottom = c.plan["ndiff"][0] - c.rules["poly_ext"]
    pbottom, ptop = c.plan["pdiff"]

    def site_centre(x, right=False):
        return (int(x / SITE) + (1.5 if right else 0.5)) * SITE

    # ---- columns (x) --------------------------------------------------------------------------
    nf0 = 0.30 + DX                                   # NF, MN13's source
    gX = nf0 + CONTACT                                # MN13, gate X (lvt)
    e = [gX + 0.305]                                  # F D F D ... F: the input contacts
    g = []
    for k in range(8):
        g.append(e[0] + PITCH / 2 + k * PITCH)
        e.append(g[-1] + PITCH / 2)
    gD = g[7] + LVT_STD                               # diode MN9, gate FOOT
    eG = gD + CONTACT                                 # the diode's source: VGND, where the strip breaks
    step0 = eG + SD_END + DIFF_GAP                    # the mirror's tall diffusion starts the second piece
    nf0m = step0 + SD_END                             # first mirror contact
    nf = [nf0m + k * 2 * FINGER for k in range(3)]    # NF contacts of the mirror
    dm = [n + FINGER for n in nf[:2]]                 # its D contacts
    gm = [nf[0] + CONTACT + k * FINGER for k in range(4)]         # mirror gates
    step1 = nf[2] - CONTACT + 0.075 + SD_EXT          # the tall diffusion ends here
    gCLK = step1 + POLY_DIFF + 0.075                  # footer + precharge
    eV = gCLK + 0.275                                 # GND / VPWR
    gI = gCLK + 0.55                                  # output nfet + first output pfet (DYN)
    eX = gI + CONTACT                                 # X
    gP = eX + CONTACT                                 # output pfet fingers 2..4, p only
    eP = gP + CONTACT                                 # VPWR
    gP2 = eP + CONTACT
    eX2 = gP2 + CONTACT                               # X
    gP3 = eX2 + CONTACT
    eP2 = gP3 + CONTACT                               # VPWR
    eK = nf[2] - 2 * (CONTACT - 0.075) - KEEPER_L     # keeper source (VPWR)
    kx0, kx1 = eK + 0.14, nf[2] - 0.14                # keeper gate
    kpad = nf[2] - 0.9

    # ---- diffusion, implants and gates -------------------------------------------------------------
    c.strip("n", nf0 - SD_END, eG + SD_END)
    c.strip("n", step0, eX + SD_END)
    c.strip("n", step0, step1, inner=MIRROR_TOP)
    c.rect("diff", eK - 0.145, pbottom, nf[2], KEEPER_TOP)
    c.strip("p", nf[2], eP2 + 0.145)
    c.lvt_nfets(gX - 0.075, g[7] + 0.075)
    c.std_pfets(gI - 0.075, gP3 + 0.075)
    rows = ["M", "H"] * 4
    ypad = {"H": y["H"], "M": ROW_M}
    c.poly(gX - 0.075, nbottom, gX + 0.075, y["H"])
    for x, row in zip(g, rows):
        c.poly(x - 0.075, nbottom, x + 0.075, ypad[row])
    c.poly(gD - 0.075, nbottom, gD + 0.075, y["L"])
    bar = MIRROR_TOP + POLY_DIFF
    for x in gm:
        c.poly(x - 0.075, nbottom, x + 0.075, bar + 0.15)
    c.poly(gD - 0.135, bar, gm[-1] + 0.075, bar + 0.15)   # FOOT bar from the pad's edge, 0.075 above the tall diffusion
    c.gate(gCLK)
    c.gate(gI)
    for x in (gP, gP2, gP3):
        c.poly(x - 0.075, pbottom - 0.225, x + 0.075, ptop + c.rules["poly_ext"])
    c.poly(gI, pbottom - 0.225, gP3 + 0.075, pbottom - 0.075)     # DYN bar below the pfet strip
    c.poly(kx0, pbottom - c.rules["poly_ext"], kx1, KEEPER_TOP + c.rules["poly_ext"])
    c.poly(kpad - 0.135, y["H"], kpad + 0.135, pbottom)           # pad up into the keeper gate

    # ---- pull-down contacts: F on N1, D up to the hop; NF on N1 and T2 -------------------------------
    for k, x in enumerate(e):
        if k % 2 == 0:
            c.sd("n", x, to="N1")
        else:
            c.sd("n", x, li_top=HOP[1])
    c.track("N1", e[0], e[8])
    c.li(e[1] - 0.085, HOP[0], e[7] + 0.185, HOP[1])              # DYN hop over the inputs
    c.li(e[7] + 0.015, HOP[0], e[7] + 0.185, BRIDGE + 0.1)
    c.via(e[7] + 0.1, BRIDGE)
    c.met1_wire(e[7] + 0.1, BRIDGE, dm[0], BRIDGE)                  # DYN bridge over the FOOT pad
    c.via(dm[0], BRIDGE)
    c.li(dm[0] - 0.085, HOP[0], dm[0] + 0.085, BRIDGE + 0.1)
    pI = gI - 0.125                                               # inverter's row-L pad
    c.li(dm[0] - 0.085, HOP[0], pI + 0.085, HOP[1])               # DYN hop over the mirror
    c.poly_contact(pI, "L", gate_x=gI, mcon=False)
    for x in dm:
        c.sd("n", x, li_top=HOP[1])
    for x in nf:
        c.sd("n", x, to="N1")
    c.track("N1", nf[0], nf[2])
    c.sd("n", nf0, li_top=NF_VIA + 0.085)
    c.via(nf0, NF_VIA)
    c.track("T2", nf0, nf[2])
    c.met1_wire(nf[2], tr["N1"], nf[2], tr["T2"])

    # ---- FOOT: last F contact to the diode's pad ----------------------------------------------------
    c.poly_contact(gD, "L", mcon=False)
    c.li(e[8] - 0.085, HOP[0], gD, HOP[1])
    c.li(e[8] - 0.085, c.plan["nlicon"][1], e[8] + 0.085, HOP[1])

    # ---- footer, keeper, output stage ------------------------------------------------------------
    c.sd("n", eV, to="rail")
    c.sd("n", eG, to="rail")                          # the diode's source
    c.sd("p", eV, to="rail")
    c.sd("p", eK, to="rail")
    c.sd("p", eP, to="rail")
    c.sd("p", eP2, to="rail")
    c.sd("p", nf[2], li_bottom=HOP[0])                # DYN column from the hop to the pfet drain
    c.sd("n", eX)
    c.sd("p", eX)
    c.sd("p", eX2, li_bottom=1.4)
    right = c.width - 0.085
    c.li(eX - 0.085, 0.255, eX + 0.085, 2.25)
    c.li(eX - 0.085, 0.255, right, 1.5)
    c.pin("X", eX - 0.085, 0.255, right, 1.5)

    # ---- X: T3 from the bypass pad over the keeper pad to the X column -----------------------------
    xpad = nf0 + 0.28                                 # 0.21 of poly from A's pad
    c.poly_contact(xpad, "H", gate_x=gX)
    c.poly_contact(kpad, "H")
    xj = (kpad + gCLK) / 2                            # between the keeper pad and CLK's pin
    c.track("T3", xpad, xj)
    c.met1_wire(xj, tr["T3"], xj, X_JOG)
    c.met1_wire(xj, X_JOG, eX, X_JOG)                # above CLK's pin, clear of its access
    c.via(eX, X_JOG)

    # ---- inputs: pads and pin columns -------------------------------------------------------------
    for x, row, pin in zip(g, rows, INPUTS):
        c.poly_contact(x, ypad[row], mcon=False)
        if pin == "H":                               # left of the keeper's VPWR contact
            sc = site_centre(x, right=True)
            low = ypad[row] - 0.165
        else:
            sc = site_centre(x)
            low = 1.9
        top = FLAG_TOP
        c.li(x - 0.085, ypad[row], x + 0.085, top)
        flag = (min(x, sc) - 0.085, low, max(x, sc) + 0.085, top)
        c.li(*flag)
        c.pin(pin, *flag)

    # ---- CLK: row-H pad right of the gate, widened over a site centre ------------------------------
    cx = gCLK + 0.13
    c.poly_contact(cx, "H", gate_x=gCLK, mcon=False)
    sc = site_centre(cx)
    clk = (min(sc, cx) - 0.085, y["H"] - 0.165, max(sc, cx) + 0.085, y["H"] + 0.165)
    c.li(*clk)
    c.pin("CLK", *clk)
    return c
