# ec_maj3_dom_1 — footed domino majority gate with keeper (10T)

X = A·B + CIN·(A + B) (the carry of a full adder), evaluated in domino logic on a clock.
Pins in the kit's order for a clocked cell (clock first, as `dfxtp`): CLK A B CIN VGND VNB VPB VPWR X.

## Function and clocking
Issue 7 sets the semantics; none of the reference papers (the full-adder papers the adder labs cite)
has a domino section (*Design of two Low-Power full adder cells using GDI structure and hybrid CMOS
logic style* only cites a diode-footed domino paper among its references), so the schematic follows the
textbook footed domino gate:

- CLK low, **precharge**: the pfet MP1 pulls the dynamic node DYN to VDD, the footer MN6 is off,
  the output inverter holds X low;
- CLK high, **evaluate**: MN6 conducts; if the majority of A, B, CIN is 1 the pull-down
  A·B + CIN·(A + B) discharges DYN and X rises; it then stays 1 until CLK falls (DYN cannot
  recharge during evaluate). Inputs must only rise during evaluate (domino rule);
- the **keeper** MP2 (gate X, VPWR to DYN) holds DYN high against leakage and noise while X is low.

The Verilog model `ec_maj3_dom_1.v` says exactly this (X = 0 while CLK = 0; X set to 1 while
CLK = 1 and the majority holds; held until CLK falls), with specify arcs CLK→X, A→X, B→X, CIN→X.
`tests/test_domino.py` runs it in Icarus over every input combination: low in precharge,
[logic] in evaluate, and still 1 after the inputs fall in evaluate.

SKY130 forces only the bodies (bulk CMOS: nfet bodies on VNB, pfet bodies on VPB) and the
template's device choice: `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8_hvt`.

## Devices (10T: 6 in the footed pull-down, precharge, keeper, output inverter)
| device | role | net D–G–S | W / L (um) |
|---|---|---|---|
| MN1, MN2 | A·B branch | DYN–A–NAB, NAB–B–FOOT | 0.42 / 0.15 |
| MN3 | CIN branch | DYN–CIN–NC | 0.42 / 0.15 |
| MN4, MN5 | A‖B under CIN | NC–A–FOOT, NC–B–FOOT | 0.42 / 0.15 |
| MN6 | footer | FOOT–CLK–VGND | 0.42 / 0.15 |
| MP1 | precharge | DYN–CLK–VPWR | 0.42 / 0.15 |
| MP2 | keeper | DYN–X–VPWR | 0.42 / 0.15 |
| MP3 / MN7 | output inverter | X–DYN–VPWR / X–DYN–VGND | 0.58 / 0.15, 0.42 / 0.15 |

**Keeper size (W 0.42, L 0.15, hvt) — from measurement.** The keeper fights the pull-down's
weakest path (three 0.42 nfets in series: CIN, A or B, footer) whenever the gate evaluates. With
the strip's 0.58 um the extracted cell did not evaluate at all at ss 100 C (A = CIN = 1: X stayed
at 4 mV). At schematic level, against the same path at ss 100 C, 1.60 V, 3 fF load: W 0.58 never
switched; W 0.42 switched in 455 ps; L 0.25 and 0.35 at W 0.42 gave 361 and 346 ps but cost a wider
contact pitch this 10-site row has no room for. W 0.42 is the smallest pfet; the hold test (a)
below shows it is still ample (DYN stays at 1.950 V of 1.95 V), and the precharge pfet shares the
narrowed strip (W 0.42 as well).

## Layout
**lclayout was tried first**: its run on `ec_maj3_dom_1.lclayout.sp` (`make lclayout
CELL=ec_maj3_dom_1`) is recorded in [lclayout.json](lclayout.json), with what it placed, where it
stopped and whether its GDS signs off.
The shipped layout is the hand layout `layout.py`, 10 sites (4.60 um, 12.51 um², the same as the
kit's maj3_1):

```
nfet  n2 [B] F [A] n2 [CIN] DYN [A] n1 [B] F [CLK] GND ==== GND [DYN] X
pfet                                      VPWR [CLK] DYN [X] VPWR [DYN] X
```

- The parallel A‖B pair sits at the left end; n2's two contacts are joined by a low li1 hop
  (y 0.765–0.935) over the F contact, so the pads there and CIN's are on row H.
- CLK is one full gate column: footer below, precharge above. The keeper is a p-only gate; under it
  the nfet strip is plain GND diffusion with a rail contact on each side.
- The precharge and keeper pfets use the top 0.42 um of the pfet strip; the strip steps back to
  0.58 um 0.075 um right of the keeper gate (poly.4), for the inverter pfet. Their licons are centred
  on the narrow part (y 2.275).
- Tracks: F on N1; DYN is an li1 column between the CIN and A gates (0.34 um from both) with mcons
  on T1 (to the inverter's row-L pad) and P1 (to the precharge/keeper drain); A on T3, B on T2 (the
  left B pad's li1 drops from row H), X on T3 right of the keeper pad. CIN and CLK pads are li1 only.
- Pins: A, B and CIN have li1 flags above row H (no pfets over the pull-down); CLK widens along
  row M; X is the right-edge column.

What limits the width: the 0.34 um clearance on both sides of the DYN column and the 0.48 um pitch
wherever a row-M pad (B, CLK) neighbours a row-H pad; 10 sites of 16 allowed.

## Sign-off: the clocked bench
`ecdora check` runs the clocked bench (src/ecdora/bench.py, `run_clocked_bench`): every input
combination, Gray order, each in two 4 ns CLK cycles (2 ns precharge, 2 ns evaluate; lab.toml
[clock] period_ns = 4): a *setup* cycle whose driver copies are clocked 1 ns early (inputs settled
before CLK rises: CLK→X) and a *race* cycle whose drivers share the DUT clock (inputs rise during
evaluate as in a domino chain: input→X from the last input to rise). Drivers and loads are copies
of the cell, as in the combinational bench. X must equal the model at the end of each evaluate
half and be low at the end of each precharge half. 2 ns of evaluate are needed because a race
cycle holds two stages (driver + DUT) at ss. Energy is Vdut's per clock cycle (the DUT clock pin's
own charge comes from an ideal source, reported apart as clock_energy_fj).

The kit has no domino majority; the reference is `sky130_fd_sc_hd__maj3_1` (its C is our CIN)
in the ordinary combinational bench. What is compared: our CLK→X and input→X during evaluate
against maj3's input→X; our energy per clock cycle (which precharges and, for half the patterns,
discharges DYN every cycle) against maj3's energy per input transition.

| | ec_maj3_dom_1 | sky130_fd_sc_hd__maj3_1 |
|---|---|---|
| width / area | 10 sites, 12.51 um² | 10 sites, 12.51 um² |
| worst delay tt 27 C 1.80 V | 456 ps (B→X in evaluate); CLK→X 436 ps | 411 ps (C→X); A→X 200 ps |
| worst delay ss 100 C 1.60 V | 864 ps (B→X); CLK→X 812 ps | 697 ps (C→X); A→X 323 ps |
| precharge CLK↓→X↓ tt / ss | 300 / 469 ps | — |
| energy tt / ss | 34.2 / 28.0 fJ per cycle | 12.0 / 9.4 fJ per transition |
| lowest high / highest low | 1.800 V / 0.0001 V (tt), 1.566 V / 0.0008 V (ss) | 1.800 V / 0.00004 V (tt) |

DRC: Magic (full) and the KLayout deck 0 and 0 between taps and in the abutment array. LVS:
unique match. Our domino gate is not faster than maj3 here: the keeper fight and three series
nfets on the 0.42 um strip cost more than the domino saves on a single gate.

## The domino numbers (lab.toml [domino], src/ecdora/domino.py; extracted netlist with R and C)
Each test is one check that can fail; they run in `ecdora check` (report.json `domino`) and in
`tests/test_domino.py`; the keeper and footer-contact faults are graded in `tests/test_grade.py`.

| test | stated number | corner | measured | margin |
|---|---|---|---|---|
| (a) keeper hold | DYN ≥ 0.9 VDD (1.755 V) for a **2 us evaluate phase** (slowest clock 250 kHz) with A, B, CIN at 0.1 VDD (0.195 V, the bench's highest logic 0) | ff 125 C 1.95 V | 1.950 V; X ≤ 4 mV | keeper removed: 1.561 V at 2 us (fails) |
| (b) evaluate window | CLK→X and input→X **≤ 850 ps** for every evaluating pattern | ss −40 C 1.60 V | worst 702 ps (CLK→X, A = CIN = 1) | 21 % |
| (c) noise pulse | **0.35 VDD (0.68 V), 200 ps** at half height, 50 ps edges, on A, B and CIN at once, mid-evaluate: X ≤ 0.1 VDD, DYN ≥ 0.9 VDD | ff 125 C 1.95 V | DYN 1.910 V, X 4 mV | DYN leaves 0.9 VDD between 0.45 and 0.50 VDD; X stays below 15 mV up to 0.6 VDD |
| (d) charge sharing | droop VDD − min(DYN) **≤ 0.12 VDD (0.192 V)** | ss −40 C 1.60 V | 0.132 V (0.083 VDD): after A = B = C = 1, pattern CIN only (NC discharged, then shared) | measured 0.117 V tt, 0.088 V ff, 0.134 V ss 100 C |

How each was chosen: (a) at a 1 us phase the keeper-less copy still held 1.80 V (clock feed-through
first lifts DYN to 2.05 V), so the phase is 2 us, where it falls to 1.56 V while the keeper holds
1.950 V; the inputs sit at the highest voltage the bench still reads as 0, the leakage case a
preceding stage may leave. (b) measured 702 ps at ss −40 C (the 100 C ss corner is slower, 818 ps,
and the sign-off bench at ss 100 C covers it within its 2 ns evaluate phase). (c) the amplitude
sweep at 200 ps width (0.40, 0.45, 0.50 VDD: DYN 1.853, 1.769, 1.664 V) puts the limit at about
0.46 VDD; 0.35 VDD is stated. (d) the worst droop over all (previous, pattern) pairs with inputs low
in precharge is 0.083 VDD at both ss corners; 0.12 VDD is stated.

Faults (goals.toml's fault list, graded in tests/test_grade.py): deleting the keeper's channel from a copy of the layout (the box
layout.py marks `keeper`) makes (a) fail at ff 125 C (DYN 1.561 V < 1.755 V); removing the footer's
drain contact (marked `footer_contact`, on F) makes LVS fail.
