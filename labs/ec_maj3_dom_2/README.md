# ec_maj3_dom_2 — footed domino majority gate, drive 2 (12T)

X = A·B + CIN·(A + B), evaluated in domino logic on a clock: ec_maj3_dom_1 with a larger output
stage. Pins: CLK A B CIN VGND VNB VPB VPWR X.

## Function and clocking
Same gate and semantics as `../ec_maj3_dom_1` (issue 7; textbook footed domino, since none of the
reference papers has a domino section): CLK low precharges DYN through MP1 with
the footer MN6 off (X = 0); CLK high evaluates through the footed pull-down A·B + CIN·(A + B);
the keeper MP2 (gate X) holds DYN high while X is low. `ec_maj3_dom_2.v` models it (X = 0 while
CLK = 0, set when the majority holds while CLK = 1, held until CLK falls); `tests/test_domino.py`
checks the model over every input combination.

What "drive 2" changes, after the kit's maj3_2 (whose output inverter is two fingers of
0.65 um nfet and 1.00 um pfet): the output inverter is two fingers of 0.73 um nfet and 1.00 um
pfet (the tallest the template's middle allows: the nfet 0.34 um below the nwell, as the mirror
adder's SUM inverter). That loads DYN with about 3.5 times the gate area of ec_maj3_dom_1's
inverter, and the precharge pfet was widened to match (below). SKY130 forces only the bodies on
the rails and the template's `nfet_01v8` / `pfet_01v8_hvt`.

## Devices (12T)
| device | role | net D–G–S | W / L (um) |
|---|---|---|---|
| MN1, MN2 | A·B branch | DYN–A–NAB, NAB–B–FOOT | 0.42 / 0.15 |
| MN3 | CIN branch | DYN–CIN–NC | 0.42 / 0.15 |
| MN4, MN5 | A‖B under CIN | NC–A–FOOT, NC–B–FOOT | 0.42 / 0.15 |
| MN6 | footer | FOOT–CLK–VGND | 0.42 / 0.15 |
| MP1 | precharge | DYN–CLK–VPWR | **0.58** / 0.15 |
| MP2 | keeper | DYN–X–VPWR | 0.42 / 0.15 |
| MP3, MP4 | output pfets (2 fingers) | X–DYN–VPWR | 1.00 / 0.15 each |
| MN7, MN8 | output nfets (2 fingers) | X–DYN–VGND | 0.73 / 0.15 each |

**Precharge W 0.58 — from measurement.** On the extracted cell at ss 100 C 1.60 V (A = CIN = 1,
two cell copies as load; precharge width edited in the netlist), the time from CLK falling to DYN
back at 0.9 VDD was 590 ps with W 0.42 (ec_maj3_dom_1's size), 436 ps with W 0.58 and 320 ps with
W 0.84; ec_maj3_dom_1 itself measures 441 ps. W 0.58 restores dom_1's precharge time, and it is
the full pfet strip (no extra layout); the evaluate delay CLK→X moved from 832 to 836 ps (its
drain capacitance on DYN).

**Keeper W 0.42, L 0.15 (unchanged) — from measurement.** The keeper fights the same weakest path
as in dom_1 (three 0.42 um nfets in series); it is already the smallest pfet, and with the larger
DYN capacitance the hold is easier, not harder: test (a) holds DYN at 1.950 V of 1.95 V. The one
change the bigger node forces is the hold time that proves the keeper is needed (see (a) below).

## Layout
**lclayout was tried first**: its run on `ec_maj3_dom_2.lclayout.sp` (`make lclayout
CELL=ec_maj3_dom_2`) is recorded in [lclayout.json](lclayout.json), with what it placed, where it
stopped and whether its GDS signs off.

**Shipped: the hand layout `layout.py`**, 12 sites (5.52 um, 15.01 um²):

```
nfet  n2 [B] F [A] n2 [CIN] DYN [A] n1 [B] F [CLK] GND |      GND [DYN] X [DYN] GND
pfet                                      VPWR [CLK] DYN [X] ..VPWR [DYN] X [DYN] VPWR
                                                     ^W 0.42  ^W 1.00 from here
```

- Pull-down, CLK column and keeper as in ec_maj3_dom_1 (same x). The precharge pfet has the full
  0.58 um strip; the strip narrows to its top 0.42 um 0.075 um right of the CLK gate, for the
  keeper, and runs on into the output island, whose first contact (VPWR, two licons) is also the
  keeper's source.
- Output island on tall diffusion (nfet 0.235–0.965, pfet 1.485–2.485), two licons per contact,
  no npc over it (licon.4). It starts 0.235 um right of the keeper's row-H licon (licon.9 +
  psdm.5a; 0.19 um was flagged by Magic) and 0.19 um right of the inverter's pad licon.
- The two inverter gates are joined by a poly bar at y 1.04–1.19 between the tall strips; the bar
  runs left under the keeper (0.225 um below its poly) to the inverter's row-L pad, which sits
  under the keeper's row-H pad. DYN reaches that pad on T1 from the DYN column.
- X is the li1 column between the two fingers, with an mcon on T3 to the keeper's pad; its pin is
  an li1 flag over the site centre at x 4.37 in the band between the rail contacts' li1
  (y 1.095–1.41).
- Tracks: F on N1, DYN on T1 and P1, A on T3 (left), X on T3 (right), B on T2.

What limits the width: dom_1's 0.34 um DYN-column clearances and 0.48 um pitches on the left, then
the output island: 0.235 um from the keeper's poly licon to the tall p-diffusion and the 0.43 um
contact pitch of two fingers. 12 sites of 19 allowed (the kit's maj3_2 is 9 sites).

## Sign-off (build/ec_maj3_dom_2/report.json)
Clocked bench as in ec_maj3_dom_1 (4 ns cycles, setup and race cycle per vector; drivers and the
two loads are copies of the cell). Reference: `sky130_fd_sc_hd__maj3_2` (C = our CIN) in the
combinational bench. What is compared: our CLK→X and input→X in evaluate against maj3_2's
input→X; our energy per clock cycle against maj3_2's per input transition.

| | ec_maj3_dom_2 | sky130_fd_sc_hd__maj3_2 |
|---|---|---|
| width / area | 12 sites, 15.01 um² | 9 sites, 11.26 um² |
| transistors | 12 | 16 |
| worst delay tt 27 C 1.80 V | 421 ps (CLK→X); B→X 417, A→X 406 | 350 ps (C→X); A→X 203 |
| worst delay ss 100 C 1.60 V | 853 ps (B→X); CLK→X 838, A→X 827 | 534 ps (C→X); A→X 343 |
| precharge CLK↓→X↓ tt / ss | 252 / 365 ps (dom_1: 300 / 469) | — |
| energy tt / ss | 41.0 / 34.0 fJ per cycle (clock pin 0.53 / 0.40 fJ) | 15.7 / 12.4 fJ per transition |
| lowest high / highest low tt | 1.800 V / 0.3 mV | 1.800 V / 0.1 mV |
| lowest high / highest low ss | 1.591 V / 0.5 mV | 1.600 V / 0.1 mV |

DRC: Magic (full) 0 and KLayout deck 0, between taps and in the abutment array. LVS: unique match.
Against dom_1 (456 / 864 ps) the bigger output stage gains 35 ps at tt and 11 ps at ss; the
bench's load (two copies of the cell) is light, so the drive-2 stage shows little, while the
larger DYN costs precharge charge every cycle (41.0 vs 34.2 fJ at tt). The domino gate is not
faster than maj3_2: three 0.42 um series nfets fight the keeper and now drive a larger DYN.

## The domino numbers (lab.toml [domino]; extracted netlist with R and C)
| test | stated number | corner | measured | margin / how chosen |
|---|---|---|---|---|
| (a) keeper hold | DYN ≥ 0.9 VDD (1.755 V) through a **4 us evaluate phase** (slowest clock 125 kHz), A, B, CIN at 0.1 VDD (0.195 V) | ff 125 C 1.95 V | DYN 1.950 V, X ≤ 0.8 mV | keeper removed: DYN 1.755 V at 2 us (still passes, just), **1.510 V at 4 us (fails)**, 1.299 V at 6 us |
| (b) evaluate window | CLK→X and input→X **≤ 800 ps** | ss −40 C 1.60 V | worst 659 ps (CLK→X, B = CIN = 1) | 18 %; at ss 100 C the worst is 854 ps, covered by the sign-off bench's 2 ns evaluate phase |
| (c) noise pulse | **0.35 VDD (0.68 V), 200 ps** at half height, 50 ps edges, on A, B, CIN at once, mid-evaluate: X ≤ 0.1 VDD, DYN ≥ 0.9 VDD | ff 125 C 1.95 V | DYN 1.918 V, X 1.5 mV | sweep at 200 ps: 0.40 / 0.45 / 0.50 / 0.55 VDD give DYN 1.868 / 1.792 / 1.700 / 1.596 V: the limit is between 0.45 and 0.50 VDD |
| (d) charge sharing | droop ≤ **0.12 VDD (0.192 V)** | ss −40 C 1.60 V | 0.082 V (0.051 VDD), pattern CIN only after A = B = CIN = 1 | 0.077 V tt, 0.082 V ss 100 C, 0.058 V ff; the larger DYN shares less than dom_1 (0.132 V) |

(a) was the one number the larger DYN forced to change: with dom_1's 2 us the keeper-less copy
still held exactly the 1.755 V limit (the bigger node leaks away more slowly), so the phase is
4 us, where it falls to 1.510 V while the keeper holds 1.950 V. The inputs sit at the highest
voltage the bench still reads as 0.

Faults (goals.toml's fault list, graded in tests/test_grade.py): the box layout.py marks
`keeper` is the keeper's channel (deleting it makes (a) fail, 1.510 V); the one it marks
`footer_contact` is the footer's drain contact on F (removing it fails LVS). `ecdora
check` signs off.
