"""Reference layout of ec_and4_ttn_1: noise-tolerant footed domino AND4.
Every coordinate is written out in this file; no placer or router made it.

Two nfet pieces and two pfet pieces, left to right:

  nfet  X [DYN] GND [CLK] F [D] N3 [C] N2 [B] N1 [A] DYN  |  N1 [DYN] VPWR
  pfet  X [DYN] VPWR [CLK] DYN                             |  DYN [X] VPWR

  - the output inverter and the footer share the GND contact; the CLK column is the footer below
    and the precharge pfet above (the narrow, top-aligned W 0.42 part of the pfet strip);
  - F, N3 and N2 are plain diffusion between series gates (no contact); the stack and the footer
    grow to W 0.64 towards the middle (their pads are on rows M and H);
  - the right piece is the source-raising nfet MN6 (gate DYN, VPWR to N1) below and the keeper
    (gate X, L 0.25) above: one split column, MN6's pad on row L, the keeper's on row H; its
    VPWR contacts, nfet and pfet, share one li1 column to the top rail.

Tracks: DYN on T1 (inverter pad, row L; precharge drain column; stack top contact; keeper drain
column; MN6 pad, row L), X on T3 (X column to the keeper pad, row H), N1 on track N1 (stack
contact between B and A to MN6's contact).  Input pads: CLK, D, C, B on row M, A on row H; each carries an li1 flag
upwards (the pin), placed so a site centre falls inside it.  Router access (OpenROAD's pin_access
on the LEF): every flag rises above the X track (T3) to FLAG_TOP, where an mcon and its met1 fit;
between T1 and T3 the router found no access point.
"""

from ecdora.config import template
from ecdora.layout import Rules

R = Rules(template()["rules"])
SITE = template()["row"]["site_um"]
C = R.contact       # gate centre to contact centre
G = R.li_pass       # gate (pad) centre to a contact whose li1 column passes the pad
LI_HALF = R["li.1"] / 2                     # half an li1 width
LICON_LI = R["licon.1"] / 2 + R["li.5"]     # a licon's centre to the end of its li1
GATE_HALF = R["poly.1a"] / 2                # half a gate line
STEP = GATE_HALF + R["poly.4"]              # gate centre to a step of the diffusion beside it
LANDING = (R["mcon.1"] / 2 + R["met1.5"], R["mcon.1"] / 2 + R["met1.4"])   # a via's met1, half width, half height
NARROW_W = 0.42     # precharge and keeper pfets: the top 0.42 um of the pfet strip
STACK_TOP = 0.875   # the stack and the footer: nfet strip grown to W 0.64
FLAG_TOP = 2.04     # input flags rise clear of the X track (T3): room for a router mcon and its met1


def window(x, lo, hi):
    """Smallest x' >= x with a site centre in [x' + lo, x' + hi]."""
    k = 0
    while (k + 0.5) * SITE < x + lo - 1e-9:
        k += 1
    sc = (k + 0.5) * SITE
    return round(x if sc <= x + hi + 1e-9 else sc - hi, 3)


def create_layout(Cell, name):
    x = {}
    x["e0"] = 0.30                                 # X
    x["g1"] = x["e0"] + C                          # inverter gate (DYN), pad right of it on row L
    x["e1"] = x["g1"] + C                          # GND / VPWR
    x["g2"] = window(x["e1"] + 0.515, -0.17, 0.0)  # 0.25 of wide diffusion left of it (poly.7)  # CLK: footer + precharge, pad row M
    x["pF"] = x["g2"] + G                          # precharge drain (DYN); F below, no contact
    x["g3"] = window(x["pF"] + G, 0.0, 0.07)       # D
    x["g4"] = window(x["g3"] + R.pad_pitch, -0.07, 0.07)  # C
    x["g5"] = window(x["g4"] + R.pad_pitch, -0.07, 0.07)  # B
    x["g6"] = x["g5"] + R.pad_pitch                       # A, pad row H
    x["n1"] = (x["g5"] + x["g6"]) / 2              # N1 contact between B and A
    x["e3"] = x["g6"] + C                          # DYN: top of the stack
    x["m0"] = x["e3"] + R.strip_gap                       # N1 again: MN6's source / keeper's drain (DYN)
    x["g7"] = x["m0"] + 0.37                        # MN6 (n, DYN) / keeper (p, X, L 0.25)
    x["e5"] = x["g7"] + 0.37                        # VPWR, nfet and pfet
    sites = int(-(-(x["e5"] + R.diff_end + 0.2) // SITE))

    c = Cell(name, sites=sites)
    c.xplan = x                                    # (read by the notes, not by the checks)
    y = c.plan["poly_rows"]
    tr = c.plan["tracks"]
    ndiff, pdiff = c.plan["ndiff"], c.plan["pdiff"]
    top = pdiff[1]
    yn = top - NARROW_W / 2                        # licon row of the narrow pfets

    def narrow_sd(xc, to):
        c.box("licon1", xc, yn, R["licon.1"], R["licon.1"])
        if to == "rail":
            c.li(xc - LI_HALF, yn - LICON_LI, xc + LI_HALF, c.height)
        else:
            c.li_column(xc, tr[to] - LI_HALF, yn + LICON_LI, (tr[to],))

    # ---- diffusion ------------------------------------------------------------------------------
    c.strip("n", x["e0"] - R.diff_end, x["e3"] + R.diff_end)
    step_n = x["e1"] + 0.19                        # 0.19 from the inverter's row-L pad licon
    c.rect("diff", step_n, ndiff[0], x["e3"] + R.diff_end, STACK_TOP)
    c.strip("n", x["m0"] - R.diff_end, x["e5"] + R.diff_end)
    step_p = x["g1"] + STEP
    c.rect("diff", x["e0"] - R.diff_end, pdiff[0], step_p, top)            # inverter pfet, W 0.58
    c.rect("diff", step_p, top - NARROW_W, x["pF"] + R.diff_end, top)      # precharge, W 0.42
    c.rect("diff", x["m0"] - R.diff_end, top - NARROW_W, x["e5"] + R.diff_end, top)   # keeper, W 0.42

    # ---- gates ----------------------------------------------------------------------------------
    nb = ndiff[0] - c.rules["poly.8"]
    c.gate(x["g1"])
    c.gate(x["g2"])
    for g in ("g3", "g4", "g5"):
        c.poly(x[g] - GATE_HALF, nb, x[g] + GATE_HALF, y["M"])
    c.poly(x["g6"] - GATE_HALF, nb, x["g6"] + GATE_HALF, y["H"])
    c.gate(x["g7"], part="n")
    c.poly(x["g7"] - 0.125, y["H"] - R.pad[1] / 2, x["g7"] + 0.125, top + c.rules["poly.8"])
    # the keeper for tests/faults.py: its channel (L 0.25) and 0.035 of diffusion either side,
    # across its narrow strip
    c.mark("keeper", x["g7"] - 0.16, top - NARROW_W, x["g7"] + 0.16, top)

    # ---- contacts -------------------------------------------------------------------------------
    c.sd("n", x["e0"])
    c.sd("p", x["e0"])
    xl = (0.085, 0.255, x["e0"] + LI_HALF, 2.25)     # X: left-edge column
    c.li(*xl)
    c.pin("X", *xl)
    c.via(x["e0"], tr["T3"])
    c.sd("n", x["e1"], to="rail")                  # GND of the inverter and the footer
    # the footer's (and inverter's) VGND contact for tests/faults.py: its licon
    lc, nl = c.rules["licon.1"] / 2, c.plan["nlicon"]
    c.mark("footer_contact", x["e1"] - lc, nl[0], x["e1"] + lc, nl[1])
    narrow_sd(x["e1"], "rail")                     # VPWR, licon on the pfet strip's step
    narrow_sd(x["pF"], "T1")                       # DYN: precharge drain
    c.sd("n", x["n1"], to="N1")                    # N1
    c.sd("n", x["e3"])                             # DYN: top of the stack
    c.li_column(x["e3"], 0.255, tr["T1"] + LI_HALF, (tr["T1"],))
    c.sd("n", x["m0"], to="N1")                    # N1 at MN6
    c.track("N1", x["n1"], x["m0"])
    narrow_sd(x["m0"], "T1")                       # DYN: keeper drain
    c.sd("n", x["e5"])                             # VPWR: MN6's drain ...
    narrow_sd(x["e5"], "rail")                     # ... and the keeper's source, one column
    c.li(x["e5"] - LI_HALF, 0.255, x["e5"] + LI_HALF, c.height)

    # ---- DYN and X tracks -------------------------------------------------------------------------
    pI = x["g1"] + 0.125                           # inverter pad, clear of the X column
    c.poly_contact(pI, "L", gate_x=x["g1"])
    c.poly_contact(x["g7"], "L")                   # MN6 gate
    c.track("T1", pI, x["g7"])
    c.met1(x["m0"] - LANDING[0], tr["T1"] - LANDING[1], x["g7"] + LANDING[0], tr["T1"] + LANDING[1])   # one landing
    c.poly_contact(x["g7"], "H")                   # keeper gate
    c.track("T3", x["e0"], x["g7"])

    # ---- inputs: pads and their flags (the pins) --------------------------------------------------
    c.poly_contact(x["g2"], "M", mcon=False)       # CLK
    clk = (x["g2"] - 0.255, y["M"] - LICON_LI, x["g2"] + LI_HALF, FLAG_TOP)   # down over the pad
    c.li(*clk)
    c.pin("CLK", *clk)
    flags = {"g3": ("D", x["g3"] - LI_HALF, x["g3"] + 0.155),
             "g4": ("C", x["g4"] - 0.155, x["g4"] + 0.155),
             "g5": ("B", x["g5"] - 0.155, x["g5"] + 0.155)}
    for g, (net, x0, x1) in flags.items():
        c.poly_contact(x[g], "M", mcon=False)
        c.li(x0, y["M"] + LICON_LI, x1, FLAG_TOP)
        c.pin(net, x0, y["M"] + LICON_LI, x1, FLAG_TOP)
    c.poly_contact(x["g6"], "H", mcon=False)       # A
    a = (x["g6"] - 0.155, y["H"] + LICON_LI, x["e3"] + 0.3, FLAG_TOP)
    c.li(*a)
    c.pin("A", *a)
    return c
