# ec_fa_tga_1 — transmission-gate full adder (TGA) with output inverters

SUM = A ^ B ^ CIN, COUT = AB + CIN(A + B). Pins in the kit's order: A B CIN VGND VNB VPB VPWR COUT SUM.

**Status: signed off** (`ecdora check ec_fa_tga_1`): Magic (full) and the KLayout deck 0 / 0 between
taps and in the abutment array, LVS unique match, all eight vectors at tt and ss. The array puts a
kit tap between the second and third copy, as a placer's tapcell step does for any cell wider than
19 sites (the kit's 22-site fa_4 among them), so the latch-up items of the earlier three-abutting
arrangement (42 LU.2/LU.3) no longer arise. LEF, Liberty (tt, ss) and datasheet are in this folder.
Every signal pin has met1 room of its own for the router (`block.pin_access`), and the routed block
(`ecdora block`, a 4-bit ripple adder of this cell) routes with 0 router DRC, Magic DRC 0, a unique
LVS match and its carry and sum outputs meeting the 4 ns period at tt and ss.

## Where the schematic comes from
The schematic is the conventional 20-transistor transmission-gate adder that section II of the
low-power GDI XOR/XNOR full adder paper (Proceedings of the 2006 IJME-INTERTECH Conference; its text
carries no title line) describes (the "TGA"; 20T is also the count in *Performance analysis of a
low-power high-speed hybrid 1-bit full adder circuit using CMOS technologies using Cadance*).
Section 1 of *Design of two Low-Power full adder cells using GDI structure and hybrid CMOS logic
style* describes the style: transmission gates give full swing but drive weakly, so cascaded cells
need buffers. The figures are missing from the papers, so the circuit comes from the text and the
truth table. It uses the two-stage split that the GDI XOR/XNOR paper describes in section II
(XOR/XNOR first, then the outputs):

- input inverters: AN = !A, BN = !B, CN = !CIN (6T);
- H = A xor B from two transmission gates: A passes while B = 0, AN passes while B = 1 (4T);
  HN = !H from an inverter (2T);
- SUM = H ? !CIN : CIN and COUT = H ? CIN : A. Each is a 2-to-1 multiplexer of two
  transmission gates selected by H/HN (8T). That makes the 20T core.

"With output inverters": the multiplexers drive internal nodes and static inverters drive the pins.
So the multiplexers produce the complements SB = H ? CIN : CN and COB = H ? CN : AN, and
COUT = !COB and SUM = !SB (4T). **24 transistors = 20 (TGA core) + 4 (output inverters).**
SKY130 forces no extra inverter. The core already needs the complements of A, B and CIN, and the
output inverters need no new signal.

What SKY130 changes: it is bulk CMOS, so every nfet body is on VNB (VGND) and every pfet body on
VPB (VPWR). Transmission gates leave sources and drains off the rails, and their bodies still go to
the rails; the papers' schematics do the same. The devices are the template's
`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt`.

## Sizes (L = 0.15 um for all)
| devices | role | gate (n / p) | W nfet | W pfet |
|---|---|---|---|---|
| MN1 / MP1 | A inverter, AN | A / A | 0.42 | 0.58 |
| MN2 / MP2 | B inverter, BN | B / B | 0.42 | 0.58 |
| MN3 / MP3 | CIN inverter, CN | CIN / CIN | 0.42 | 0.58 |
| MN4 / MP4 | TG A→H (B = 0) | BN / B | 0.42 | 0.58 |
| MN5 / MP5 | TG AN→H (B = 1) | B / BN | 0.42 | 0.58 |
| MN6 / MP6 | H inverter, HN | H / H | 0.42 | 0.58 |
| MN7 / MP7 | TG CIN→SB (H = 1) | H / HN | 0.42 | 0.58 |
| MN8 / MP8 | TG CN→SB (H = 0) | HN / H | 0.42 | 0.58 |
| MN9 / MP9 | TG CN→COB (H = 1) | H / HN | 0.42 | 0.58 |
| MN10 / MP10 | TG AN→COB (H = 0) | HN / H | 0.42 | 0.58 |
| MN11 / MP11 | COUT inverter | COB / COB | 0.42 | 0.58 |
| MN12 / MP12 | SUM inverter | SB / SB | 0.42 | 0.58 |

All devices are unit size, the template's strip widths (nfet strip 0.235–0.655, pfet strip
1.905–2.485). With these sizes the bench passes at tt and ss, and the delay is within 1 % of the
kit cell at tt.

## Template numbers used
Row 2.72 um, site 0.46 um, width 24 sites (11.04 um, 30.03 um²). met1 rails are 0.48 um wide,
centred on y = 0 and y = 2.72. nwell runs from 1.305 to 2.91. Poly-contact rows are L 0.93,
M 1.255 and H 1.58. The met1 tracks are N1 0.51, T2 1.255 and P1 2.085, plus T1' 0.88 and
T3' 1.63. T1' and T3' sit 0.05 um outside the template's T1/T3, which puts 0.145 um between a T2
mcon landing and a row-L or row-H landing beside it. The layout keeps EDGE_LI = 0.34 (an li1
column to a neighbouring gate's pad). Pins are li1 shapes spanning site centres: A and B at
x 0.69, COUT at 5.29, CIN at 9.89, SUM at 10.81.

## Layout path
**lclayout was tried first**: its run on `ec_fa_tga_1.lclayout.sp` (`make lclayout
CELL=ec_fa_tga_1`) is recorded in [lclayout.json](lclayout.json), with what it placed, where it
stopped and whether its GDS signs off.

**The shipped layout is the hand generator `layout.py`.** It has twelve shared (n+p) gate columns
and no split gates. In each transmission-gate pair one column carries the nfet of one gate and
the pfet of the other, so both devices in a column have the same gate net:

```
nfet  BN [B] G [A] AN | A [BN] H [B] AN | HN [H] G [COB] COUT | AN [HN] COB [H] CN [HN] SB [H] CIN | CN [CIN] G [SB] SUM
pfet  BN [B] P [A] AN   [BN] H [B] A    | HN [H] P [COB] COUT | CN [HN] COB [H] AN | CIN [HN] SB [H] CN  [CIN] P [SB] SUM
```

Full-height li1 columns join each net's n and p contacts: BN, AN, H, HN, COUT, COB, CN (twice),
SB and SUM. Each such column has its neighbouring pads 0.34 um away, moved off their gates by
poly where needed. The met1 tracks carry:

```
N1   AN 1.405..6.84                     SB 8.20..10.26
T1'  A  1.065..3.325   HN 3.885..7.86
T2   BN 0.30..2.305    COB 4.705..6.16  CIN 7.52..9.78
T3'  B  0.64..2.985    H  4.225..8.54
P1   H  2.645..4.225   CN 5.605..9.44
```

## What limits the width
- **The arrangement of the contacts.** An exhaustive search over column orders, orientations and
  the equivalent data choices (XOR selected by A or by B; SUM selected by H or by CIN; COUT data
  AN or BN) finds no order with fewer than five diffusion breaks. Each break costs about 0.5 um.
  Eleven nets need a connection between the n and the p strip, and each such li1 column needs
  0.34 um to the pads beside it. At unit pitch the diffusion alone needs about 8.5 um. With the
  columns added, the drawn cell is 10.89 um, rounded up to 24 sites.
- **Latch-up in a row.** Three abutting copies of a cell wider than 19 sites put the middle copy's
  diffusion more than 15 um from a tap (LU.2/LU.3). This circuit does not fit in 19 sites by the
  count above, so a row of these cells needs a tap at least every second copy; the abutment array
  places one there (`src/ecdora/arrange.py`) and Magic then reports 0. Putting taps inside the cell
  would tie VPB to VPWR and fail LVS.

## Measured (build/ec_fa_tga_1/report.json, cascaded bench, beside the kit's fa_1)
| | ec_fa_tga_1 | sky130_fd_sc_hd__fa_1 |
|---|---|---|
| width / area | 24 sites, 30.03 um² | 16 sites, 20.02 um² |
| worst delay tt 27 C 1.80 V | 680 ps (A→COUT) | 672 ps (CIN→SUM) |
| worst delay ss 100 C 1.60 V | 1050 ps (A→COUT) | 1101 ps (CIN→SUM) |
| energy per transition tt / ss | 79.4 / 63.2 fJ | 62.0 / 48.4 fJ |
| lowest high / highest low, tt | 1.800 V / 0.00002 V | 1.800 V / 0.00003 V |
| lowest high / highest low, ss | 1.599 V / 0.000001 V | 1.600 V / 0.00004 V |

- Magic DRC (full) and KLayout deck: 0 / 0 between taps and 0 / 0 in the abutment array.
- LVS: unique match.
- Bench: passes at tt and ss.
