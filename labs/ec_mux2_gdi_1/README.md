# ec_mux2_gdi_1 — dual-rail GDI 2:1 multiplexer with restorer (12T)

X = S ? A1 : A0. Pins in the kit's order (sky130_fd_sc_hd__mux2_1): A0 A1 S VGND VNB VPB VPWR X.

## Where the schematic comes from
Section III, Table 1 of the low-power GDI XOR/XNOR full adder paper (Proceedings of the 2006
IJME-INTERTECH Conference; its text carries no title line): one GDI cell (a pfet and an nfet with a
common gate G, pfet source on P, nfet source on N) computes G'·P + G·N, the 2:1 mux (the table's row
A'B + AC). With G = S, P = A0, N = A1 it is X's function in two transistors.

What SKY130 forces: the GDI body ties of the paper need twin-well or SOI; here every nfet body is
on VNB (VGND) and every pfet body on VPB (VPWR) — the "modified GDI" — with the template's
`nfet_01v8` and `pfet_01v8_hvt`. The mux node M then has a weak 0 (S = 0, A0 = 0: the pfet stalls
near 0.8 V) and a weak 1 (S = 1, A1 = 1: about 1.1 V at tt).

Measured, the plain 2T GDI mux followed by two inverters (6T) does not cascade: a copy driven on A0
(S = A1 = 0, two copies as load) leaves M at 0.83 V (tt) / 0.76 V (ss) 2 ns after A0 falls and X
crosses 50 % only 4.8 ns (tt) / 4.4 ns (ss) after its input; a half keeper on M (nfet gated by the
first inverter) fought the next cell's pass devices and latched wrong. So the mux is built
dual-rail, as the XOR of this issue is:

- A0B = !A0, A1B = !A1 (2 + 2T),
- M = GDI(S, A0, A1) and MB = GDI(S, A0B, A1B) (2 + 2T),
- restorer MB = !M (2T): MB's weak 0 (S = 0, A0B = 0) comes when M = A0 = 1 is strong, and its
  weak 1 (S = 1, A1B = 1) when M = A1 = 0 is strong, so the restorer completes exactly those,
- output inverter X = !MB (2T).

The same copy then crosses in 312 ps (tt) / 378 ps (ss). 12 transistors, as many as the kit's
mux2_1 (a transmission-gate mux with buffers). Node M keeps GDI levels and drives only the
restorer gates; being left floating high, it can be lifted by S's edge (2.08 V at tt with ideal
0.1 ns input edges, S rising with A0 = A1 = 1).

## Sizes (L = 0.15 um for all)
| device | role | W |
|---|---|---|
| MP1 / MN1 | A0 inverter (A0B) | 0.58 / 0.42 |
| MP2 / MN2 | A1 inverter (A1B) | 0.58 / 0.42 |
| MP3 / MN3 | GDI M: G = S, P = A0, N = A1 | 0.58 / 0.42 |
| MP4 / MN4 | GDI MB: G = S, P = A0B, N = A1B | 0.58 / 0.42 |
| MP5 / MN5 | restorer MB = !M | 0.58 / 0.42 |
| MP6 / MN6 | output inverter X = !MB | 0.58 / 0.42 |

## Swing
The cell restores to full swing, so `[swing]` keeps the template's high = 0.9, low = 0.1 (of VDD).
Measured in the cascaded bench (settled levels):

| | ec_mux2_gdi_1 | sky130_fd_sc_hd__mux2_1 |
|---|---|---|
| lowest high tt / ss | 1.7999 V / 1.5998 V | 1.7999 V / 1.6000 V |
| highest low tt / ss | 0.0025 V / 0.0016 V | 0.0000 V / 0.0000 V |

Inside, M sits at 0.43 V / 1.16 V (tt) and 0.32 V / 0.96 V (ss) in its weak states (schematic,
ideal inputs); MB and X are at the rails.

## Template numbers used
Row 2.72 um, site 0.46 um, width 12 sites (5.52 um, 15.01 um²); met1 rails 0.48 um; nwell
1.305–2.91; strips nfet 0.235–0.655, pfet 1.905–2.485; poly rows L/M/H; pins on li1 over site
centres (A0, A1 and S at x 0.23 — A0 on the pfet contact, A1 on the nfet contact, S on its row-H
pad — and X at 5.29). `[limits] max_sites = 18` (2 × the kit's 9).

## Layout path
**lclayout was tried first**: its run on `ec_mux2_gdi_1.lclayout.sp` (`make lclayout
CELL=ec_mux2_gdi_1`) is recorded in [lclayout.json](lclayout.json), with what it placed, where it
stopped and whether its GDS signs off.
The shipped layout is the hand generator `layout.py`:

```
chain 1  A0 [S] M (pfet) / A1 [S] M (nfet)            GDI mux of the data pins
chain 2  A1B [A1] rails [A0] A0B                      data inverters; the pfet strip runs on:
         ... A0B [S] MB [M] VPWR [MB] X     (pfets)
chain 3  A1B [S] MB [M] VGND [MB] X         (nfets)
```

li1 columns: M, A1B, A0B, MB, X (pin). A0 runs on P1 from chain 1 to the A0 gate, whose row-H pad
reaches up to P1; A1 on N1 to the A1 gate, whose row-L pad reaches down to N1 (those two gates
stand 0.34 um from their contacts for it). T1 carries A1B (column to chain 3's nfet contact) and
MB (column to its row-L pad), T2 carries M to its row-M pad, T3 carries S between its row-H pads.
No primitive was missing.

What limits the width: the 0.34 um contact spacing around the two data-inverter gates, two
diffusion breaks (chain 1 | chain 2, and the nfet strip after A0B), and the M/MB pads around the
second rail contact (0.48 um apart on rows M and L).

## Measured (build/ec_mux2_gdi_1/report.json, cascaded bench, beside the kit's mux2_1)
| | ec_mux2_gdi_1 | sky130_fd_sc_hd__mux2_1 |
|---|---|---|
| width / area | 12 sites, 15.01 um² | 9 sites, 11.26 um² |
| worst delay tt 27 C 1.80 V | 568 ps (A0→X; S→X 486, A1→X 272) | 330 ps (S→X) |
| worst delay ss 100 C 1.60 V | 718 ps (A0→X) | 569 ps (S→X) |
| energy per transition tt / ss | 43.0 / 23.8 fJ | 15.9 / 12.6 fJ |
| VOH min / VOL max tt | 1.7999 / 0.0025 V | 1.7999 / 0.0000 V |

Magic DRC (full) and the KLayout deck: 0 and 0 between taps and in the abutment array; LVS:
unique match. The grader fault `select_and_data_swapped` (goals.toml's fault list, `tests/test_grade.py`)
swaps the S and A0 labels of a copy and grades it: it loses LVS, the pin-position line and the vectors at tt and
ss (the copy drives and loads itself in the cascade), and may lose only delay and energy.
