# ec_xnor3_hyb_1 — hybrid three-input XNOR (GDI XOR/XNOR, transmission gates, 18T)

X = !(A ^ B ^ C). Pins in the kit's order (sky130_fd_sc_hd__xnor3_1): A B C VGND VNB VPB VPWR X.

## Where the schematic comes from
The source is the low-power GDI XOR/XNOR full adder paper (Proceedings of the 2006 IJME-INTERTECH
Conference; its text carries no title line): the A/B stage is the GDI XOR/XNOR of its section III,
and the second stage follows the adder of section IV, which uses the complementary XOR/XNOR outputs
in a transmission-gate (TFA-like) selection and "a single inverter attached at the last stage".
Derived from the text and the truth table (figures missing):

- A/B stage as in `ec_xor2_gdi_1`: AN = !A, XO = GDI(B, A, AN), XN = GDI(B, AN, A), restorer
  XN = !XO (8T), then P = !XN = A ^ B at full swing (2T);
- CN = !C (2T); TG1 passes P to Y when C = 0, TG2 passes XN to Y when C = 1 (4T), so
  Y = A ^ B ^ C;
- output inverter X = !Y (2T).

SKY130 changes: the GDI bodies go to the rails (VNB/VGND, VPB/VPWR; bulk CMOS, no body ties to
the signal inputs), which gives the GDI outputs their weak levels; the XOR/XNOR pair gets the
restorer described in `ec_xor2_gdi_1` (without it the stage does not cascade), and the selection
uses P, the restored XOR, instead of the GDI XOR node, so both transmission gates pass rail levels.
18 transistors; the kit's xnor3_1 has 22.

## Sizes (L = 0.15 um for all)
| device | role | W |
|---|---|---|
| MP1 / MN1 | A inverter (AN) | 0.58 / 0.42 |
| MP2 / MN2 | GDI XOR: G = B, P = A, N = AN | 0.58 / 0.42 |
| MP3 / MN3 | GDI XNOR: G = B, P = AN, N = A | 0.58 / 0.42 |
| MP4 / MN4 | restorer XN = !XO | 0.58 / 0.42 |
| MP5 / MN5 | P = !XN | 0.58 / 0.42 |
| MP6 / MN6 | C inverter (CN) | 0.58 / 0.42 |
| MP7 / MN7 | TG1 P → Y (gates C / CN) | 0.58 / 0.42 |
| MP8 / MN8 | TG2 XN → Y (gates CN / C) | 0.58 / 0.42 |
| MP9 / MN9 | output inverter X = !Y | 0.58 / 0.42 |

## Swing
The cell restores to full swing, so `[swing]` keeps the template's high = 0.9, low = 0.1 (of VDD).
Measured in the cascaded bench (settled levels):

| | ec_xnor3_hyb_1 | sky130_fd_sc_hd__xnor3_1 |
|---|---|---|
| lowest high tt / ss | 1.8000 V / 1.5986 V (≥ 0.999 VDD) | 1.7999 V / 1.6000 V |
| highest low tt / ss | 0.0005 V / 0.0014 V | 0.0001 V / 0.0000 V |

Inside, only the GDI XOR node XO keeps weak levels (0.43 V / 1.16–1.18 V at tt, 0.32 V /
0.96–0.99 V at ss, schematic with ideal inputs); XN, P and Y sit at the rails.

## Template numbers used
Row 2.72 um, site 0.46 um, width 18 sites (8.28 um, 22.52 um²); met1 rails 0.48 um; nwell
1.305–2.91; strips nfet 0.235–0.655, pfet 1.905–2.485; poly rows L/M/H; split gates for the
transmission gates; pins on li1 over site centres (A at x 0.23, B at 0.69, C at 7.13, X at 7.99).
`[limits] max_sites = 36` (2 × the kit's 18).

## Layout path
**lclayout was tried first**: its run on `ec_xnor3_hyb_1.lclayout.sp` (`make lclayout
CELL=ec_xnor3_hyb_1`) is recorded in [lclayout.json](lclayout.json), with what it placed, where it
stopped and whether its GDS signs off.
The shipped layout is the hand generator `layout.py`; its A/B part is the `ec_xor2_gdi_1` layout,
continued:

```
chain 1  A [B] XO (pfet) / A [B] XN (nfet)
chain 2  VPWR [A] AN [B] XN [XO] VPWR [XN] P [C|CN] Y [CN|C] XN   (pfets)
         VGND [A] AN [B] XO                                       (nfets)
chain 3  XN [XO] VGND [XN] P [CN|C] Y [C|CN] XN                    (nfets)
chain 4  CN [C] rails [Y] X
```

[C|CN] is a split gate (C on the pfet half, CN on the nfet half). li1 columns: A (pin), AN, XN
(twice), P, Y, CN, X (pin); the C gate's pad li1 runs from N1 to P1 and is the C pin. Tracks
beyond the A/B part: T3 carries XN from the first XN column past the P-inverter pad to the XN
column at the end of the chains; T1 carries Y to the output inverter's row-L pad; T2 carries CN
(TG1's nfet pad rises to it, TG2's pfet pad drops to it, then the CN column); C reaches TG1's pfet
pad on P1 and TG2's nfet pad on N1. The transmission-gate pads sit 0.17 um either side of their
gate line, so their li1 stubs can run to different tracks. No primitive was missing (the split
gates use `gate(x, "n")` / `gate(x, "p")`).

What limits the width: the transmission gates stand 0.51 um from their contacts on both sides (the
pads' li1 stubs must clear the P, Y and XN columns), plus the breaks of the A/B part and before
chain 4, whose C gate sits on a site centre.

## Measured (build/ec_xnor3_hyb_1/report.json, cascaded bench, beside the kit's xnor3_1)
| | ec_xnor3_hyb_1 | sky130_fd_sc_hd__xnor3_1 |
|---|---|---|
| width / area | 18 sites, 22.52 um² | 18 sites, 22.52 um² |
| worst delay tt 27 C 1.80 V | 828 ps (A→X; B→X 467, C→X 320) | 432 ps (A→X) |
| worst delay ss 100 C 1.60 V | 1144 ps (A→X) | 663 ps (A→X) |
| energy per transition tt / ss | 47.4 / 33.7 fJ | 36.9 / 29.6 fJ |
| VOH min / VOL max tt | 1.8000 / 0.0005 V | 1.7999 / 0.0001 V |

Magic DRC (full) and the KLayout deck: 0 and 0 between taps and in the abutment array; LVS:
unique match. The A arc is slow for the reason given in `ec_xor2_gdi_1`: the restorer, gated by
the weak XO node, holds XN while the GDI pfet lifts it.
