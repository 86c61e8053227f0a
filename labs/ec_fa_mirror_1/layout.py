"""Reference layout of ec_fa_mirror_1: the 28T mirror adder.
Every coordinate is written out in this file; no placer or router made it.

Three diffusion chains share one nfet strip and one pfet strip (x in um, left to right):

  chain 1  n2 [B] gnd [A] n2 [CIN] COB [A] n1 [B] gnd [COB] COUT   carry network + COUT inverter
  hub      poly bridge COB(inverter) -- COB(sum gate), reached from COB's column on N1
  chain 2  SB [COB] n5 [CIN] gnd [B] n5 [A] gnd [CIN] n4 [B] n3 [A] SB   sum network
  chain 3  gnd [SB] SUM                                                  SUM inverter

Inputs run on met1 tracks over their poly-contact rows: A on T1 (row L), CIN on T2 (row M),
B on T3 (row H). N1/P1 carry the local nets n2/p2, p5, COB and SB; n5 hops over its ground
contact on li1. P1 stays free over the COUT column so that a router reaches COUT on met1 there.
"""

PITCH_LH = 0.46   # neighbouring pads on rows L and H clear each other vertically
PITCH_M = 0.48    # a pad on row M beside one on L or H needs the full poly space
CONTACT = 0.215   # gate centre to diffusion-contact centre
EDGE_LI = 0.34    # gate centre to an li1 column that passes its neighbour's pad
SUM_N_TOP = 0.965     # SUM inverter nfet W 0.73: 0.34 below the nwell
SUM_P_BOTTOM = 1.485  # SUM inverter pfet W 1.00: 0.18 inside the nwell


def mid(a, b):
    return (a + b) / 2


def create_layout(Cell, name):
    c = Cell(name, sites=20)

    # ---- chain 1: carry network and COUT inverter -------------------------------------------
    d0 = 0.30
    g1 = d0 + CONTACT            # B
    g2 = g1 + PITCH_LH           # A
    g3 = g2 + PITCH_M            # CIN
    g4 = g3 + 2 * EDGE_LI        # A: the COB column between CIN and A clears both pads
    g5 = g4 + PITCH_LH           # B
    g6 = g5 + PITCH_LH           # COB (COUT inverter, no contact of its own)
    d1, d2, d3, d4, d5 = mid(g1, g2), mid(g2, g3), mid(g3, g4), mid(g4, g5), mid(g5, g6)
    d6 = g6 + CONTACT            # COUT
    for kind in "np":
        c.strip(kind, d0 - 0.145, d6 + 0.145)
    for g in (g1, g2, g3, g4, g5, g6):
        c.gate(g)
    c.sd("n", d0, to="N1"); c.sd("p", d0, to="P1")        # n2 / p2
    c.sd("n", d1, to="rail"); c.sd("p", d1, to="rail")
    c.sd("n", d2, to="N1"); c.sd("p", d2, to="P1")        # n2 / p2
    c.sd("n", d3, to="N1"); c.sd("p", d3)                 # COB
    c.li_wire(d3, 0.34, d3, 2.165)                          # COB column: nfet and pfet drains
    c.sd("n", d5, to="rail"); c.sd("p", d5, to="rail")
    c.sd("n", d6); c.sd("p", d6)                          # COUT column
    c.li_wire(d6, 0.34, d6, 2.165)                          # COUT column
    c.li(d6, 1.59, 3.535, 2.25)                              # reaches site 7 above the hub's li1
    c.pin("COUT", d6 - 0.085, 1.59, 3.535, 2.25)
    c.track("N1", d0, d2); c.track("P1", d0, d2)

    # ---- hub: COB joins its drains, the inverter gate and the sum-network gate ---------------
    hub = d6 + EDGE_LI
    s0 = hub + 0.43              # chain 2 starts with an SB contact
    g7 = s0 + CONTACT            # COB gate of the sum network
    c.poly_contact(hub, "M", mcon=False)
    c.poly(g6, c.plan["poly_rows"]["M"] - 0.075, g7, c.plan["poly_rows"]["M"] + 0.075)
    c.via(hub, c.plan["tracks"]["N1"])
    c.li_wire(hub, c.plan["tracks"]["N1"], hub, c.plan["poly_rows"]["M"])
    c.track("N1", d3, hub)
    c.via(d6, c.plan["tracks"]["P1"])                       # COUT reachable on met1: P1 is free here
    c.met1(d6 - 0.2, c.plan["tracks"]["P1"] - 0.115, d6 + 0.2, c.plan["tracks"]["P1"] + 0.115)  # met1.6 area

    # ---- chain 2: sum network -----------------------------------------------------------------
    g8 = g7 + PITCH_LH           # CIN
    g9 = g8 + PITCH_M            # B
    g10 = g9 + PITCH_LH          # A (pad moved right, clear of the n5 hop)
    a10 = g10 + 0.12
    g11 = a10 + PITCH_M          # CIN (its row-M pad clears the moved A pad)
    g12 = g11 + PITCH_M          # B
    g13 = g12 + PITCH_LH         # A
    e1, e2, e3, e4 = mid(g7, g8), mid(g8, g9), mid(g9, g10), mid(g10, g11)
    s7 = g13 + EDGE_LI           # SB
    for kind in "np":
        c.strip(kind, s0 - 0.145, s7 + 0.145)
    for g in (g7, g8, g9, g10, g11, g12, g13):
        c.gate(g)
    c.sd("n", s0); c.sd("p", s0)
    c.li_wire(s0, 0.34, s0, 2.165)                          # SB column, left end
    c.via(s0, c.plan["tracks"]["N1"])
    c.sd("n", e1, li_top=0.87); c.sd("p", e1, to="P1")     # n5 / p5
    c.sd("n", e3, li_top=0.87); c.sd("p", e3, to="P1")
    c.li(e1 - 0.085, 0.70, e3 + 0.085, 0.87)               # n5 hops over the ground contact
    c.track("P1", e1, e3)
    for e in (e2, e4):
        c.box("licon1", e, sum(c.plan["nlicon"]) / 2, 0.17, 0.17)
        c.li(e - 0.165, 0.0, e + 0.165, c.plan["nlicon"][1])
        c.sd("p", e, to="rail")
    c.sd("n", s7); c.sd("p", s7)
    c.li_wire(s7, 0.34, s7, 2.165)                          # SB column, right end
    c.via(s7, c.plan["tracks"]["N1"])
    c.track("N1", s0, s7)

    # ---- chain 3: SUM inverter, its gate bridged back to the SB column ------------------------
    pc = g13 + PITCH_M           # row-M poly contact, clear of the row-L pad of g13
    t0 = s7 + 0.145 + 0.27 + 0.145
    g14 = t0 + CONTACT
    t1 = g14 + CONTACT
    c.strip("n", t0 - 0.145, t1 + 0.145, inner=SUM_N_TOP)
    c.strip("p", t0 - 0.145, t1 + 0.145, inner=SUM_P_BOTTOM)
    c.gate(g14)
    c.no_npc(t0 - 0.175, c.width)
    c.poly_contact(pc, "M", gate_x=g14, mcon=False)
    c.li(s7 - 0.085, 1.09, pc + 0.085, 1.42)
    c.sd("n", t0, to="rail", licons=2); c.sd("p", t0, to="rail", licons=2)
    c.sd("n", t1, licons=2); c.sd("p", t1, licons=2)
    sum_right = c.width - 0.085
    c.li(t1 - 0.085, 0.255, sum_right, 2.25)
    c.pin("SUM", t1 - 0.085, 0.255, sum_right, 2.25)

    # ---- inputs: poly contacts on their rows, met1 along their tracks --------------------------
    rows = {"A": ("L", "T1"), "CIN": ("M", "T2"), "B": ("H", "T3")}
    pads = {"A": [g2, g4, a10, g13], "CIN": [g3, g8, g11], "B": [g1, g5, g9, g12]}
    gates = {a10: g10}
    for net, xs in pads.items():
        row, track = rows[net]
        for x in xs:
            c.poly_contact(x, row, gate_x=gates.get(x, x))
        c.track(track, min(xs), max(xs))
    y = c.plan["poly_rows"]
    c.li(0.605, y["L"] - 0.165, g2 + 0.085, y["L"] + 0.165)           # A pin reaches site 1
    c.pin("A", 0.605, y["L"] - 0.165, g2 + 0.085, y["L"] + 0.165)
    c.li(2.445, y["H"] - 0.165, g5 + 0.085, y["H"] + 0.165)           # B pin reaches site 5
    c.pin("B", 2.445, y["H"] - 0.165, g5 + 0.085, y["H"] + 0.165)
    c.li(g8 - 0.085, y["M"] - 0.165, 4.915, y["M"] + 0.165)           # CIN pin reaches site 10
    c.pin("CIN", g8 - 0.085, y["M"] - 0.165, 4.915, y["M"] + 0.165)
    return c
