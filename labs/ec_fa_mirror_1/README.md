# ec_fa_mirror_1 — 28-transistor mirror full adder

SUM = A ^ B ^ CIN, COUT = AB + CIN(A + B). Pins in the kit's order: A B CIN VGND VNB VPB VPWR COUT SUM.

## Where the schematic comes from
The complementary static (C-CMOS) 28T adder: 14 pull-up and 14 pull-down transistors (section
"B) 28T STATIC LOGIC" of *Performance evaluation of 1-bit full adder for low power in CMOS
technology using three different topologies as Static or Conventional CMOS, Gate Diffusion Input
(GDI), and Hybridizing PTL (Pass Transistor Logic) techniques*; C-CMOS in section 1 of *Design of
two Low-Power full adder cells using GDI structure and hybrid CMOS logic style*), drawn as the
mirror form that *Performance analysis of a low-power high-speed hybrid 1-bit full adder circuit
using CMOS technologies using Cadance* cites (Rabaey): the pull-up network is the same
series/parallel graph as the pull-down one instead of its dual, which keeps at most three devices in
series and lets each nfet share its gate column with a pfet. The figures are missing from the
papers; the schematic is derived from the text and the truth table:

- COB = !(A·B + CIN·(A + B)): A–B in series, CIN in series with A‖B (5 + 5 devices);
- SB = !(A·B·CIN + COB·(A + B + CIN)): A–B–CIN in series, COB in series with A‖B‖CIN (7 + 7);
- COUT = !COB and SUM = !SB (2 + 2). 28 devices; the paper's count stands.

SKY130 forces nothing in the topology: it is bulk CMOS, so every nfet body is on VNB (VGND) and
every pfet body on VPB (VPWR), as the papers' schematic already has them. Devices are the
template's `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt`.

## Sizes (L = 0.15 um for all)
| devices | role | W nfet | W pfet |
|---|---|---|---|
| MN1–MN12 / MP1–MP12 | carry and sum networks | 0.42 | 0.58 |
| MN13 / MP13 | COUT inverter | 0.42 | 0.58 |
| MN14 / MP14 | SUM inverter | 0.73 | 1.00 |

The row sets them: the nfet strip is 0.42 um (0.235–0.655) and the pfet strip 0.58 um
(1.905–2.485) so that three poly-contact rows and their met1 tracks fit between them
(`tech/template.toml` [layout]); the pfet strip must stay 0.235 um above a poly licon
(licon.9 + psdm.5a) and its poly 0.105 um below the row edge for the mirrored row above. The
series stacks are three high at most, so unit widths keep SUM within the kit's delay. The SUM
inverter sits alone at the right edge, where its strips can grow towards the middle of the row
(W 0.73 / 1.00, 0.34 um from the nwell, 0.18 um inside it). The COUT inverter shares a strip
with the carry network and keeps the unit sizes.

## Template numbers used
Row 2.72 um, site 0.46 um, width 20 sites (9.20 um, 25.02 um²); met1 rails 0.48 um centred on
y = 0 and 2.72; nwell 1.305–2.91; `areaid.standardc` over the cell; pins on li1 spanning site
centres (B at x 2.53, COUT at 3.45, A at 5.75, CIN at 6.21, SUM at 8.97).

## Layout path
**lclayout was tried first**: its run on `ec_fa_mirror_1.lclayout.sp` (`make lclayout
CELL=ec_fa_mirror_1`) is recorded in [lclayout.json](lclayout.json), with what it placed, where it
stopped and whether its GDS signs off.
The shipped layout is drawn by the mirror adder family's generator,
[`families/ec_fa_mirror/layout.py`](../../families/ec_fa_mirror/README.md), at drive 1: the same
generator draws `ec_fa_mirror_2` and `ec_fa_mirror_4`, and it places every gate and contact through
the drawing vocabulary of `src/ecdora/layout.py` (`Cell.pair` on the chain notation below), each
distance the least the rules of `tech/template.toml` allow:

```
chain 1  n2 [B] VGND [A] n2 [CIN] COB [A] n1 [B] VGND [COB] COUT   carry network + COUT inverter
hub      row-M poly contact: a poly bar joins the COUT inverter's gate and the sum network's COB gate
chain 2  SB [COB] n5 [CIN] VGND [B] n5 [A] VGND [CIN] n4 [B] n3 [A] SB   sum network
chain 3  VGND [SB] SUM                                                    SUM inverter
```

A runs on met1 track T1 (poly contacts on row L), CIN on T2 (row M), B on T3 (row H). The local
nets n2/p2, p5, COB and SB use the tracks N1 (over the nfets) and P1 (over the pfets); n5 hops over
its ground contact on li1. COB's nfet and pfet drains meet in an li1 column between the CIN and A
gates, so COB needs only N1 to reach the hub, and P1 stays free over the COUT column: a router
reaches the li1-only COUT pin there through an mcon and a met1 pad. Each input pin is the li1 pad
of one of its poly contacts, widened along its row to the nearest site centre.

What limits the width: the two diffusion breaks (the hub and the SUM inverter), the 0.48 um pad
pitch wherever a row-M pad neighbours a row-L or row-H pad, the 0.68 um pitch around the COB column,
the li1 room the n5 hop leaves the A gate beside it, and at the right edge the nsdm that Magic
draws 0.125 um around the SUM inverter's wide nfets, which must stay 0.38 um from a tap's n-tap
implant beside it (19 sites without it; the `.mag` hand-in found it).

## Measured (build/ec_fa_mirror_1/report.json, cascaded bench, beside the kit's fa_1)
Sign-off of the tree of 2026-12-18 (`ecdora check ec_fa_mirror_1`; the commit that adds the mirror
family):

| | ec_fa_mirror_1 | sky130_fd_sc_hd__fa_1 |
|---|---|---|
| width / area | 20 sites, 25.02 um² | 16 sites, 20.02 um² |
| worst delay tt 27 C 1.80 V | 600 ps (CIN→SUM) | 672 ps (CIN→SUM) |
| worst delay ss 100 C 1.60 V | 925 ps | 1101 ps |
| energy per transition tt / ss | 66.7 / 52.4 fJ | 62.0 / 48.4 fJ |
| lowest high / highest low, tt | 1.800 V / 0.00003 V | 1.800 V / 0.00003 V |

Magic DRC (full) and the KLayout deck: 0 and 0 between taps and in the abutment array; LVS:
unique match. The drawing before the family generator (20 sites, its own `layout.py`) measured
595 ps and 66.7 fJ at tt.
