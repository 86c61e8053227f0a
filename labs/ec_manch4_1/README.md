# ec_manch4_1 — four-bit Manchester carry chain, footed domino with keepers (31T)

C(k+1) = Gk + Pk·Ck for k = 0..3, C0 = CIN: the carries of a four-bit adder from each bit's
propagate Pk (Ak xor Bk) and generate Gk (Ak and Bk), evaluated on one precharged chain.
Pins: CLK CIN P0 G0 P1 G1 P2 G2 P3 G3 VGND VNB VPB VPWR C1 C2 C3 C4.

## Function and clocking
The textbook Manchester carry chain in footed domino (none of the reference papers has a domino
section). Five chain nodes, X0 and NC1..NC4, are linked by the pass nfets P0..P3:

- CLK low, **precharge**: a pfet per node pulls X0 and NC1..NC4 to VDD; the footers are off and
  the output inverters hold C1..C4 low;
- CLK high, **evaluate**: X0 discharges if CIN = 1 (through its footer); NC(k+1) discharges if
  Gk = 1 (through its own footer) or if Pk = 1 and NC(k) (or X0) discharges; Ck = not NCk through
  an inverter and stays 1 until CLK falls (the nodes cannot recharge during evaluate);
- a **keeper** per carry node (gate Ck, L 0.35) holds NCk high while Ck is low. X0 has no
  keeper and drives no output; the domino tests find NC1..NC4 as the dynamic nodes.

Derivation of `[logic]` (lab.toml): a carry node NC(k+1) is low when it conducts to a footer. It
reaches a footer through its own generate nfet (Gk), or through Pk to NC(k) and on (Pk·Ck), or
backwards through P(k+1) to NC(k+2) and that node's generate nfet (G(k+1)·P(k+1)), and so on. The
backward terms all contain Pj·Gj of one bit, which a real adder never produces (propagate = A xor
B and generate = A and B exclude each other), so lab.toml states `[cell] valid = "~(P0 & G0) &
..."`: the bench and the domino tests apply only the 162 valid codes (3 states per bit times CIN),
on which C(k+1) = Gk + Pk·Ck. `ec_manch4_1.v` models the network on every code (low while CLK is
low, set while CLK is high and the node conducts, held until CLK falls); `tests/test_domino.py`
runs it in Icarus over all 512 input combinations. SKY130 forces only the bodies on the rails and
the template's `nfet_01v8` / `pfet_01v8_hvt`.

## Devices (31T)
| device | role | net D–G–S | W / L (um) |
|---|---|---|---|
| MN0, MN1 | carry-in footer, CIN | F0–CLK–VGND, X0–CIN–F0 | 0.64 / 0.15 |
| MP0 | X0 precharge | X0–CLK–VPWR | 0.42 / 0.15 |
| MNk1 (k = 1..4) | pass nfet P(k−1) | NC(k−1)–P(k−1)–NCk (NC0 = X0) | 0.64 / 0.15 |
| MNk2, MNk3 | generate G(k−1), its footer | NCk–G(k−1)–Fk, Fk–CLK–VGND | 0.42 / 0.15 |
| MPk1 | precharge | NCk–CLK–VPWR | 0.42 / 0.15 |
| MPk2 | keeper | NCk–Ck–VPWR | 0.42 / **0.35** |
| MPk3 / MNk4 | output inverter | Ck–NCk–VPWR / Ck–NCk–VGND | 0.58 / 0.15, 0.42 / 0.15 |

The chain path (CIN, its footer, the four pass nfets) is W 0.64; the generate nfets and their
footers stay at 0.42, which makes the generate-then-propagate path the slowest one (measured
below: G0 through P1..P3 to C4, 2115 ps at ss −40 C, against 1753 ps for CIN through P0..P3). The
keepers are long (L 0.35) so that four of them along a discharging chain do not hold it up;
other sizes were not measured for this lab.

## Layout
**lclayout was tried first**: its run on `ec_manch4_1.lclayout.sp` (`make lclayout
CELL=ec_manch4_1`) is recorded in [lclayout.json](lclayout.json), with what it placed, where it
stopped and whether its GDS signs off.
**Shipped: the hand layout `layout.py`**, 32 sites (14.72 um, 40.04 um²) of 64 allowed: a
carry-in block, then one block per bit.

```
nfet  GND [CLK] F0 [CIN] X0 | [P0] NC1 [G0] F1 [CLK] GND [NC1] C1 | NC1 [P1] NC2 [G1] F2 [CLK] GND [NC2] C2 | ...
pfet  VPWR [CLK] X0         |      VPWR [C1] NC1 [CLK] VPWR [NC1] C1 |      VPWR [C2] NC2 [CLK] VPWR [NC2] C2 | ...
```

- Each bit: the pass nfet Pk from the previous node to NC(k+1); the generate nfet and its footer;
  one CLK column (footer below, NC(k+1)'s precharge above); Gk's column is split, Gk below (pad
  row L) and the keeper (gate C(k+1)) above (pad row H); the output inverter ends the block.
- The nfet strip is W 0.64 where the pass and carry-in devices are and steps back to 0.42 past
  each Pk gate, before the row-L pad of Gk.
- Tracks: CLK on T2 across the cell; each carry node on T1 (its contact after Pk, the precharge /
  keeper drain, the inverter pad, the next block's first contact); C(k+1) on T3 from the keeper pad
  to the output column. Pins: Gk pads on site centres, Pk, CIN, CLK with li1 flags above their
  pads, Ck columns at each block's right end.
- Router access: the row-L pad of Gk lies under NC(k+1)'s T1 met1, so each Gk pin's li1 runs down
  from the pad over the Gk gate to y = 0.255; an mcon with its met1 landing fits there between T1
  and the VGND rail (`block.pin_access`: every signal pin reachable).

## Views
`ecdora views ec_manch4_1` writes the LEF, the tt and ss Liberty (26 clock arcs, 24 eval arcs, 24
constraint bisections per corner) and `datasheet.md`: tt 20 min, ss 11.8 min on a loaded machine
(8 jobs on 2 to 4 cores). Two things the characteriser learnt from this cell, both generic:
- an eval arc's input falls once its window has passed; at ss, G0 fell 1.08 ns into evaluate,
  before NC2..NC4 had discharged through P1..P3, and their keepers (outputs still low) pulled NC1
  back up (C1 sagged to 1.42 V). Such an arc now retries with longer windows, as an output that
  has not settled does; with them C1 holds;
- CIN -> C2's setup_falling at ss (a late-rising CIN must still carry through P0, P1 before the
  clock falls) needs more than the bisection's first 1.6 ns range; the range now doubles, up to
  half the clock period, until its ends bracket the constraint.

## Sign-off (build/ec_manch4_1/report.json)
Clocked bench, 6 ns cycles (3 ns precharge / 3 ns evaluate, lab.toml `[clock] period_ns`), on the
sensitizing set (`[bench] vectors = "sensitizing"`, README of the project, "The cascaded bench"):
11 of the 162 valid codes, each in a setup and a race cycle, every output checked against the
Verilog model. The set includes CIN through all four propagates and G0 through P1..P3, the longest
paths. The kit has no carry chain: the reference is one `sky130_fd_sc_hd__maj3_1` per bit (its
majority is a full adder's carry, C(k+1) from Ak, Bk, Ck), benched combinationally (`[reference]
logic`). What is compared: our CLK→C4 and input→C4 (four carries) against one maj3's input→X (one
carry); energy per clock cycle of the whole chain against maj3's per input transition.

The environment is three driver copies and two load copies of the chain, not nine and eight: with
every propagate low each carry follows its own generate (C(k+1) = Gk), so one copy drives four of
the DUT's nine inputs from C1..C4 (`bench.environment`), and each load copy takes C1..C4 on its
G0..G3. Every DUT input is still the output of a chain and every carry still drives two chain
inputs; the carries now load generate gates instead of carry-in gates. With 18 copies the bench
gave 1033 / 2069 ps and 116.5 / 98.5 fJ (tt / ss) and a grading took 76 s on 2 quiet cores; with 6,
the figures below and 27 s.

| | ec_manch4_1 | sky130_fd_sc_hd__maj3_1 (one bit) |
|---|---|---|
| width / area | 32 sites, 40.04 um² | 8 sites, 10.01 um² |
| transistors | 31 | |
| worst delay tt 27 C 1.80 V | 988 ps (CIN→C4); CLK→C4 978, CLK→C1 343 | 411 ps |
| worst delay ss 100 C 1.60 V | 1979 ps (CIN→C4); CLK→C4 1946, CLK→C1 585 | 697 ps |
| precharge CLK↓→C↓ tt / ss | 211 / 349 ps | — |
| energy tt / ss | 108.3 / 92.0 fJ per cycle (clock pin 2.07 / 1.67 fJ) | 12.0 / 9.4 fJ per transition |
| lowest high / highest low tt | 1.800 V / 0.04 mV | 1.800 V / 0.0 mV |
| lowest high / highest low ss | 1.598 V / 0.02 mV | 1.600 V / 0.0 mV |

DRC: Magic (full) 0 and KLayout deck 0, between taps and in the abutment array. LVS: unique match.

## The domino numbers (lab.toml [domino]; extracted netlist with R and C)
The tests run at a 8 ns clock (`[domino] period_ns`): 4 ns evaluate phases, so that inputs rising
1 ns into evaluate (the race case) still leave room for the 2.2 ns chain at ss −40 C.

| test | stated number | corner | measured | margin / how chosen |
|---|---|---|---|---|
| (a) keeper hold | NC1..NC4 ≥ 0.9 VDD (1.755 V) through a **2 us evaluate phase**, every input at 0.1 VDD (0.195 V) | ff 125 C 1.95 V | 1.950 V (all four nodes), outputs ≤ 21 mV | NC1's keeper removed (layout.py's `keeper` mark): NC1 1.030 V, C1 0.098 V (fails) |
| (b) evaluate window | CLK→Ck and input→Ck **≤ 2600 ps** | ss −40 C 1.60 V | worst 2115 ps (P3→C4, P3 rising last, CIN = G0 = P1 = P2 = P3 = 1) | 23 %; the path is G0 through P1..P3 (2210 ps, CLK→C4, with the earlier 9-copy environment) |
| (c) noise pulse | **0.35 VDD (0.68 V), 200 ps** at half height, 50 ps edges, on all nine inputs at once, mid-evaluate: outputs ≤ 0.1 VDD, nodes ≥ 0.9 VDD | ff 125 C 1.95 V | nodes ≥ 1.839 V, outputs ≤ 21 mV | sweep (earlier 9-copy environment, nodes then 1.839 V at 0.35 VDD as now): 0.375 / 0.40 / 0.45 / 0.50 VDD give 1.797 / 1.740 / 1.597 / 1.284 V (min node): the limit is about 0.39 VDD |
| (d) charge sharing | droop ≤ **0.05 VDD (80 mV)**, `share_previous = "ones"` | ss −40 C 1.60 V | 15.6 mV (0.010 VDD) on NC4: after CIN = G0..G3 = 1, the pattern with G3 low (NC4 stays high while NC1..NC3 evaluate) | about five times the measured droop (the previous 0.15 VDD left the test without meaning); a run over all 138 valid patterns that evaluate an output to 0 was started and not finished in this session |

Faults (goals.toml's fault list, graded in tests/test_grade.py): the box layout.py marks `keeper` is NC1's keeper channel
(deleting it makes (a) fail); the one it marks `footer_contact` is the carry-in footer's VGND
contact (removing it makes LVS fail); the reduced bench fails a schematic copy without G3's nfet.
