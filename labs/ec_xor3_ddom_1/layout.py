"""Reference layout of ec_xor3_ddom_1: dual-rail footed domino XOR3 / XNOR3.
Every coordinate is written out in this file; no placer or router made it.

One nfet strip (three pieces) and two pfet pieces, left to right:

  nfet  NC0 [BN] NS0 [AN] DXN [A] NS1 [AN] DX [A] NS0 [B] NC1 [BN] NS1 [B] NC0 [CINN] F2 [CLK] GND
        [CLK] F1 [CIN] NC1  |  GND [DX] X  |  XN [DXN] GND
  pfet                                          DXN [CLK] VPWR [CLK] DX [X] VPWR ... [DX] X
                                                |  XN [DXN] VPWR [XN] DXN

The tree strip is one Euler path through the shared A/B/CIN network (two footers, so F1 and F2
are plain diffusion without contacts); the two CLK columns are footer below and precharge above;
the keepers (L 0.25) are the p halves of the CIN column and a p-only gate at the right end.

Every gate of the tree is 0.34 from its contacts (0.43 between the AN pad at g3 and the DX
contact), so an li1 column can rise from any contact past the pads of its neighbours; li1 runs
vertically, met1 horizontally on six tracks where no pfet is above (N1, T1, T2, T3 and U1 = 1.905,
U2 = 2.23; pitch 0.325 so that mcon landings clear the next track):

  N1  NS0 (c1..c5), NC1 (c6..c12)          T1  DXN (c2 .. precharge drain .. inverter pad .. keeper drain)
  T2  AN (g1..g3 pads, row M), DX (c4 .. precharge drain .. inverter pad, row M)
  T3  NS1 (c3..c7); X (keeper pad, row H .. X column); XN (XN column .. keeper pad, row H)
  U1  BN (pads on row H with li1 up to U1)  U2  NC0 (c0..c8)

A and B need no metal: their two gates each reach y 2.175 and are joined by a poly bar at y 2.10
over the short gate between them (AN's pad is on row M, BN's on row H). Pins: A on a row-H pad of
g2 with li1 left to a site centre (T3 is free there); B, CINN, CIN on row-M pads with li1 flags
up to PIN_TOP, so that a router's mcon landing fits above T2 (no U1/U2/T3 over them); AN and BN
as li1 flags above their pads; CLK on its bar's contact; X and XN flags into the break between
the two output columns. Gates that carry a pin are shifted onto the site grid (the spacing before
them grows).
"""

from ecdora.config import template
from ecdora.layout import Rules, site_centre_in

R = Rules(template()["rules"])
SITE = template()["row"]["site_um"]
G = R.li_pass       # gate (pad) centre to a contact whose li1 column passes the pad
D = 0.395           # the same where mcon landings on neighbouring tracks meet diagonally
C = R.contact       # gate centre to contact centre, minimum
LANDINGS = R["mcon.1"] + 2 * R["met1.5"] + R["met1.2"]   # mcons whose met1 landings stand side by side on one track
END = R.diff_end                            # contact centre to the end of its strip
LI_HALF = R["li.1"] / 2                     # half an li1 width
LICON_LI = R["licon.1"] / 2 + R["li.5"]     # a licon's centre to the end of its li1
GATE_HALF = R["poly.1a"] / 2                # half a gate line (and of a poly bar)
M1_HALF = R["met1.1"] / 2                   # half a met1 wire
NARROW_W = 0.42     # precharge and keeper pfets: the top 0.42 um of the pfet strip
INV_W = 0.90        # output inverter pfets
TREE_TOP = 0.885    # the tree's nfet strip grows to W 0.65 (no row-L pads above it)
CLK_BAR = 1.745     # the clock's poly bar between row H and the narrow precharge pfets
U1, U2 = 1.905, 2.23
U2_MCON = 2.225     # U2's mcons sit 0.005 low: their landing stays 0.14 from the VPWR rail
BAR_Y = 2.10        # poly bars of A and B
CLK_Y = 2.53        # the clock's poly line over the tree, to the internal precharge pfets
PIN_TOP = 1.79      # top of the B, CINN, CIN pin flags: an mcon landing fits 0.14 above T2


def on_site(x, lo, hi):
    """Smallest x' >= x such that a site centre lies in [x' + lo, x' + hi]."""
    k = 0
    while True:
        sc = (k + 0.5) * SITE
        if sc >= x + lo - 1e-9:
            if sc <= x + hi + 1e-9:
                return round(x, 3)
            return round(sc - hi, 3)
        k += 1



def create_layout(Cell, name):
    # ---- x plan ---------------------------------------------------------------------------------
    x = {}
    x["c0"] = 0.34
    x["g0"] = on_site(x["c0"] + D, 0.0, 0.34)              # BN flag right of its pad
    x["c1"] = x["g0"] + G
    x["g1"] = x["c1"] + G
    x["c2"] = x["g1"] + D
    x["g2"] = x["c2"] + G
    x["c3"] = x["g2"] + G
    x["g3"] = x["c3"] + D
    x["c4"] = x["g3"] + LANDINGS
    x["g4"] = on_site(x["c4"] + G, 0.0, 0.0)               # on a site: keeps B's pin landing clear of c7's
    x["c5"] = x["g4"] + G                                  # NS0, the precharge patch above it
    x["g5"] = x["c5"] + 1.16
    x["c6"] = x["g5"] + G
    x["g6"] = x["c6"] + G
    x["c7"] = x["g6"] + D
    x["g7"] = on_site(x["c7"] + G, 0.0, 0.0)               # B pad exactly on a site centre
    x["c8"] = x["g7"] + G
    x["g8"] = on_site(x["c8"] + G, 0, 0)                  # CINN pad exactly on a site centre
    x["q9"] = x["g8"] + G                                  # DXN precharge drain
    x["c10"] = on_site(x["q9"] + C + C, -0.08, 0.08)        # CLK pad, nearly on a site centre
    x["g9"] = x["c10"] - C
    x["g10"] = x["c10"] + C
    x["q11"] = x["g10"] + C                                # DX precharge drain
    x["g11"] = on_site(x["q11"] + G, 0, 0)                 # CIN (n only), pad exactly on a site centre
    x["c12"] = x["g11"] + G                                # NC1
    x["qa"] = x["c12"]                                     # DX: the X keeper's drain
    x["kx"] = x["qa"] + D                                  # X keeper (L 0.25), p only
    x["o1"] = x["kx"] + 0.265                              # GND / VPWR of the X inverter
    x["h0"] = x["o1"] + C                                  # X inverter gate (DX)
    x["o2"] = on_site(x["h0"] + D, 0.0, 0.13)             # X column
    x["o3"] = on_site(x["o2"] + 0.60, -0.13, 0.0)           # XN column
    x["h1"] = x["o3"] + G                                  # XN inverter gate (DXN)
    x["o4"] = x["h1"] + C                                  # GND / VPWR
    x["k2"] = x["o4"] + 0.265                              # XN keeper (L 0.25), p only
    x["q16"] = x["k2"] + G                                 # its drain, DXN
    width_um = x["q16"] + END + 0.2
    sites = int(-(-width_um // SITE))

    c = Cell(name, sites=sites)
    c.xplan = x                                            # (read by the notes, not by the checks)
    y = c.plan["poly_rows"]
    tr = dict(c.plan["tracks"], U1=U1, U2=U2)
    ndiff, pdiff = c.plan["ndiff"], c.plan["pdiff"]
    top = pdiff[1]

    def track(name_, x0, x1):
        yy = tr[name_]
        c.met1(min(x0, x1), yy - M1_HALF, max(x0, x1), yy + M1_HALF)

    # ---- diffusion ----------------------------------------------------------------------------------
    c.strip("n", x["c0"] - END, x["c12"] + END, inner=TREE_TOP)   # the tree, W 0.65
    c.strip("n", x["o1"] - END, x["o2"] + END)
    c.strip("n", x["o3"] - END, x["o4"] + END)
    c.rect("diff", x["q9"] - END, top - NARROW_W, x["q11"] + END, top)   # precharge pfets
    step1 = x["kx"] + 0.125 + R["poly.4"]                      # narrow -> full width after the keeper
    c.rect("diff", x["qa"] - END, top - NARROW_W, step1, top)
    c.rect("diff", step1, pdiff[0], x["o2"] + END, top)
    step2 = x["h1"] + GATE_HALF + R["poly.4"]    # poly.4 from the inverter gate
    c.rect("diff", x["o3"] - END, pdiff[0], step2, top)
    # the output inverters' pfets grow to W 0.90 towards the middle (clear of their pads)
    c.rect("diff", x["kx"] + 0.32, top - INV_W, x["o2"] + END, top)
    c.rect("diff", x["o3"] - END, top - INV_W, step2, top)
    c.rect("diff", step2, top - NARROW_W, x["q16"] + END, top)

    # ---- gates ----------------------------------------------------------------------------------
    nb = ndiff[0] - c.rules["poly.8"]
    for g in ("g2", "g4", "g5", "g7"):                     # A and B: up to their bars
        c.poly(x[g] - GATE_HALF, nb, x[g] + GATE_HALF, BAR_Y + GATE_HALF)
    for a, b in (("g2", "g4"), ("g5", "g7")):
        c.poly(x[a] - GATE_HALF, BAR_Y - GATE_HALF, x[b] + GATE_HALF, BAR_Y + GATE_HALF)
    c.poly(x["g0"] - GATE_HALF, nb, x["g0"] + GATE_HALF, y["H"])     # BN (pad row H)
    c.poly(x["g6"] - GATE_HALF, nb, x["g6"] + GATE_HALF, y["H"])
    c.poly(x["g1"] - GATE_HALF, nb, x["g1"] + GATE_HALF, y["M"])     # AN (pad row M)
    c.poly(x["g3"] - GATE_HALF, nb, x["g3"] + GATE_HALF, y["M"])
    c.poly(x["g8"] - GATE_HALF, nb, x["g8"] + GATE_HALF, y["M"])    # CINN (pad row M)
    c.poly(x["g11"] - GATE_HALF, nb, x["g11"] + GATE_HALF, y["M"])  # CIN (pad row M)
    c.gate(x["g9"])                                          # CLK: footer + precharge
    c.gate(x["g10"])
    c.gate(x["h0"])
    c.gate(x["h1"])
    pad_bottom = y["H"] - R.pad[1] / 2
    for k in ("kx", "k2"):                                   # keepers, L 0.25, p only
        c.poly(x[k] - 0.125, pad_bottom, x[k] + 0.125, top + c.rules["poly.8"])
    # the X keeper for tests/faults.py: its channel (L 0.25) and 0.05 of diffusion either side,
    # across its narrow strip
    c.mark("keeper", x["kx"] - 0.175, top - NARROW_W, x["kx"] + 0.175, top)

    # ---- internal precharge patch above c5: NS0 [CLK] VPWR [CLK] NS1 ------------------------------
    pa, pv, pb, pn = x["c5"] + C, x["c5"] + 2 * C, x["c5"] + 3 * C, x["c5"] + 4 * C
    patch = (1.905, 2.325)
    c.rect("diff", x["c5"] - END, patch[0], pn + END, patch[1])
    pyc = sum(patch) / 2
    for xc in (x["c5"], pv, pn):
        c.box("licon1", xc, pyc, R["licon.1"], R["licon.1"])
    for g in (pa, pb):
        c.poly(g - GATE_HALF, patch[0] - c.rules["poly.8"], g + GATE_HALF, CLK_Y + GATE_HALF)
    c.poly(pa - GATE_HALF, CLK_Y - GATE_HALF, x["g8"] + GATE_HALF, CLK_Y + GATE_HALF)      # CLK line
    c.poly(x["g8"] - GATE_HALF, CLK_BAR - GATE_HALF, x["g8"] + GATE_HALF, CLK_Y + GATE_HALF)  # down to the bar
    c.li(pv - LI_HALF, pyc - LICON_LI, pv + LI_HALF, c.height)                      # VPWR
    c.li_column(pn, tr["T3"] - LI_HALF, pyc + LICON_LI, (tr["T3"],))                       # NS1

    # ---- tree contacts --------------------------------------------------------------------------
    c.sd("n", x["c1"], to="N1")                             # NS0
    c.sd("n", x["c5"], to="N1", li_top=pyc + LICON_LI)        # NS0, up to the patch
    track("N1", x["c1"], x["c5"])
    c.sd("n", x["c6"], to="N1")                             # NC1
    c.sd("n", x["c12"], to="N1")
    track("N1", x["c6"], x["c12"])
    for k in ("c0", "c8"):                                   # NC0 on U2
        c.sd("n", x[k])
        c.li_column(x[k], 0.255, U2_MCON + LI_HALF)
        c.via(x[k], U2_MCON)
    track("U2", x["c0"], x["c8"])
    for k in ("c3", "c7"):                                   # NS1 on T3
        c.sd("n", x[k])
        c.li_column(x[k], 0.255, tr["T3"] + LI_HALF, (tr["T3"],))
    track("T3", x["c3"], x["c7"])                           # (passes the patch's NS1 contact)
    c.sd("n", x["c2"])                                       # DXN on T1
    c.li_column(x["c2"], 0.255, tr["T1"] + LI_HALF, (tr["T1"],))
    c.sd("n", x["c4"])                                       # DX on T2
    c.li_column(x["c4"], 0.255, tr["T2"] + LI_HALF, (tr["T2"],))

    # ---- inputs ---------------------------------------------------------------------------------
    for g in ("g1", "g3"):                                   # AN, row M on T2
        c.poly_contact(x[g], "M")
    track("T2", x["g1"], x["g3"])
    for g in ("g0", "g6"):                                   # BN, row H with li1 up to U1
        c.poly_contact(x[g], "H", mcon=False)
        c.li_column(x[g], y["H"], U1 + LI_HALF, (tr["U1"],))
    track("U1", x["g0"], x["g6"])
    sc = site_centre_in(x["g1"] - LI_HALF, x["g1"] + 0.765)        # AN flag above its pad
    an = (x["g1"] - LI_HALF, y["M"], max(x["g1"] + LI_HALF, sc + LI_HALF), 1.95)
    c.li(*an)
    c.pin("AN", *an)
    bn = (x["g0"] - LI_HALF, y["H"] - LICON_LI, x["g1"] - 0.255, U1 + LI_HALF)   # BN flag right of its column
    c.li(*bn)
    c.pin("BN", *bn)
    # A: pad on row H of g2, where T3 is free (NS1 starts at c3); its li1 reaches left past a
    # site centre, so a router's mcon landing fits between T2 and U1 clear of c3's landing
    c.poly_contact(x["g2"], "H", mcon=False)
    a_pin = (x["c2"] - 0.02, y["H"] - LICON_LI, x["g2"] + LI_HALF, y["H"] + LICON_LI)
    site_centre_in(a_pin[0], a_pin[2])
    c.li(*a_pin)
    c.pin("A", *a_pin)
    # B, CINN, CIN: pads on site centres, row M, with li1 up to PIN_TOP past T2 (no met1 above
    # them up to U2 / the rail there), room for a router's mcon landing
    for g, net in (("g7", "B"), ("g8", "CINN"), ("g11", "CIN")):
        c.poly_contact(x[g], "M", mcon=False)
        flag = (x[g] - LI_HALF, y["M"] - LICON_LI, x[g] + LI_HALF, PIN_TOP)
        c.li(*flag)
        c.pin(net, *flag)
    # CLK: a poly bar above row H from the CINN column to the second CLK gate, 0.27 tall between
    # the two CLK gates, with its contact (rotated pad, own npc) there
    c.poly(x["g8"] - GATE_HALF, CLK_BAR - GATE_HALF, x["g10"] + GATE_HALF, CLK_BAR + GATE_HALF)
    c.poly(x["g9"] - GATE_HALF, CLK_BAR - R.pad[0] / 2, x["g10"] + GATE_HALF, CLK_BAR + R.pad[0] / 2)
    c.box("licon1", x["c10"], CLK_BAR, R["licon.1"], R["licon.1"])
    npc = R["licon.1"] + 2 * R["licon.15"]                  # npc around a poly licon (licon.15)
    c.box("npc", x["c10"], CLK_BAR, npc, npc)
    clk = (x["c10"] - LICON_LI, CLK_BAR - LI_HALF, x["c10"] + LICON_LI, CLK_BAR + LI_HALF)
    c.li(*clk)
    c.pin("CLK", *clk)

    # ---- clocked part: footers' source, precharge and keeper pfets -------------------------------
    c.sd("n", x["c10"], to="rail")                           # GND of both footers
    # the footers' shared VGND contact for tests/faults.py: its licon
    lc, nl = c.rules["licon.1"] / 2, c.plan["nlicon"]
    c.mark("footer_contact", x["c10"] - lc, nl[0], x["c10"] + lc, nl[1])

    def narrow_sd(xc, to):
        yc = top - NARROW_W / 2
        c.box("licon1", xc, yc, R["licon.1"], R["licon.1"])
        if to == "rail":
            c.li(xc - LI_HALF, yc - LICON_LI, xc + LI_HALF, c.height)
        else:
            c.li_column(xc, tr[to] - LI_HALF, yc + LICON_LI, (tr[to],))

    narrow_sd(x["q9"], "T1")                                 # DXN
    narrow_sd(x["c10"], "rail")                              # VPWR
    narrow_sd(x["q11"], "T2")                                # DX
    narrow_sd(x["qa"], "T2")                                 # DX, the X keeper's drain
    c.poly_contact(x["kx"], "H")                             # X keeper pad on T3
    narrow_sd(x["o1"], "rail")                               # VPWR, licon on the step

    # ---- output inverters ---------------------------------------------------------------------------
    c.sd("n", x["o1"], to="rail")
    c.poly_contact(x["h0"], "M")                             # DX on T2
    track("T2", x["c4"], x["h0"])
    for k in ("o2", "o3"):                                   # X and XN columns
        c.sd("n", x[k])
        c.sd("p", x[k])
        c.li_column(x[k], 0.255, 2.25, (tr["T3"],))
    track("T3", x["kx"], x["o2"])
    x_flag = (x["o2"] - LI_HALF, 0.255, x["o2"] + 0.215, 2.25)
    xn_flag = (x["o3"] - 0.215, 0.255, x["o3"] + LI_HALF, 2.25)
    c.li(*x_flag)
    c.li(*xn_flag)
    c.pin("X", *x_flag)
    c.pin("XN", *xn_flag)
    c.poly_contact(x["h1"], "L")                             # DXN on T1
    c.sd("n", x["o4"], to="rail")
    narrow_sd(x["o4"], "rail")                               # VPWR, licon on the step
    c.poly_contact(x["k2"], "H")                             # XN keeper pad on T3
    track("T3", x["o3"], x["k2"])
    narrow_sd(x["q16"], "T1")                                # DXN
    track("T1", x["c2"], x["q16"])
    return c
