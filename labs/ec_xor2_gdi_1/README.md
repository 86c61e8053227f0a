# ec_xor2_gdi_1 — GDI XOR/XNOR with restorer and output inverter (10T)

X = A ^ B. Pins in the kit's order (sky130_fd_sc_hd__xor2_1): A B VGND VNB VPB VPWR X.

## Where the schematic comes from
Section III of the low-power GDI XOR/XNOR full adder paper (Proceedings of the 2006 IJME-INTERTECH
Conference; its text carries no title line): the 6-transistor XOR/XNOR built from
gate-diffusion-input cells (figures missing; derived from the text, Table 1 and the truth table). A
GDI cell is one pfet and one nfet with a common gate G, the pfet source on input P and the nfet
source on input N: out = G'·P + G·N. With one inverter on A (2T):

- XO = GDI(G = B, P = A, N = AN) = A ^ B (2T),
- XN = GDI(G = B, P = AN, N = A) = !(A ^ B) (2T),

then the output inverter X = !XN (2T).

What SKY130 forces: the paper ties each GDI body to its P/N input, which needs twin-well or SOI.
SKY130 is bulk CMOS, so every nfet body is on VNB (VGND) and every pfet body on VPB (VPWR)
("modified GDI"), with the template's `nfet_01v8` and `pfet_01v8_hvt`. The passed levels lose a
body-affected threshold: a pfet passing a 0 stalls near 0.8 V, an nfet passing a 1 stops near
1.1–1.2 V (tt). The paper itself notes the weak 0 of XOR and weak 1 of XNOR (its Fig. 4); by the
cell equations each GDI output has one weak 0 and one weak 1 (XO at AB = 00 and 01, XN at 10 and 11).

Measured, the specified 8T (6T GDI + output inverter on XN) does not work as a cascaded cell: a copy
driving with B = 0 has to pull XN down through a pfet, XN stalls at 0.79 V (tt) / 0.72 V (ss) and X
crosses 50 % only 5.7 ns (tt) / 4.9 ns (ss) after its input (schematic netlist, a step on A, two
copies as load); the bench stops with "DUT input B did not switch". So the restoring inverter is fed back:
**XN = !XO** (MP4/MN4) drives the XNOR node from the XOR node. Each weak level of XN occurs exactly
when XO is strong (XN weak 0 at AB = 10 where XO = 1 from A; weak 1 at 11 where XO = 0 from AN),
so the restorer pulls XN to the rail there and agrees with the GDI cell everywhere else. With it
the same copy crosses in 122 ps (tt) / 177 ps (ss). Count: 6 (paper's GDI XOR/XNOR, with its A
inverter) + 2 (restorer) + 2 (output inverter) = 10T, the kit's xor2_1 also has 10.

## Sizes (L = 0.15 um for all)
| device | role | W |
|---|---|---|
| MP1 / MN1 | A inverter (AN) | 0.58 / 0.42 |
| MP2 / MN2 | GDI XOR: G = B, P = A, N = AN | 0.58 / 0.42 |
| MP3 / MN3 | GDI XNOR: G = B, P = AN, N = A | 0.58 / 0.42 |
| MP4 / MN4 | restorer XN = !XO | 0.58 / 0.42 |
| MP5 / MN5 | output inverter X = !XN | 0.58 / 0.42 |

All devices on the template strips (nfet 0.42, pfet 0.58). A 0.42 um restorer pfet was 3 % faster
in the schematic but needs a jog in the pfet strip; it was kept at the strip width.

## Swing
The cell restores to full swing, so `[swing]` keeps the template's high = 0.9, low = 0.1 (of VDD).
Measured output levels in the cascaded bench (settled, end of each vector):

| | ec_xor2_gdi_1 | sky130_fd_sc_hd__xor2_1 |
|---|---|---|
| lowest high tt / ss | 1.7999 V / 1.5998 V (≥ 0.9998 VDD) | 1.7999 V / 1.5998 V |
| highest low tt / ss | 0.0025 V / 0.0016 V (≤ 0.0014 VDD) | 0.0001 V / 0.0002 V |

The only node left at GDI levels is XO, which drives just the restorer's gates: 0.43 V (AB = 00)
and 1.16 V (01) at tt, 0.32 V and 0.96 V at ss (schematic, ideal inputs).

## Template numbers used
Row 2.72 um, site 0.46 um, width 9 sites (4.14 um, 11.26 um²); met1 rails 0.48 um; nwell
1.305–2.91; strips nfet 0.235–0.655, pfet 1.905–2.485; poly rows L/M/H; pins on li1 over site
centres (A at x 0.23, B at 0.69, X at 3.91).

## Layout path
**lclayout was tried first**: its run on `ec_xor2_gdi_1.lclayout.sp` (`make lclayout
CELL=ec_xor2_gdi_1`) is recorded in [lclayout.json](lclayout.json), with what it placed, where it
stopped and whether its GDS signs off.
The shipped layout is the hand generator `layout.py`:

```
chain 1  A [B] XO (pfet) / A [B] XN (nfet)                     GDI pair with A on diffusion
chain 2  VPWR [A] AN [B] XN [XO] VPWR [XN] X   (pfets)
         VGND [A] AN [B] XO                    (nfets, the strip breaks)
chain 3  XN [XO] VGND [XN] X                   (nfets)
```

li1 columns: A (pin), AN, XN, X (pin). XO leaves chain 1's pfet on P1, drops on li1 in the gap
between chains 1 and 2 to T1, picks up chain 2's nfet XO contact and ends on the restorer pad
(row L). XN leaves chain 1's nfet on N1 to the XN column, then T3 to the output-inverter pad
(row H). A runs on T2 to its pad (row M), B on T3 between its two row-H pads. No primitive was
missing; pads that must overlap their gate (poly.2 notch) or avoid a neighbouring via (met1.2,
mcon.2) are placed off the gate line in `layout.py`.

What limits the width: the two diffusion breaks (0.72 um between chain 1 and 2 for the XO drop,
0.56 um in the nfet strip) and the two pads squeezed between the XN and X columns (restorer
row L, output inverter row H, 0.545 um between their gates).

## Measured (build/ec_xor2_gdi_1/report.json, cascaded bench, beside the kit's xor2_1)
| | ec_xor2_gdi_1 | sky130_fd_sc_hd__xor2_1 |
|---|---|---|
| width / area | 9 sites, 11.26 um² | 7 sites, 8.76 um² |
| worst delay tt 27 C 1.80 V | 608 ps (A→X; B→X 342) | 303 ps (B→X; A→X 201) |
| worst delay ss 100 C 1.60 V | 786 ps (A→X; B→X 526) | 453 ps |
| energy per transition tt / ss | 51.1 / 31.7 fJ | 25.9 / 20.6 fJ |
| VOH min / VOL max tt | 1.7999 / 0.0025 V | 1.7999 / 0.0001 V |

Magic DRC (full) and the KLayout deck: 0 and 0 between taps and in the abutment array; LVS:
unique match. The slow arc is A falling with B = 0: XO falls through a pfet (weak) while the
restorer nfet, gated by XO, still holds XN low against the pfet that lifts it; the energy is that
fight plus the diffusion inputs. In the extracted netlist a 0.5 um restorer nfet and a 1.0/0.65 um
A inverter brought tt to 423 ps; neither fits the template strips without moving the pads, and
the cell was left at unit sizes.
