"""The mirror full adder at drive k (README.md of this folder): one generator, the drive its parameter.
Every distance comes from the drawing vocabulary (ecdora.layout: Cell.pair, output_stage, Rules),
never typed here; the only numbers are the schematic's device widths.

  chain 1  n2 [B] VGND [A] n2 [CIN] COB [A] n1 [B] VGND, then the COUT inverter in k fingers
           (odd k shares the last VGND contact; even k starts a strip of its own with COUT)
  hub      COB's column reaches, on met1 N1, a poly contact on row M: a poly bar on row M joins
           the COUT fingers' gates and the sum network's COB gate
  chain 2  SB [COB] n5 [CIN] VGND [B] n5 [A] VGND [CIN] n4 [B] n3 [A] SB   (n5 hops over VGND on li1)
  chain 3  the SUM inverter in k fingers on wide strips at the right edge, its gates on a row-M bar
           fed from the SB column

Inputs run on met1 over their poly-contact rows: A on T1 (row L), CIN on T2 (row M), B on T3
(row H); each pin is the li1 pad of one of its poly contacts, widened to a site centre.
"""

import math

from ecdora.edges import setback
from ecdora.layout import GRID, output_stage, site_centre_in

PADS = {"A": "L", "CIN": "M", "B": "H"}
INPUT_TRACKS = {"A": "T1", "CIN": "T2", "B": "T3"}
SUM_W = (0.73, 1.00)     # a SUM inverter finger, nfet and pfet W (the schematic's MN14 / MP14)


def stage(k, inp, out, rail, share):
    """The chain of an inverter of k fingers ending with out; with share, its first contact is the
    rail contact of the chain before it (dropped here), which only an odd k starts with."""
    tokens = output_stage(k, inp, out, rail)
    return tokens[len(rail):].lstrip() if share else tokens


def create_layout(Cell, name, drive):
    c = Cell(name, sites=1)
    r, y, t = c.rules, c.plan["poly_rows"], c.plan["tracks"]
    half_li, half_poly = r.li_half, r["poly.1a"] / 2

    # ---- chain 1: carry network and the COUT inverter ----------------------------------------
    carry_n = "n2 [B] VGND [A] n2 [CIN] COB [A] n1 [B] VGND"
    carry_p = "p2 [B] VPWR [A] p2 [CIN] COB [A] p1 [B] VPWR"
    tracks1 = {"n2": "N1", "p2": "P1", "COB": "N1"}
    x0 = setback("diff") + r.diff_end                    # the first contact, its strip at the edge setback
    if drive % 2:
        ch1 = c.pair(carry_n + " " + stage(drive, "COB", "COUT", "VGND", True),
                     carry_p + " " + stage(drive, "COB", "COUT", "VPWR", True), x0, PADS, tracks1)
        couts, cob_gates, chains1 = ch1.contact_x("COUT"), ch1.gate_x("COB"), [ch1]
    else:
        ch1 = c.pair(carry_n, carry_p, x0, PADS, tracks1)
        out = c.pair(stage(drive, "COB", "COUT", "VGND", False), stage(drive, "COB", "COUT", "VPWR", False),
                     ch1.contacts[-1][1] + r.strip_gap)
        couts, cob_gates, chains1 = out.contact_x("COUT"), out.gate_x("COB"), [ch1, out]
    cob = ch1.contact_x("COB")[0]
    last = couts[-1]
    if len(couts) > 1:                                   # the COUT columns joined under the pfets' rail contacts
        bar = c.plan["plicon"][0] - r["li.5"] - r["li.3"]
        c.li(couts[0] - half_li, bar - r["li.1"], last + half_li, bar)

    # ---- hub: COB to the COUT gates and the sum network's COB gate ----------------------------
    hub = last + r.li_pass
    c.poly_contact(hub, "M", mcon=False)
    c.via(hub, t["N1"])
    c.li_wire(hub, t["N1"], hub, y["M"])
    c.track("N1", cob, hub)

    # ---- chain 2: sum network -------------------------------------------------------------------
    s0 = hub + r["mcon.1"] + 2 * r["met1.5"] + r["met1.2"]      # N1 landings of the hub and of SB apart
    ch2 = c.pair("SB [COB] n5 [CIN] VGND [B] n5 [A] VGND [CIN] n4 [B] n3 [A] SB",
                 "SB [COB] p5 [CIN] VPWR [B] p5 [A] VPWR [CIN] p4 [B] p3 [A] SB", s0, PADS,
                 {"SB": "N1", "p5": "P1"}, hop="n5")
    c.poly(cob_gates[0], y["M"] - half_poly, ch2.gate_x("COB")[0], y["M"] + half_poly)

    # COUT: a pin over the hub, reaching a site centre before the SB column; met1 access on P1
    right = s0 - half_li - r["li.3"]
    top = c.plan["plicon"][1] + r["li.5"]
    pin_bottom = y["H"] + r.licon_li + r["li.3"]       # above the hub's li1
    pin_right = site_centre_in(last, right, half_li) + half_li
    c.li(last - half_li, pin_bottom, pin_right, top)
    c.pin("COUT", last - half_li, pin_bottom, pin_right, top)
    c.via(last, t["P1"])
    across, along = r.landing
    reach = max(across, math.ceil(r["met1.6"] / (2 * along) / 2 / GRID) * GRID)   # met1.6 area
    c.met1(last - reach, t["P1"] - along, last + reach, t["P1"] + along)

    # ---- chain 3: the SUM inverter at the right edge ----------------------------------------------
    sb = ch2.contact_x("SB")
    a_last = ch2.gate_x("A")[-1]
    pc = a_last + r.pad_pitch                           # row-M poly contact beside the last A pad (row L)
    t0 = sb[-1] + r.strip_gap
    ch3 = c.pair(stage(drive, "SB", "SUM", "VGND", False), stage(drive, "SB", "SUM", "VPWR", False), t0,
                 w=SUM_W)
    c.no_npc(ch3.x0 + r.diff_end - r["licon.1"] / 2 - r["licon.4"], ch3.x1 + r.strip_gap)
    c.poly_contact(pc, "M", mcon=False)
    c.poly(pc, y["M"] - half_poly, ch3.gate_x("SB")[-1], y["M"] + half_poly)
    c.li(sb[-1] - half_li, y["M"] - r.licon_li, pc + half_li, y["M"] + r.licon_li)
    sums = ch3.contact_x("SUM")
    c.fit(ch3.x1)
    n_top = c.plan["nlicon"][1] + (c.licons_for("n", SUM_W[0]) - 1) * r.licon_pitch + r["li.5"]
    p_bottom = c.plan["plicon"][0] - (c.licons_for("p", SUM_W[1]) - 1) * r.licon_pitch - r["li.5"]
    if len(sums) > 1:                                   # the SUM columns joined between the strips
        c.li(sums[0] - half_li, n_top + r["li.3"], sums[-1] + half_li, p_bottom - r["li.3"])
    edge = c.width - setback("li1")
    lo, hi = c.plan["nlicon"][0] - r["li.5"], top
    c.li(sums[-1] - half_li, lo, edge, hi)
    c.pin("SUM", sums[-1] - half_li, lo, edge, hi)

    # ---- inputs: met1 along their tracks over every pad; each pin a pad widened to a site ---------
    gates = {net: [x for ch in (*chains1, ch2) for x in ch.gate_x(net)] for net in PADS}
    for net, xs in gates.items():
        c.track(INPUT_TRACKS[net], min(xs), max(xs))
        c.pad_pin(net, xs, PADS[net])
    return c
