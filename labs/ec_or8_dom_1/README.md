# ec_or8_dom_1 — footed domino eight-input OR with keeper (13T)

X = A + B + C + D + E + F + G + H, evaluated in domino logic on a clock.
Pins: CLK A B C D E F G H VGND VNB VPB VPWR X.

## Function and clocking
Issue 7's domino semantics, as ec_maj3_dom_1 (none of the reference papers has a
domino section; this is the textbook footed domino OR): CLK low precharges DYN through MP1 (the
footer MN9 is off, X = 0); CLK high evaluates: any input at 1 discharges DYN through its own nfet
and the footer, and X rises; the keeper MP2 (gate X) holds DYN while X is low. `ec_or8_dom_1.v`
models it (X = 0 while CLK = 0; set when any input is 1 while CLK = 1; held until CLK falls);
`tests/test_domino.py` runs it over all 256 input combinations. SKY130 forces only the bodies on
the rails and the template's `nfet_01v8` / `pfet_01v8_hvt`.

## Devices (13T)
| device | role | net D–G–S | W / L (um) |
|---|---|---|---|
| MN1…MN8 | pull-down, one per input | DYN–A…H–FOOT | 0.42 / 0.15 |
| MN9 | footer | FOOT–CLK–VGND | 0.42 / 0.15 |
| MP1 | precharge | DYN–CLK–VPWR | 0.58 / 0.15 |
| MP2 | keeper | DYN–X–VPWR | **0.58** / 0.15 |
| MP3 / MN10 | output inverter | X–DYN–VPWR / X–DYN–VGND | 0.58 / 0.15, 0.42 / 0.15 |

### Why the keeper matters here, and its size (measured)
With eight nfets in parallel on DYN, every leakage and noise current is eight times that of one
input, while every evaluating path is short (input nfet + footer). Measured at schematic level
(the CDL with the keeper width edited, `domino.run_tests` on it):

| keeper W (L 0.15) | DYN after 2 us hold, ff 125 C, inputs 0.195 V | noise 0.35 VDD / 200 ps, ff: DYN min | evaluate worst, ss −40 C / ss 100 C |
|---|---|---|---|
| none | 0.008 V (X switched) | 0.594 V (X switched) | 153 / 152 ps |
| 0.42 | 1.949 V | 1.700 V (fails 1.755) | 223 / 234 ps |
| **0.58** | 1.950 V | 1.767 V | 254 / 336 ps |
| 0.84 | — | 1.823 V | 490 ps / **never** |
| 1.00, 1.26 | — | 1.842, 1.862 V | never / never |

The hold is not the limit (even the smallest keeper holds DYN at 1.95 V; without one, eight
leaking nfets at 0.1 VDD discharge DYN in well under 2 us). The limit is noise against
evaluation: at W 0.84 the hvt keeper already wins against one input nfet plus the footer at ss
100 C and the gate never evaluates. W 0.58 (the full pfet strip, no extra area) is the largest
that evaluates with margin. A wider footer speeds evaluation but costs noise margin (keeper 0.58
with footer 0.84: evaluate 186 / 208 ps, noise DYN 1.700 V), so the footer stays at 0.42.

### Charge sharing
In a single-level OR, every pattern that leaves X at 0 has all eight inputs low, so DYN is never
connected to FOOT during such an evaluate phase and cannot share charge with it (in a domino
chain inputs are low during precharge and only rise during evaluate). What remains is clock
feed-through and leakage: test (d) measures under 1 mV. The node that does share charge is
FOOT (eight sources and the footer drain), but only while an input is high, i.e. when DYN is
discharging anyway. The large DYN capacitance (four shared drain contacts, keeper, precharge,
inverter) is what makes the noise and hold numbers above comfortable.

## Layout
**lclayout was tried first**: its run on `ec_or8_dom_1.lclayout.sp` (`make lclayout
CELL=ec_or8_dom_1`) is recorded in [lclayout.json](lclayout.json), with what it placed, where it
stopped and whether its GDS signs off.

**Shipped: the hand layout `layout.py`**, 14 sites (6.44 um, 17.52 um²):

```
nfet  F [A] DYN [B] F [C] DYN [D] F [E] DYN [F] F [G] DYN [H] F [CLK] GND ===== GND [DYN] X
pfet                                                       VPWR [CLK] DYN [X] VPWR [DYN] X
```

- The eight input nfets share their contacts: five FOOT contacts (on N1) and four DYN contacts.
  DYN runs on li1 only: the DYN contacts rise into a low hop (y 0.765–0.935) that runs over the
  FOOT contacts, the footer and under the keeper into the inverter's row-L pad; one li1 column at
  the precharge/keeper drain rises from the hop to the pfet contact (0.34 um from the CLK pad and
  from the keeper pad, so the keeper sits 0.68 um right of CLK).
- Input pads alternate rows H and M at a 0.48 um pitch; the M pads (and CLK's) sit at y 1.28,
  0.025 above row M, so their li1 clears the hop by 0.18 um (li.3; at row M it was 0.155).
- Pins: each input pad's li1 rises as a column widened at its top over a site centre (H, beside
  the precharge pfet's VPWR li1, keeps its pin below y 1.75); CLK's pad is widened over a site
  centre; X is the right-edge column. X reaches the keeper's pad on T3.

What limits the width: the eight input gates at 0.48 um (their pads on rows H/M, row L being the
DYN hop), and the 0.34 um clearances either side of the DYN column. It would fit 13 sites with the
keeper pad moved 0.1 um off its gate, but that pad then comes 0.15 um from the inverter gate
(poly.2), so 14 sites of 19 allowed.

## Sign-off (build/ec_or8_dom_1/report.json)
Clocked bench (4 ns cycles, 2 ns precharge / 2 ns evaluate; the sensitizing set of lab.toml
`[bench] vectors = "sensitizing"`: all inputs low, all high, and each input alone high, 10 of the
256 codes, each in a setup and a race cycle; drivers and two loads are copies of the cell). The kit has no or8: the
reference is `sky130_fd_sc_hd__or4_1`, benched combinationally on its own four inputs
(lab.toml `[reference] logic = { X = "A | B | C | D" }`). What is compared: our CLK→X and
input→X in evaluate against or4_1's input→X; our energy per clock cycle against or4_1's per input
transition — a four-input static OR against an eight-input dynamic one.

| | ec_or8_dom_1 | sky130_fd_sc_hd__or4_1 (four inputs) |
|---|---|---|
| width / area | 14 sites, 17.52 um² | 6 sites, 7.51 um² |
| transistors | 13 | 10 |
| worst delay tt 27 C 1.80 V | 339 ps (B→X); CLK→X 333 | 544 ps (A→X); D→X 109 |
| worst delay ss 100 C 1.60 V | 689 ps (B→X); CLK→X 670 | 969 ps (A→X); D→X 169 |
| precharge CLK↓→X↓ tt / ss | 295 / 437 ps | — |
| energy tt / ss | 55.1 / 50.9 fJ per cycle over the 10 codes (clock pin 0.70 / 0.53 fJ) | 2.1 / 1.7 fJ per transition |
| lowest high / highest low tt | 1.800 V / 0.3 mV | 1.800 V / 0.0 mV |
| lowest high / highest low ss | 1.579 V / 0.3 mV | 1.600 V / 0.2 mV |

DRC: Magic (full) 0 and KLayout deck 0, between taps and in the abutment array. LVS: unique match.
The domino OR is faster than or4_1's worst arc (its four-high pfet stack) with twice the inputs,
and costs far more energy: DYN is precharged every cycle, and the bench's cycles with any input
high (9 of the 10 codes) discharge it.

## The domino numbers (lab.toml [domino]; extracted netlist with R and C)
| test | stated number | corner | measured | margin / how chosen |
|---|---|---|---|---|
| (a) keeper hold | DYN ≥ 0.9 VDD (1.755 V) through a **2 us evaluate phase**, all eight inputs at 0.1 VDD (0.195 V) | ff 125 C 1.95 V | DYN 1.950 V, X 1.1 mV | keeper removed: DYN 1.109 V after 250 ns, 0.196 V at 1 us, 0.008 V at 2 us (fails) |
| (b) evaluate window | CLK→X and input→X **≤ 650 ps**, the 9 evaluating codes of the sensitizing set | ss −40 C 1.60 V | worst 510 ps (CLK→X, one input high; the same over all 255 evaluating patterns) | 27 %; at ss 100 C the worst is 673 ps, covered by the sign-off bench's 2 ns evaluate phase |
| (c) noise pulse | **0.30 VDD (0.585 V), 200 ps** at half height, 50 ps edges, on all eight inputs at once, mid-evaluate: X ≤ 0.1 VDD, DYN ≥ 0.9 VDD | ff 125 C 1.95 V | DYN 1.852 V, X 4.7 mV | sweep at 200 ps: 0.35 / 0.38 / 0.40 VDD give DYN 1.768 / 1.703 / 1.653 V: the limit is about 0.36 VDD |
| (d) charge sharing | droop ≤ **0.02 VDD (32 mV)**, `share_previous = "ones"` | ss −40 C 1.60 V | 0.2 mV (all inputs 0 after all inputs 1) | with every (previous, pattern) pair (512 cycles): 0.6 mV tt, 0.8 mV ss 100 C, 0.7 mV ff |

(a) 2 us is the hold of ec_maj3_dom_1; here the keeper-less copy already fails after 250 ns.
(c) is lower than the majority gates' 0.35 VDD because the pulse drives eight nfets at once; 0.30
VDD keeps about 0.06 VDD to the measured limit. (d) the only pattern that evaluates to 0 is all
zeros (see Charge sharing), and "ones" (the all-ones pattern before it, which leaves FOOT
discharged) is the worst previous pattern; the full 512-cycle sequence gave the same result and
is only slower. 0.02 VDD is stated instead of 0.12 VDD so that the test still means something for
this cell.

Faults (goals.toml's fault list, graded in tests/test_grade.py): the box layout.py marks `keeper` is the keeper's channel (deleting
it makes (a) fail); the one it marks `footer_contact` is the footer's drain contact on FOOT, which
is also the H input's source (removing it leaves H's nfet and the footer on an island of their own;
LVS fails). `ecdora check` signs off in 37 s (the 256-code bench took 312 s).
