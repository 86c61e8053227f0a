# ec_xor3_ddom_1 — dual-rail footed domino XOR3 / XNOR3 (22T)

X = A ⊕ B ⊕ CIN and XN = its complement, each from its own domino gate (precharge pfet, keeper,
static output inverter), evaluated from **dual-rail inputs**: every input comes with its
complement pin, as real dual-rail domino logic delivers it (the previous dual-rail stage's two
outputs). Pins: `CLK A AN B BN CIN CINN VGND VNB VPB VPWR X XN` (XN is the complement output).

## Function and clocking
None of the reference papers has a domino section; the schematic is the textbook
dual-rail (DCVS-style) domino gate with one shared nfet tree:

- CLK low, **precharge**: MP1/MP4 pull DX/DXN to VDD, the output inverters hold X = XN = 0; MP7/MP8
  also precharge the tree's middle nodes NS0/NS1 (see charge sharing below). All input rails are
  0 (a dual-rail domino signal is 0/0 while its source precharges).
- CLK high, **evaluate**: one rail of each input rises. The tree is three levels: CIN/CINN over
  the footers (NC1, NC0), B/BN (NS1 grounded when B ≠ CIN, NS0 when B = CIN), A/AN
  (DX = A·NS0 + AN·NS1, DXN = A·NS1 + AN·NS0). Exactly one of DX, DXN discharges, so exactly
  one of X, XN rises. Keepers MP2/MP5 (gated by X/XN) hold the other node.

`[logic]` and the Verilog model `ec_xor3_ddom_1.v` give each network's conduction function on
every rail combination (computed from the network's connectivity; sneak paths add no term):
X = A·B·CIN + A·BN·CINN + AN·B·CINN + AN·BN·CIN, which on dual-rail codes is A ⊕ B ⊕ CIN. The
cell is specified on dual-rail codes only: with both rails of a pair high both nodes would pull
through the same bottom devices against two keepers, which this sizing does not win (the first
bench, driving all 64 rail combinations, showed B = BN = 1 codes not evaluating).

**Shared change (dual-rail inputs).** The clocked bench could not express "AN is the complement
of A": it drove every data pin as an independent input. `lab.toml [cell] complements =
{AN = "A", BN = "B", CINN = "CIN"}` now tells `src/ecdora/bench.py` (`complements`,
`vector_inputs`, `expand`) and `src/ecdora/domino.py` that vectors range over A, B, CIN and that
each complement pin carries the inverse of its true pin while the clock is high (both low while
it is low). Drivers: one driver copy per DUT pin, as before; a driver whose driven input has a
complement gets the inverse source on it, so every driver is itself a legal dual-rail stage.
Labs without `complements` are unchanged (ec_maj3_dom_1 re-checked).

SKY130 forces only the bodies (nfets on VNB, pfets on VPB) and the template's devices
(`nfet_01v8`, `pfet_01v8_hvt`).

## Devices (22T: 12 tree nfets with two footers, 2 internal precharge, 2 × (precharge, keeper, inverter))
| device | role | D–G–S | W / L (um) |
|---|---|---|---|
| MN9, MN10 | A level, DX | DX–A–NS0, DX–AN–NS1 | 0.65 / 0.15 |
| MN11, MN12 | A level, DXN | DXN–A–NS1, DXN–AN–NS0 | 0.65 / 0.15 |
| MN5..MN8 | B level | NS1–B–NC0, NS1–BN–NC1, NS0–B–NC1, NS0–BN–NC0 | 0.65 / 0.15 |
| MN1, MN4 | CIN level | NC1–CIN–F1, NC0–CINN–F2 | 0.65 / 0.15 |
| MN2, MN3 | footers | F1–CLK–VGND, F2–CLK–VGND | 0.65 / 0.15 |
| MP1, MP4 | precharge DX, DXN | DX–CLK–VPWR, DXN–CLK–VPWR | 0.42 / 0.15 |
| MP7, MP8 | precharge NS0, NS1 | NS0–CLK–VPWR, NS1–CLK–VPWR | 0.42 / 0.15 |
| MP2, MP5 | keepers | DX–X–VPWR, DXN–XN–VPWR | 0.42 / **0.25** |
| MP3 / MN13 | X inverter | X–DX–VPWR / X–DX–VGND | 0.90 / 0.15, 0.42 / 0.15 |
| MP6 / MN14 | XN inverter | XN–DXN–VPWR / XN–DXN–VGND | 0.90 / 0.15, 0.42 / 0.15 |

How the sizes came from measurement:
- **Keeper W 0.42, L 0.25.** Schematic level, four series nfets (W 0.42 then) against the keeper,
  ss 100 °C: keeper L 0.15 → CLK→X 1786 ps (the fight), L 0.25 → 565 ps, L 0.35 → 504 ps. L 0.25
  leaves the hold and noise tests with large margins (below).
- **Tree W 0.65.** With the tree at W 0.42 the extracted cell needed ~1000 ps CLK→X at ss −40 °C;
  on that netlist W 0.64 for the A/B levels gave 830 ps, and for the whole tree including CIN
  levels and footers 625 ps. The strip grows to W 0.65 because every tree pad is on row M or H.
- **Inverter pfets W 0.90** (a high-skew inverter: X only has to rise fast in evaluate); with
  W 0.58 the hvt pfet at −40 °C tripped only when DX had fallen to ~0.4 V.
- **MP7/MP8, internal precharge.** Without them (first, 20T version of this cell) the charge
  sharing test measured a droop of **0.485 V (0.30 VDD)** at ss −40 °C (DX sharing with NS1 and
  NC0 after all of them were discharged): junction capacitance dominates (scaling the internal
  nodes' wiring capacitance to 20 % still left 0.42 V). Adding the two precharge pfets to that
  extracted netlist cut it to 0.011 V — the A-level nfet isolates DX until a precharged NS node
  has fallen a threshold. The shipped layout measures 0.0040 V.

## Layout
**lclayout was tried first**: its run on `ec_xor3_ddom_1.lclayout.sp` (`make lclayout
CELL=ec_xor3_ddom_1`) is recorded in [lclayout.json](lclayout.json), with what it placed, where it
stopped and whether its GDS signs off.
The shipped layout is the hand layout `layout.py`, **30 sites** (13.80 µm, 37.54 µm²); the
docstring lists the chains and tracks:

```
nfet  NC0 [BN] NS0 [AN] DXN [A] NS1 [AN] DX [A] NS0 [B] NC1 [BN] NS1 [B] NC0 [CINN] F2 [CLK] GND [CLK] F1 [CIN] NC1 | GND [DX] X | XN [DXN] GND
pfet        (patch above NS0: NS0 [CLK] VPWR [CLK] NS1)          DXN [CLK] VPWR [CLK] DX  | DX [X] VPWR [DX] X | XN [DXN] VPWR [XN] DXN
```
- The tree is one Euler path (two footers make F1/F2 plain diffusion). The crossbar of a shared
  dual-rail tree needs NS0, NS1, NC0, NC1 each twice: li1 runs vertically, met1 horizontally on
  six tracks where no pfet is above (N1, T1, T2, T3 and two more, U1 = 1.905 and U2 = 2.23,
  0.325 apart so mcon landings clear the next track; landings on neighbouring tracks are 0.395
  apart in x, closer ones touch diagonally).
- A and B need no metal: their gates run up to poly bars at y 2.10 over the short AN/BN gates.
- CLK reaches the internal precharge patch by a poly line at y 2.53 over the tree, joined to the
  clock bar (y 1.745, between row H and the precharge pfets) by a vertical above the CINN pad.
- Pins: AN, BN, CLK, X, XN on their pads or flags (CLK on its bar's contact, rotated pad with
  its own npc; X and XN flags into the break between the output columns). Every signal pin is
  li1 with room for a router's mcon and met1 landing 0.14 clear of the cell's met1
  (`block.pin_access`): A sits on a row-H pad of its gate left of the NS1 contact (T3 is free
  there; NS0, DXN, DX, NS1, BN and NC0 all cross its old pad on g4), its li1 reaching left to a
  site centre; B, CINN and CIN keep their row-M pads with li1 flags up to y 1.79, above T2 where
  no U1/U2/T3 met1 passes.

What limits the width: the 0.34/0.395 pitch that lets an li1 column pass every neighbouring pad
in the tree (four nets each need two contacts), the 1.16 µm room for the internal precharge patch
between the A and B gates, and the output section with two separate inverter/keeper groups.
30 sites of the 38 allowed (twice the kit xor3_1).

## Sign-off: the clocked bench (report.json)
The 8 dual-rail codes in Gray order, each in a setup and a race cycle of 4 ns (lab.toml [clock]).
The kit has no domino XOR3; the reference is `sky130_fd_sc_hd__xor3_1` in the combinational
bench (lab.toml `[reference] logic = {X = "A ^ B ^ C"}`, a small shared change in `check.py`:
a clocked lab may give its kit cell's own function when the pins differ). Compared: our CLK→X/XN
and input→X/XN in evaluate against xor3's input→X; energy per clock cycle against xor3's energy
per input transition.

| | ec_xor3_ddom_1 | sky130_fd_sc_hd__xor3_1 |
|---|---|---|
| width / area | 30 sites, 37.54 µm² | 19 sites, 23.77 µm² |
| worst delay tt 27 °C 1.80 V | 430 ps (BN→XN); CLK→X 419, CLK→XN 415 | 420 ps (A→X) |
| worst delay ss 100 °C 1.60 V | 700 ps (BN→XN); CLK→X 678 | 707 ps (A→X) |
| precharge CLK↓→out↓ tt / ss | 297 / 485 ps | — |
| energy tt / ss | 82.6 / 66.1 fJ per cycle (+ 2.3 / 1.8 fJ clock pin) | 37.4 / 30.0 fJ per transition |
| lowest high / highest low | 1.7999 / 0.00003 V (tt), 1.5885 / 0.00015 V (ss) | 1.7998 / 0.00007 V (tt) |

DRC: Magic (full) and the KLayout deck 0/0 between taps and in the abutment array; LVS unique match.
Both outputs together are as fast as the kit's xor3 A→X, and XN comes for free; the cost is
area (1.6×) and energy (every cycle precharges two nodes and discharges one, plus NS0/NS1).

## The domino numbers (lab.toml [domino]; extracted netlist with R and C)
Tests apply to both dynamic nodes (DX, DXN; NS0/NS1 are precharged but drive no output and are
not dynamic output nodes — a general rule added to `domino.dynamic_nodes`).

| test | stated number | corner | measured | margin |
|---|---|---|---|---|
| (a) keeper hold | DX, DXN ≥ 0.9 VDD for a **2 µs** evaluate phase with every rail at **0.2 VDD** | ff 125 °C 1.95 V | 1.9498 V both; X, XN ≤ 1 mV | keeper removed: 0.26 V |
| (b) evaluate window | CLK→out and input→out **≤ 800 ps** for every code | ss −40 °C 1.60 V | worst 639 ps | 20 % |
| (c) noise pulse | **0.5 VDD (0.975 V), 200 ps**, 50 ps edges, on all six rails at once | ff | DX/DXN ≥ 1.896 V, X/XN ≤ 6 mV | the nodes leave 0.9 VDD near 0.63 VDD |
| (d) charge sharing | droop **≤ 0.05 VDD** over every (previous, code) pair of the 8 codes | ss −40 °C | 0.0040 V (0.0025 VDD) | 0.30 VDD without MP7/MP8 |

How each was chosen: (a) at the bench's 0.1 VDD even the keeper-less copy holds (1.936 V after
10 µs: with NS0/NS1 precharged the A-level nfets have almost no drain–source voltage), so the
hold is run with the rails at a DC-noise level, 0.2 VDD, where the keeper is what holds the node
(keeper-less 0.26 V; 0.15 VDD: both hold). (b) 639 ps measured. (c) sweep at 200 ps: 0.4–0.6 VDD →
1.905, 1.900, 1.896, 1.891, 1.849 V; 0.7 VDD → 1.507 V. (d) measured 0.0040 V.
Faults (goals.toml's fault list, graded in tests/test_grade.py): the X keeper deleted (the box
layout.py marks `keeper`) fails (a); the footers' shared VGND contact removed (marked
`footer_contact`) fails LVS.

## Views
`ecdora views ec_xor3_ddom_1` writes the LEF and the tt Liberty (`ec_xor3_ddom_1__tt_025C_1v80.lib`,
6.5 min on two cores); the ss Liberty is still missing. Its leakage step stops: in the ss
operating point the copies for A = B = CIN = 0 and A = 1, B = CIN = 0 come out with X and XN both
high (DX lost to the state with its keeper off), although the history transient has X = 0. The
history seeds NS0/NS1 at 1.666 V, above the 1.60 V supply (clock feed-through onto the precharged
floating nodes); with those nodesets clamped to 0..VDD the same operating point holds X = 0. The
layout before the pin-access change fails the same way, so the fix belongs in
`characterize.leakage` (shared), not in this lab.
