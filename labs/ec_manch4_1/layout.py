"""Reference layout of ec_manch4_1: four-bit Manchester carry chain in footed domino.
Every coordinate is written out in this file; no placer or router made it.

A carry-in block, then one block per bit (k = 0..3), left to right:

  nfet  GND [CLK] F0 [CIN] X0 | [P0] NC1 [G0] F1 [CLK] GND [DYN] C1 | NC1 [P1] NC2 [G1] F2 [CLK] GND [DYN] C2 | ...
  pfet  VPWR [CLK] X0         |      VPWR [C1] NC1 [CLK] VPWR [DYN] C1 |      VPWR [C2] NC2 [CLK] VPWR [DYN] C2 | ...

  - bit k's block: the pass nfet Pk from the previous carry node (X0 for k = 0, else a new contact
    on NC(k)) to NC(k+1); the generate nfet Gk and its footer (F plain diffusion); the CLK column is
    that footer below and NC(k+1)'s precharge pfet above; Gk's column is split: Gk below (pad row L),
    the keeper (gate C(k+1), L 0.35) above (pad row H); the output inverter ends the block;
  - the carry-in block: footer, CIN, and X0's precharge pfet above the footer; its nfet piece runs on
    into bit 0 (X0 is the contact between CIN and P0);
  - the pass transistors, CIN and footer 0 are W 0.64 (the strip grows where the pads are on rows
    M/H and steps back to W 0.42 0.25 past Pk's gate, before Gk's row-L pad).

Tracks: CLK on T2 (every CLK pad, row M); each carry node on T1: its contact after Pk, the
precharge/keeper drain column, the inverter pad (row L), and the next block's first contact (X0:
the precharge drain column and its contact); C(k+1) on T3 from the keeper pad (row H) to the output
column.  Landings on neighbouring tracks are kept 0.395 apart in x.  Pins: Gk pads exactly on site
centres, their li1 run down over the gate to 0.255 (T1 covers the pad; the router lands below
it), Pk, CIN and CLK with li1 flags above their pads, Ck flags into the break after the column.
"""

from ecdora.config import template
from ecdora.layout import Rules, site_centre_in

R = Rules(template()["rules"])
SITE = template()["row"]["site_um"]
C = R.contact       # gate centre to contact centre
G = R.li_pass       # gate (pad) centre to a contact whose li1 column passes the pad
D = 0.395           # neighbouring-track landings, diagonally
NARROW_W = 0.42
WIDE_TOP = 0.875    # W 0.64 nfets
FLAG_TOP = 1.94
LI_HALF = R["li.1"] / 2                     # half an li1 width
LICON_LI = R["licon.1"] / 2 + R["li.5"]     # a licon's centre to the end of its li1
GATE_HALF = R["poly.1a"] / 2                # half a gate line


def on_site(x, lo, hi):
    """Smallest x' >= x with a site centre in [x' + lo, x' + hi]."""
    k = 0
    while (k + 0.5) * SITE < x + lo - 1e-9:
        k += 1
    sc = (k + 0.5) * SITE
    return round(x if sc <= x + hi + 1e-9 else sc - hi, 3)



def create_layout(Cell, name):
    # ---- x plan ---------------------------------------------------------------------------------
    x = {"b0": 0.34}
    x["b1"] = x["b0"] + C                              # CLK (footer 0 / X0 precharge)
    x["b2"] = x["b1"] + D                              # X0 precharge drain; F0 below
    x["b3"] = on_site(x["b2"] + G, 0, 0)               # CIN, pad row H on a site centre
    blocks = []
    a0 = x["b3"] + C                                   # X0
    for k in range(4):
        b = {"a0": a0}
        b["a1"] = a0 + C if k else x["b3"] + R.pad_pitch      # Pk, pad row H (0.48 from CIN's row-H pad)
        b["a2"] = b["a1"] + C                          # NC(k+1) / VPWR
        b["a3"] = on_site(b["a2"] + 0.385, 0, 0)       # Gk (pad row L on a site) / keeper
        b["a4"] = b["a3"] + G                          # F / NC(k+1) precharge drain
        b["a5"] = b["a4"] + D                          # CLK
        b["a6"] = b["a5"] + 0.39                       # GND / VPWR (inverter pad 0.48 from CLK's)
        b["a7"] = b["a6"] + C                          # inverter (pad row L, 0.125 left)
        b["a8"] = on_site(b["a7"] + C, 0, 0.115)       # C(k+1)
        blocks.append(b)
        a0 = b["a8"] + R.strip_gap
    sites = int(-(-(blocks[-1]["a8"] + R.diff_end + 0.2) // SITE))

    c = Cell(name, sites=sites)
    c.xplan = {**x, **{f"{key}_{k}": v for k, b in enumerate(blocks) for key, v in b.items()}}
    y = c.plan["poly_rows"]
    tr = c.plan["tracks"]
    ndiff, pdiff = c.plan["ndiff"], c.plan["pdiff"]
    top = pdiff[1]
    yn = top - NARROW_W / 2
    nb = ndiff[0] - c.rules["poly.8"]

    def narrow_sd(xc, to):
        c.box("licon1", xc, yn, R["licon.1"], R["licon.1"])
        if to == "rail":
            c.li(xc - LI_HALF, yn - LICON_LI, xc + LI_HALF, c.height)
        else:
            c.li_column(xc, tr[to] - LI_HALF, yn + LICON_LI, (tr[to],))

    # ---- carry-in block -------------------------------------------------------------------------
    c.strip("n", x["b0"] - R.diff_end, blocks[0]["a8"] + R.diff_end)
    c.rect("diff", x["b0"] - R.diff_end, ndiff[0], blocks[0]["a2"] + 0.11, WIDE_TOP)
    c.rect("diff", x["b0"] - R.diff_end, top - NARROW_W, x["b2"] + R.diff_end, top)
    c.gate(x["b1"])
    c.poly(x["b3"] - GATE_HALF, nb, x["b3"] + GATE_HALF, y["H"])
    c.sd("n", x["b0"], to="rail")                      # GND of footer 0
    # the carry-in footer's VGND contact for tests/faults.py: its licon
    lc, nl = c.rules["licon.1"] / 2, c.plan["nlicon"]
    c.mark("footer_contact", x["b0"] - lc, nl[0], x["b0"] + lc, nl[1])
    narrow_sd(x["b0"], "rail")                         # VPWR
    narrow_sd(x["b2"], "T1")                           # X0 precharge drain
    c.poly_contact(x["b1"], "M")                       # CLK on T2
    clk = (0.085, y["M"] + LICON_LI, x["b1"] + 0.14, FLAG_TOP)
    c.li(*clk)
    c.pin("CLK", *clk)
    c.poly_contact(x["b3"], "H", mcon=False)           # CIN
    cin = (x["b3"] - LI_HALF, y["H"] + LICON_LI, x["b3"] + LI_HALF, FLAG_TOP)
    c.li(*cin)
    c.pin("CIN", *cin)

    # ---- bit blocks -----------------------------------------------------------------------------
    for k, b in enumerate(blocks):
        nc, cout = f"NC{k + 1}", f"C{k + 1}"
        if k:
            c.strip("n", b["a0"] - R.diff_end, b["a8"] + R.diff_end)
            c.rect("diff", b["a0"] - R.diff_end, ndiff[0], b["a2"] + 0.11, WIDE_TOP)
        step = b["a5"] + GATE_HALF + R["poly.4"]      # poly.4 from the CLK gate
        c.rect("diff", b["a2"] - R.diff_end, top - NARROW_W, step, top)      # keeper + precharge
        c.rect("diff", step, pdiff[0], b["a8"] + R.diff_end, top)             # inverter pfet, W 0.58
        # gates
        c.poly(b["a1"] - GATE_HALF, nb, b["a1"] + GATE_HALF, y["H"])            # Pk
        c.gate(b["a3"], part="n")                                        # Gk
        c.poly(b["a3"] - 0.175, y["H"] - R.pad[1] / 2, b["a3"] + 0.175, top + c.rules["poly.8"])  # keeper
        if k == 0:      # NC1's keeper for tests/faults.py: its channel (L 0.35) and 0.025 either side
            c.mark("keeper", b["a3"] - 0.2, top - NARROW_W, b["a3"] + 0.2, top)
        c.gate(b["a5"])                                                  # CLK
        c.gate(b["a7"])                                                  # inverter
        # contacts
        c.sd("n", b["a0"])
        c.li_column(b["a0"], 0.255, tr["T1"] + LI_HALF, (tr["T1"],))                   # X0 / NC(k)
        c.sd("n", b["a2"])
        c.li_column(b["a2"], 0.255, tr["T1"] + LI_HALF, (tr["T1"],))                   # NC(k+1)
        narrow_sd(b["a2"], "rail")                                       # VPWR (keeper source)
        narrow_sd(b["a4"], "T1")                                         # NC(k+1): precharge/keeper drain
        c.sd("n", b["a6"], to="rail")
        c.sd("p", b["a6"], to="rail")
        c.sd("n", b["a8"])
        c.sd("p", b["a8"])
        c.li_column(b["a8"], 0.255, 2.25, (tr["T3"],))                               # C(k+1)
        flag = (b["a8"] - LI_HALF, 0.255, b["a8"] + 0.2, 2.25)
        c.li(*flag)
        c.pin(cout, *flag)
        # pads
        c.poly_contact(b["a1"], "H", mcon=False)                         # Pk and its flag
        left = x["b3"] + 0.255 if k == 0 else b["a1"] - 0.405
        sc = site_centre_in(left, b["a1"] + 0.345)
        pf = (max(left, min(sc - 0.1, b["a1"] - LI_HALF)), y["H"] + LICON_LI,
              min(b["a1"] + 0.345, max(sc + 0.1, b["a1"] + LI_HALF)), FLAG_TOP)
        c.li(*pf)
        c.pin(f"P{k}", *pf)
        c.poly_contact(b["a3"], "L", mcon=False)                         # Gk, li1 down over its gate
        gk = (b["a3"] - LI_HALF, 0.255, b["a3"] + LI_HALF, y["L"] + LICON_LI)  # (T1's met1 covers the pad)
        c.li(*gk)
        c.pin(f"G{k}", *gk)
        c.poly_contact(b["a3"], "H")                                     # keeper, C(k+1) on T3
        c.track("T3", b["a3"], b["a8"])
        c.poly_contact(b["a5"], "M")                                     # CLK on T2
        pI = b["a7"] - 0.125
        c.poly_contact(pI, "L", gate_x=b["a7"])                          # inverter, NC(k+1) on T1
        end = blocks[k + 1]["a0"] if k < 3 else pI
        c.track("T1", b["a2"], end)
    c.track("T1", x["b2"], blocks[0]["a0"])                              # X0
    c.track("T2", x["b1"], blocks[-1]["a5"])                             # CLK
    return c
