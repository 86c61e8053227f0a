"""Reference layout of ec_or8_dfd_1: diode-footed domino eight-input OR.
Every coordinate is written out in this file; no placer or router made it.

One nfet strip in two pieces and one pfet strip (* marks lvt nfets):

  nfet  GND [FOOT*] F [A*] D [B*] F ... D [H*] F [X*] NF | NF [FOOT] D [FOOT] NF ... NF [CLK] GND [DYN] X
  pfet                                     VPWR [FOOT] . [X] DYN [CLK] VPWR [DYN] X [DYN] VPWR ... VPWR

  - the first piece holds every lvt nfet: the diode MN9 (gate FOOT, L DIODE_L, its source on a VGND
    contact at the left end), the eight inputs on five F and four D contacts, the bypass MN13 (gate X) ending on an NF
    contact. It is lifted LIFT towards the middle of the row (Cell.strip/sd lift), so that its lvtn box
    (Cell.lvt_nfets) keeps lvtn.2/2 from the VGND edge, and the hvtp band starts lvtn.9 above the box
    (Cell.hvtp_from);
  - the second piece (from 0.27 on, difftap.3) holds the mirror's fingers (W 0.73, a taller strip),
    the footer and the output nfet; the pfet strip above it the keeper (FOOT-gated pfet at the VPWR
    contact, X-gated pfet at the DYN contact, no contact between them), the precharge pfet and the
    output pfet's fingers, the first a full gate with the output nfet, the others p only and taller
    (W 0.955, over the empty corner right of the output nfet), joined by a DYN poly bar below them.

Nets: FOOT on N1 over the F contacts, up at the last one to T2 and along it to a poly pad on the FOOT
bar that joins the mirror gates; a poly line rises from the bar into the keeper's FOOT gate; the
diode's gate pad ties to the first F contact in li. NF: li from the bypass's contact to the mirror's first,
N1 over the mirror's NF contacts (the last is the footer's drain). DYN: an li hop over the D contacts
(high over the lifted piece, low over the mirror) into the inverter's row-L pad, and up the
precharge/keeper drain column. X on T3 from the bypass pad to the keeper's X pad, up there to P1 and
along P1 over the output's X contacts; the X pin is the first X column. Inputs: pads alternate rows H
and ROW_M (above the high hop), li columns rising to FLAG_TOP with a flag over a site centre; CLK: a
row-H pad right of its gate, with no met1 over it (router access).
"""

from ecdora.config import template
from ecdora.layout import Rules

R = Rules(template()["rules"])
MIRROR = 4         # mirror fingers (W 0.73 each; an even number: NF contacts at both ends)
OUT = 4            # output pfet fingers (the first W 0.58, the others W 0.955; an even number: VPWR at the end)
DX = 0.22          # whole-cell offset: input columns within 0.07 of a site centre (their flags)
LIFT = 0.135       # the lvt piece's lift: lvtn 0.19 above the VGND edge (template [edges])
DIODE_L = 0.5      # the diode's gate length (README, "Devices")
CONTACT = R.contact    # gate centre to diffusion-contact centre
PITCH = R.pad_pitch    # input gates (a row-H pad beside a row-M pad)
FINGER = 2 * R.contact    # contact to contact across one gate
MIRROR_TOP = 0.965  # the mirror's diffusion grows to W 0.73 (as ec_maj3_dom_2's output nfets)
POLY_DIFF = R["poly.4"]   # poly to diffusion (poly.4)
SD_EXT = R["poly.7"]      # diffusion beyond a gate (poly.7): the tall diffusion's step
DIFF_GAP = R["difftap.3"]    # diffusion to diffusion (difftap.3): the break between the pieces
SD_END = R.diff_end     # contact centre to the end of its diffusion
SITE = template()["row"]["site_um"]
ROW_M = 1.40       # the middle input pads: their li clears the high DYN hop by 0.175
DIODE_PAD = 1.10   # the diode's gate pad: its licon 0.225 above the lifted diffusion (licon.14)
HOP_HI = (0.89, 1.06)    # DYN li over the lifted piece: 0.17 above its contacts' li
HOP_LO = (0.765, 0.935)  # DYN li over the mirror
FOOT_PAD = 1.30    # licon of the FOOT bar's pad; its mcon on T2 (1.255) inside the same li
KEEPER_TOP = 2.325  # keeper strip W 0.42 (the pfet strip is W 0.58)
P_TALL = 1.53      # the p-only output fingers grow to W 0.955: hvtp (from 1.35) encloses them by 0.18
FLAG_TOP = 2.3     # input flags rise clear of T3: room for a router mcon, met1 and via1
FLAG_BOTTOM = 1.915  # 0.17 above the row-H pads' li
INPUTS = "ABCDEFGH"
GATE_HALF = R["poly.1a"] / 2                # half a gate line
LI_HALF = R["li.1"] / 2                     # half an li1 width
LICON_LI = R["licon.1"] / 2 + R["li.5"]     # a licon's centre to the end of its li1


def create_layout(Cell, name):
    y = template()["layout"]["poly_rows"]
    rules = template()["rules"]
    ext = rules["poly.8"]
    ndiff = template()["layout"]["ndiff"]
    lo, hi = ndiff[0] + LIFT, ndiff[1] + LIFT            # the lifted piece's diffusion

    # ---- columns (x) --------------------------------------------------------------------------
    eG = 0.30 + DX                                    # the diode's source: VGND
    gD = eG + CONTACT - GATE_HALF + DIODE_L / 2           # diode MN9, gate FOOT (lvt, L DIODE_L)
    e = [gD + DIODE_L / 2 - GATE_HALF + CONTACT]          # F D F D ... F: the input contacts
    g = []
    for k in range(8):
        g.append(e[-1] + PITCH / 2)
        e.append(g[-1] + PITCH / 2)
    gB = e[8] + CONTACT                               # bypass MN13, gate X (lvt)
    eN = gB + CONTACT                                 # its NF contact ends the first piece
    step0 = eN + SD_END + DIFF_GAP                    # the second piece starts tall
    c2 = [step0 + SD_END + k * FINGER for k in range(MIRROR + 1)]   # NF D NF ... NF
    gm = [c + CONTACT for c in c2[:-1]]               # mirror gates
    nfl = c2[-1]                                      # the last NF contact: the footer's drain
    step1 = nfl - CONTACT + GATE_HALF + SD_EXT            # the tall diffusion ends here
    gCLK = step1 + POLY_DIFF + GATE_HALF                  # footer + precharge
    eV = gCLK + 0.275                                 # GND / VPWR
    gI = gCLK + 0.55                                  # output nfet + first output pfet (DYN)
    eX = gI + CONTACT
    tall = gI + GATE_HALF + POLY_DIFF                     # the tall fingers' diffusion starts clear of gI's poly
    gp = [tall + SD_EXT + GATE_HALF + k * FINGER for k in range(OUT - 1)]   # output pfet fingers 2..OUT, p only
    cp = [eX] + [x + CONTACT for x in gp]            # X VPWR X ... VPWR
    gK2 = nfl - CONTACT                               # keeper: X gate at the DYN contact,
    kpad = gK2 - 0.125                                # its pad, 0.17 of li from the DYN column
    gK1 = kpad - R.pad_gate                 # FOOT gate, rising from the FOOT bar,
    eK = gK1 - CONTACT                                # VPWR contact
    width_um = cp[-1] + SD_END + DIFF_GAP / 2               # diff keeps difftap.3/2 from the right edge
    c = Cell(name, sites=int(width_um / SITE + 1 - 1e-9))
    tr = c.plan["tracks"]
    pbottom, ptop = c.plan["pdiff"]

    def site_centre(x, right=False):
        return (int(x / SITE) + (1.5 if right else 0.5)) * SITE

    # ---- diffusion, implants and gates -------------------------------------------------------------
    c.strip("n", eG - SD_END, eN + SD_END, lift=LIFT)
    c.strip("n", step0, eX + SD_END)
    c.strip("n", step0, step1, inner=MIRROR_TOP)
    c.rect("diff", eK - SD_END, pbottom, nfl, KEEPER_TOP)
    c.strip("p", nfl, cp[-1] + SD_END)
    c.strip("p", tall, cp[-1] + SD_END, inner=P_TALL)
    c.lvt_nfets(gD - DIODE_L / 2, gB + GATE_HALF, bottom=lo, top=hi)
    c.hvtp_from(hi + rules["lvtn.4b"] + rules["lvtn.9"])
    rows = ["H", "M"] * 4
    ypad = {"H": y["H"], "M": ROW_M}
    c.poly(gD - DIODE_L / 2, lo - ext, gD + DIODE_L / 2, DIODE_PAD)
    for x, row in zip(g, rows):
        c.poly(x - GATE_HALF, lo - ext, x + GATE_HALF, ypad[row])
    c.poly(gB - GATE_HALF, lo - ext, gB + GATE_HALF, y["H"])
    nbottom = ndiff[0] - ext
    bar = MIRROR_TOP + POLY_DIFF
    for x in gm:
        c.poly(x - GATE_HALF, nbottom, x + GATE_HALF, bar + rules["poly.1a"])
    c.poly(gm[0] - GATE_HALF, bar, gm[-1] + GATE_HALF, bar + rules["poly.1a"])      # FOOT bar, 0.075 above the tall diffusion
    c.poly(gK1 - GATE_HALF, bar, gK1 + GATE_HALF, KEEPER_TOP + ext)      # from the bar up into the keeper's FOOT gate
    c.poly(gK2 - GATE_HALF, y["H"], gK2 + GATE_HALF, KEEPER_TOP + ext)   # the keeper's X gate, from its pad
    # the keeper for tests/faults.py: its diffusion from the VPWR end (that licon included) over
    # both gates to 0.02 past the X gate (the DYN contact keeps the diffusion it sits on)
    c.mark("keeper", eK - SD_END, pbottom, gK2 + GATE_HALF + 0.02, KEEPER_TOP)
    c.gate(gCLK)
    c.gate(gI)
    for x in gp:
        c.poly(x - GATE_HALF, P_TALL - POLY_DIFF - rules["poly.1a"], x + GATE_HALF, ptop + ext)
    c.poly(gI, P_TALL - POLY_DIFF - rules["poly.1a"], gp[-1] + GATE_HALF, P_TALL - POLY_DIFF)    # DYN bar below the tall fingers

    # ---- the lifted piece: F on N1, D up to the high hop, the diode's source on VGND ----------------
    c.sd("n", eG, to="rail", lift=LIFT)
    for k, x in enumerate(e):
        if k % 2 == 0:
            c.sd("n", x, to="N1", lift=LIFT)
        else:
            c.sd("n", x, li_top=HOP_HI[1], lift=LIFT)
    c.track("N1", e[0], e[8])
    c.sd("n", eN, lift=LIFT)

    # ---- the mirror piece: NF on N1, D up to the low hop ---------------------------------------------
    for k, x in enumerate(c2):
        if k % 2 == 0:
            c.sd("n", x, to="N1")
        else:
            c.sd("n", x, li_top=HOP_LO[1])
    c.track("N1", c2[0], nfl)
    c.li(eN - LI_HALF, 0.415, c2[0] + LI_HALF, 0.585)                 # NF: the bypass's contact to the mirror's

    # ---- DYN: the hop, the inverter's pad, the drain column ------------------------------------------
    pI = gI - 0.125
    step = (eN + 0.25, c2[0] - 0.03)                  # the hop steps down here, clear of the bypass's NF
    c.li(e[1] - LI_HALF, HOP_HI[0], step[1], HOP_HI[1])  # contact li and of the FOOT pad's li
    c.li(step[0], HOP_LO[0], pI + LI_HALF, HOP_LO[1])
    c.li(step[0], HOP_LO[0], step[1], HOP_HI[1])
    c.poly_contact(pI, "L", gate_x=gI, mcon=False)
    c.sd("p", nfl, li_bottom=HOP_LO[0])

    # ---- FOOT: the diode's pad, up at the last F contact, T2 to the bar's pad -----------------------
    c.poly_contact(gD, DIODE_PAD, mcon=False)
    c.li(gD - LI_HALF, DIODE_PAD - LICON_LI, e[0] + LI_HALF, DIODE_PAD + LI_HALF)
    c.li(e[0] - LI_HALF, hi - 0.1, e[0] + LI_HALF, DIODE_PAD + LI_HALF)
    c.met1_wire(e[8], tr["N1"], e[8], tr["T2"])
    c.track("T2", e[8], gm[0])
    c.poly_contact(gm[0], FOOT_PAD, mcon=False)
    c.via(gm[0], tr["T2"])
    c.li(gm[0] - LI_HALF, tr["T2"] - LI_HALF, gm[0] + LI_HALF, FOOT_PAD)

    # ---- footer, keeper, output stage ------------------------------------------------------------
    c.sd("n", eV, to="rail")
    # the footer's VGND contact for tests/faults.py: its licon
    lc, nl = c.rules["licon.1"] / 2, c.plan["nlicon"]
    c.mark("footer_contact", eV - lc, nl[0], eV + lc, nl[1])
    c.sd("p", eV, to="rail")
    c.sd("p", eK, to="rail")
    c.sd("n", eX)
    for k, x in enumerate(cp):
        if k % 2:
            c.sd("p", x, to="rail")
        else:
            c.sd("p", x, li_bottom=0.255 if k == 0 else None)
            c.via(x, tr["P1"])

    # ---- X: T3 from the bypass pad to the keeper's pad, up to P1, along it over the X contacts ---------
    xpB = gB + 0.06                                   # flush with the gate's left edge: clear of H's pad
    c.poly_contact(xpB, "H", gate_x=gB)
    c.poly_contact(kpad, "H", gate_x=gK2)
    c.track("T3", xpB, kpad)
    c.met1_wire(kpad, tr["T3"], kpad, tr["P1"])
    c.track("P1", kpad, cp[-2])
    sc = site_centre(eX) if site_centre(eX) >= eX else site_centre(eX, right=True)   # clear of the row-L pad
    xpin = (min(eX, sc) - LI_HALF, 0.9, max(eX, sc) + LI_HALF, 1.3)
    c.li(*xpin)
    c.pin("X", *xpin)

    # ---- inputs: pads and pin columns -------------------------------------------------------------
    for x, row, pin in zip(g, rows, INPUTS):
        c.poly_contact(x, ypad[row], mcon=False)
        sc = site_centre(x)
        c.li(x - LI_HALF, ypad[row], x + LI_HALF, FLAG_TOP)
        flag = (min(x, sc) - LI_HALF, FLAG_BOTTOM, max(x, sc) + LI_HALF, FLAG_TOP)
        c.li(*flag)
        c.pin(pin, *flag)

    # ---- CLK: row-H pad right of the gate, widened over a site centre ------------------------------
    cx = gCLK + 0.13
    c.poly_contact(cx, "H", gate_x=gCLK, mcon=False)
    sc = site_centre(cx, right=True)                 # the left one is within li.3 of the DYN column
    clk = (min(sc, cx) - LI_HALF, y["H"] - LICON_LI, max(sc, cx) + LI_HALF, y["H"] + LICON_LI)
    c.li(*clk)
    c.pin("CLK", *clk)
    return c
