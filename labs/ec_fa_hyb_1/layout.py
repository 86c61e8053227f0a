"""Layout of ec_fa_hyb_1: the hybrid adder (SEMI XOR/XNOR SUM' network, restorer, static carry).

Chains on the nfet (n) and pfet (p) strips, left to right; [g] is a gate, a bare name a diffusion:

  carry  n: n2 [B] gnd [A] n2 [CIN] COB [A] n1 [B] gnd [COB] COUT      mirror carry + COUT inverter
         p: p2 [B] vdd [A] p2 [CIN] COB [A] p1 [B] vdd [COB] COUT
  hub    COB: N1 from the carry's COB column meets the hub; a row-M poly bar brings the COUT gate.
  main   n: CB [CIN] gnd [CIN] r2 [COB] SB [XN] CB'~~~~~~CB' | SB' [CB] XN [A] Bd
         p: CB [CIN] vdd [CIN] r1 [COB] SB [B]  r3 [A] CB' [X] SB' [CB] X  [A] Bd
  mini   n: XN' [B] Ad      p: X' [B] Ad                                 the second SEMI device
  inv    n: gnd [SB] SUM    p: vdd [SB] SUM                              SUM output inverter

In main, column c1 is a split gate (XN on the nfet, B on the pfet), c2 (A) and c3 (X) are
pfet-only gates: under c2 the nfet CB' diffusion runs on, under c3 the nfet strip has a gap.

Tracks (met1):  N1: n2 | COB (carry -> hub -> COB gate) | XN (c1 -> XN -> XN')
                P1: p2 | CB (CB -> CB') | X (c3 -> X -> X')
COB's n and p drains meet in an li column in the carry, so P1 stays free over the COUT column: a
router reaches the li1-only COUT pin there with an mcon and a met1 pad between T3 and VPWR.
                T1: A everywhere   T2: CIN (carry -> CIN pad) | SB (SB -> SB' -> inverter pad)
                T3: B everywhere
Poly bars: COB from the COUT gate to the hub (row M); CB from the CB' column to the mux gate
c4 (low, y 1.035, under the pfet-only gate c3).  li columns join the n and p contacts of COB,
CB, SB, CB', SB', Bd, Ad, COUT and SUM; XN, X and COB gates reach N1/P1 by li over their own gate.
Sizes: all W 0.42 / 0.58 except MN11 (W 0.53: its strip grows under the raised XN pad) and the
SUM inverter pfet (W 1.00, strip grown down, npc kept off it; its pad sits in the gap before it).  24 sites: 16 gate columns, 3 diffusion breaks and 9 li columns that cross the middle.
"""

from ecdora.config import template
from ecdora.layout import Rules

R = Rules(template()["rules"])
PITCH_LH = 0.46   # neighbouring pads on rows L and H
PITCH_M = R.pad_pitch    # a pad on row M beside one on L or H
CONTACT = R.contact      # gate centre to diffusion-contact centre
EDGE_LI = R.li_pass      # gate centre to an li column that passes its pad
SUM_P_BOTTOM = 1.485  # SUM inverter pfet W 1.00 (its nfet stays W 0.42: a high trip point for
                      # the slow falling SUM' of state 111)
MN11_TOP = 0.765      # MN11 (CB'-passing nfet) W 0.53: its strip stops 0.19 below the licon of...
XN_PAD_Y = 1.04       # ...the XN pad, raised to 0.21 below the row-H pad of the same column
END = 0.125       # contact centre to the end of its strip (licon 0.085 + diff enclosure 0.04)
GAP = 2 * END + R["difftap.3"]   # contact to contact across a diffusion break (END + 0.27 + END)
CB_BAR_Y = 1.035  # the low CB poly bar: its pad stays 0.21 below the row-H pad of c3
LI_HALF = R["li.1"] / 2                     # half an li1 width
LICON_LI = R["licon.1"] / 2 + R["li.5"]     # a licon's centre to the end of its li1
GATE_HALF = R["poly.1a"] / 2                # half a gate line (and of a poly bar)


def mid(a, b):
    return (a + b) / 2


def create_layout(Cell, name):
    c = Cell(name, sites=24)
    rows, tracks = c.plan["poly_rows"], c.plan["tracks"]
    L, M, H = rows["L"], rows["M"], rows["H"]
    n1, p1 = tracks["N1"], tracks["P1"]
    pad_half = c.rules["licon.1"] / 2 + c.rules["licon.8a"]
    ptop = c.plan["pdiff"][1] + c.rules["poly.8"]

    def column(x):
        """li column joining the n and p contacts at x."""
        c.li_wire(x, 0.34, x, 2.165)

    def contacts(x, n_to=None, p_to=None):
        c.sd("n", x, to=n_to)
        c.sd("p", x, to=p_to)

    # ---- carry: mirror network and COUT inverter (6 gates) ---------------------------------
    d0 = 0.26                    # strip 0.135 from the cell edge
    g1 = d0 + CONTACT            # B
    g2 = g1 + PITCH_LH           # A
    g3 = g2 + PITCH_M            # CIN
    g4 = g3 + 2 * EDGE_LI        # A: the COB column between CIN and A clears both pads
    g5 = g4 + PITCH_LH           # B
    g6 = g5 + PITCH_LH           # COB (COUT inverter, driven by the bar from the hub)
    d1, d2, d3, d5 = mid(g1, g2), mid(g2, g3), mid(g3, g4), mid(g5, g6)
    d6 = g6 + CONTACT            # COUT
    for kind in "np":
        c.strip(kind, d0 - END, d6 + END)
    for g in (g1, g2, g3, g4, g5, g6):
        c.gate(g)
    contacts(d0, "N1", "P1")                  # n2 / p2
    contacts(d1, "rail", "rail")
    contacts(d2, "N1", "P1")                  # n2 / p2
    contacts(d3, "N1")                        # COB: its drains meet in this column
    column(d3)
    contacts(d5, "rail", "rail")
    contacts(d6)                              # COUT
    column(d6)
    # COUT reaches site 6 over its own gate, between the rail contacts' li at d5 (0.17 clear)
    cout_left = c.site_x(6) - LI_HALF
    cout_y = (c.plan["nlicon"][1] + c.rules["li.5"] + c.rules["li.3"],
              c.plan["plicon"][0] - c.rules["li.5"] - c.rules["li.3"])
    c.li(cout_left, cout_y[0], d6 + LI_HALF, cout_y[1])
    c.pin("COUT", cout_left, cout_y[0], d6 + LI_HALF, cout_y[1])
    c.track("N1", d0, d2)
    c.track("P1", d0, d2)

    # ---- hub: COB's n and p wires meet; the COUT gate comes in on a row-M poly bar ----------
    hub = d6 + EDGE_LI
    c.poly_contact(hub, "M", mcon=False)
    c.poly(g6, M - GATE_HALF, hub, M + GATE_HALF)
    c.via(hub, n1)
    c.li_wire(hub, n1, hub, M)

    # ---- main chain ---------------------------------------------------------------------------
    cb = hub + 0.43              # CB column (P1 via 0.43 from the hub's)
    cin1 = cb + CONTACT          # CIN of the CIN inverter
    rail = cin1 + CONTACT        # shared ground / supply contact
    cin2 = rail + CONTACT        # CIN of the restorer stack
    cob = cin2 + R.pad_gate            # COB of the restorer stack (r1/r2 between, no contact)
    sb = cob + EDGE_LI           # SB column
    c1 = sb + EDGE_LI            # split: XN (nfet) / B (pfet)
    c2 = c1 + PITCH_M + 0.11     # A, pfet only (its pad licon 0.19 from MN11's taller strip)
    cbx = c2 + PITCH_M           # CB' column
    c3 = cbx + 0.43              # X, pfet only (its P1 via 0.43 from CB's)
    sbx = c3 + EDGE_LI           # SB' column
    c4 = sbx + CONTACT           # CB (mux), driven by the low bar from CB'
    xx = c4 + CONTACT            # X / XN
    c5 = xx + CONTACT            # A (SEMI)
    bd = c5 + EDGE_LI            # Bd column
    c.strip("p", cb - END, bd + END)
    c.strip("n", cb - END, cbx + END)
    c.strip("n", sbx - END, bd + END)
    for g in (cin1, cin2, cob, c4, c5):
        c.gate(g)
    c.gate(c1, "n")
    c.gate(c1, "p")
    c.poly(c2 - GATE_HALF, L - pad_half, c2 + GATE_HALF, ptop)     # A: pfet gate down to its row-L pad
    c.gate(c3, "p")

    contacts(cb, p_to="P1")                    # CB
    column(cb)
    contacts(rail, "rail", "rail")
    c.poly(cin1 - GATE_HALF, M - pad_half, cin2 + GATE_HALF, M + pad_half)  # one pad joins both CIN gates
    c.poly_contact(rail, "M")
    c.via(cob, n1)                             # COB pad: li from N1 over its own gate
    c.li(cob - LI_HALF, n1 - LI_HALF, cob + LI_HALF, L)
    c.poly_contact(cob, "L", mcon=False)
    c.track("N1", d3, cob)
    contacts(sb)                               # SB
    column(sb)
    c.rect("diff", c1 - 0.325, c.plan["ndiff"][0], c1 + 0.325, MN11_TOP)   # MN11 W 0.53
    c.poly(c1 - GATE_HALF, L, c1 + GATE_HALF, XN_PAD_Y)
    c.poly_contact(c1, XN_PAD_Y, mcon=False)   # XN pad raised: li down over the nfet gate to N1
    c.li(c1 - LI_HALF, n1 - LI_HALF, c1 + LI_HALF, XN_PAD_Y)
    c.via(c1, n1)
    c.poly_contact(c1 + 0.06, "H", gate_x=c1)  # B pad on T3, nudged clear of SB's T2 via
    c.poly_contact(c2, "L")                    # A pad on T1
    contacts(cbx, p_to="P1")                   # CB'
    column(cbx)
    c.track("P1", cb, cbx)
    c.poly_contact(cbx, CB_BAR_Y, mcon=False)
    c.poly(cbx, CB_BAR_Y - GATE_HALF, c4, CB_BAR_Y + GATE_HALF)
    c.poly_contact(c3, "H", mcon=False)        # X pad: li up over the pfet gate to P1
    c.li(c3 - LI_HALF, H, c3 + LI_HALF, p1 + LI_HALF)
    c.via(c3, p1)
    contacts(sbx)                              # SB'
    column(sbx)
    contacts(xx, "N1", "P1")                   # XN / X
    c.poly_contact(c5, "L")                    # A pad on T1
    contacts(bd)                               # Bd
    column(bd)
    c.via(bd, tracks["T3"])

    # ---- mini chain: X' [B] Ad ------------------------------------------------------------------
    xm = bd + GAP
    c6 = xm + CONTACT
    ad = c6 + CONTACT
    for kind in "np":
        c.strip(kind, xm - END, ad + END)
    c.gate(c6)
    contacts(xm, "N1", "P1")                   # XN' / X'
    c.poly_contact(c6 - 0.125, "H", gate_x=c6)  # B pad moved left, clear of the Ad column
    contacts(ad)
    column(ad)
    c.via(ad, tracks["T1"])
    c.track("N1", c1, xm)
    c.track("P1", c3, xm)

    # ---- SUM inverter: nfet W 0.42, pfet W 1.00 (strip grown down) --------------------------------
    pad7 = ad + 0.40             # row-M pad in the gap: its T2 via clears the Ad column's T1 via
    r0 = pad7 + R["licon.1"] / 2 + R["licon.14"] + END   # pad licon 0.19 from the strip (licon.14)
    g7 = r0 + CONTACT
    s1 = g7 + CONTACT
    c.strip("n", r0 - END, s1 + END)
    c.strip("p", r0 - END, s1 + END, inner=SUM_P_BOTTOM)
    c.gate(g7)
    c.no_npc(r0 - 0.175, c.width)
    c.poly_contact(pad7, "M", gate_x=g7)
    c.sd("n", r0, to="rail")
    c.sd("p", r0, to="rail", licons=2)
    c.sd("n", s1)
    c.sd("p", s1, licons=2)
    sum_right = c.width - 0.085
    c.li(s1 - LI_HALF, 0.255, sum_right, 2.25)
    c.pin("SUM", s1 - LI_HALF, 0.255, sum_right, 2.25)

    # ---- SB: T2 from the SB column through SB' to the inverter pad ------------------------------
    c.via(sb, tracks["T2"])
    c.via(sbx, tracks["T2"])
    c.track("T2", sb, pad7)

    # ---- inputs: carry pads on their rows, tracks to the last user --------------------------------
    c.poly_contact(g1, "H")
    c.poly_contact(g5, "H")
    c.poly_contact(g2, "L")
    c.poly_contact(g4, "L")
    c.poly_contact(g3, "M")
    c.track("T1", g2, ad)
    c.track("T2", g3, rail)
    c.track("T3", g1, c6 - 0.125)
    c.li(0.605, L - LICON_LI, g2 + LI_HALF, L + LICON_LI)           # A pin reaches site 1
    c.pin("A", 0.605, L - LICON_LI, g2 + LI_HALF, L + LICON_LI)
    b_x = sorted((g5, c.site_x(5)))                         # B pin reaches site 5
    c.li(b_x[0] - LI_HALF, H - LICON_LI, b_x[1] + LI_HALF, H + LICON_LI)
    c.pin("B", b_x[0] - LI_HALF, H - LICON_LI, b_x[1] + LI_HALF, H + LICON_LI)
    cin_x = sorted((rail, c.site_x(9)))                     # CIN pin reaches site 9
    c.li(cin_x[0] - LI_HALF, M - LICON_LI, cin_x[1] + LI_HALF, M + LICON_LI)
    c.pin("CIN", cin_x[0] - LI_HALF, M - LICON_LI, cin_x[1] + LI_HALF, M + LICON_LI)
    return c
