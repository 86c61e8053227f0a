# ec_and4_ttn_1 — noise-tolerant footed domino AND4 (11T)

X = A·B·C·D, evaluated in footed domino on a clock, with a noise-tolerance device on the stack.
Pins in the kit's and4 order with the clock first: `CLK A B C D VGND VNB VPB VPWR X`.

## The technique: what the literature gives and what is built here
The reference paper *Design of two Low-Power full adder cells using GDI structure and hybrid CMOS
logic style* cites the twin-transistor noise-tolerant dynamic circuit technique (Balamurugan &
Shanbhag, IEEE JSSC 36(2), 2001) in its references, by title only; the paper itself is not in the repository,
so **its exact schematic could not be checked here**. What this lab takes from the noise-tolerance
literature is the principle shared by that family of techniques (the mirror and twin-transistor
circuits of Shanbhag's group): while the gate should hold, an extra transistor keeps an internal
node of the pull-down network near VDD − Vtn, so a noise pulse on the inputs meets transistors whose
source sits above their gate (negative Vgs, and a threshold raised by the body effect); the device
is controlled by the gate itself, so that a real evaluation turns it off.

Built and measured here (schematic level first, then on the extracted cell):

- an nfet **MN6, gate DYN, drain VPWR, source N1** (the node between A and B). While DYN is high
  it holds N1 at about VDD − Vtn (it also precharges N1 in the precharge phase); as a real
  evaluation pulls DYN down, MN6 turns itself off.
- variants tried and rejected (schematic, stack W 0.64, keeper L 0.25, noise on A–D at once,
  200 ps, ff 125 °C; "limit" = amplitude where DYN leaves 0.9 VDD):

| variant | noise limit | CLK→X ss 100 °C |
|---|---|---|
| plain footed domino AND4 | 0.60 VDD | 378 ps |
| "twin" nfets gated by the inputs, VPWR → the stack's nodes (W 0.42, L 0.15…2.0) | 0.65–0.70 VDD | none evaluate at ss (the twin fights the full-swing input) |
| pfets gated by the inputs, VPWR → the stack's nodes | 0.65–0.70 VDD | 900–945 ps (W 0.42 stack) |
| **nfet gated by DYN, VPWR → N2 / N1 / N3** (L 0.15) | **0.85 VDD** | 415 / 398 / 434 ps |
| the same with L 0.3 / 0.6 | 0.80 / 0.65 VDD | ≈ 420 ps |

N1 is chosen over N2 because the device's cost is a static current whenever the stack below
its node conducts while the gate does not evaluate (VPWR → MN6 → N1 → B·C·D → GND for the whole
evaluate phase): at N2 that happens for C = D = 1 (3 of 16 codes, 288 fJ per 2 ns phase at tt),
at N1 only for A = 0, B = C = D = 1.

SKY130 forces only the bodies (nfets on VNB, pfets on VPB) and the template's devices.

## Devices (11T)
| device | role | D–G–S | W / L (um) |
|---|---|---|---|
| MN1..MN4 | stack A, B, C, D | DYN–A–N1, N1–B–N2, N2–C–N3, N3–D–F | 0.64 / 0.15 |
| MN5 | footer | F–CLK–VGND | 0.64 / 0.15 |
| MN6 | source-raising nfet | VPWR–DYN–N1 | 0.42 / 0.15 |
| MP1 | precharge | DYN–CLK–VPWR | 0.42 / 0.15 |
| MP2 | keeper | DYN–X–VPWR | 0.42 / **0.25** |
| MP3 / MN7 | output inverter | X–DYN–VPWR / X–DYN–VGND | 0.58 / 0.15, 0.42 / 0.15 |

Sizes from measurement (schematic, the same test conditions): with the stack at W 0.42 a keeper
of L 0.15 never let the gate evaluate at ss 100 °C; L 0.25 gave 900 ps, and the stack at W 0.64
378 ps (plain) / 398 ps (with MN6). The stack grows to W 0.64 towards the middle, which the
template allows because every stack pad is on row M or H.

## Layout
**lclayout was tried first**: its run on `ec_and4_ttn_1.lclayout.sp` (`make lclayout
CELL=ec_and4_ttn_1`) is recorded in [lclayout.json](lclayout.json), with what it placed, where it
stopped and whether its GDS signs off.
The shipped layout is the hand layout `layout.py`, **12 sites** (5.52 µm, 15.01 µm²):

```
nfet  X [DYN] GND [CLK] F [D] N3 [C] N2 [B] N1 [A] DYN  |  N1 [DYN] VPWR
pfet  X [DYN] VPWR [CLK] DYN                             |  DYN [X] VPWR
```
- inverter and footer share the GND contact; the CLK column is footer below and precharge above
  (top 0.42 µm of the pfet strip); F, N3, N2 are plain diffusion between series gates;
- the right piece is MN6 below and the keeper above, one split column (MN6's pad row L, the
  keeper's row H), their VPWR contacts on one li1 column;
- DYN on T1, X on T3, N1 on track N1 (stack contact to MN6). Pins: li1 flags above the input
  pads, placed so a site centre falls inside; X is the left-edge column.
- router access (`block.router_access`, OpenROAD's own `pin_access` on the LEF, the cell in both
  row orientations): every input flag rises above the X track (T3) to y 2.04, where an mcon and
  its met1 fit. Between T1 and T3 (0.51 um of met1-free height at CLK) the router found no
  access point, although an mcon landing alone fits there: it needs room for its via to met2 too.
  All six signal pins are reachable.

## Views
`ecdora views ec_and4_ttn_1` writes the LEF, the tt and ss Liberty (clocked arcs, setup/hold
against CLK) and `datasheet.md`: 131 s with `taskset -c 0,1` (tt 71 s, ss 59 s). The specify
block of `ec_and4_ttn_1.v` is generated (`ecdora specify`) and matches the Liberty arcs.

What limits the width: the 0.48 µm pitch of neighbouring row-M/H pads on the stack, the 0.25 µm of
wide diffusion the footer needs beside the narrower inverter nfet (poly.7), and the separate
MN6/keeper piece. 12 sites of the 14 allowed (twice and4_1).

## Sign-off (report.json)
Clocked bench: 16 codes in Gray order, setup and race cycle each, 4 ns. The reference is the
kit's `sky130_fd_sc_hd__and4_1` in the combinational bench (same pin names). Compared: our
CLK→X and input→X in evaluate against and4's input→X; energy per clock cycle against and4's
energy per input transition. "Plain" is this extracted cell with MN6 deleted from its netlist.

| | ec_and4_ttn_1 | plain (MN6 deleted) | sky130_fd_sc_hd__and4_1 |
|---|---|---|---|
| width / area | 12 sites, 15.01 µm² | — | 7 sites, 8.76 µm² |
| worst delay tt 27 °C 1.80 V | 413 ps (A→X); CLK→X 357 | 371 ps; CLK→X 339 | 218 ps (C→X) |
| worst delay ss 100 °C 1.60 V | 685 ps (A→X); CLK→X 590 | 619 ps; CLK→X 560 | 378 ps (C→X) |
| precharge CLK↓→X↓ tt / ss | 315 / 506 ps | 303 / 485 ps | — |
| energy tt / ss | 16.7 / 8.5 fJ per cycle | 4.0 / 3.1 fJ | 2.6 / 2.1 fJ per transition |
| lowest high / highest low tt | 1.7999 / 0.0133 V | — | 1.8000 / 0.0000 V |

DRC: Magic (full) and KLayout 0/0 between taps and in the abutment array; LVS unique match.
The energy is MN6's price: most of the 12.7 fJ difference per cycle is its static current in
the A = 0, B = C = D = 1 cycles.

## The domino numbers (lab.toml [domino])
| test | stated number | corner | measured | plain (MN6 deleted) |
|---|---|---|---|---|
| (a) keeper hold | DYN ≥ 0.9 VDD for **2 µs** with A–D at **0.65 VDD** | ff 125 °C 1.95 V | 1.946 V, X 11 mV | keeper removed: fails (−0.1 V) |
| (b) evaluate window | CLK→X, input→X **≤ 700 ps** | ss −40 °C 1.60 V | 558 ps | 535 ps |
| (c) noise pulse | **0.7 VDD (1.365 V), 200 ps**, 50 ps edges, on A–D at once | ff | DYN 1.912 V, X 15 mV | DYN 1.477 V: fails |
| (d) charge sharing | droop **≤ 0.06 VDD** over all (previous, pattern) pairs | ss −40 °C | 0.046 V (0.029 VDD) | 0.235 V (0.147 VDD) |

**Noise pulse, measured on both (200 ps, ff 125 °C, DYN minimum):**
this cell 0.6 / 0.7 / 0.8 / 0.82 VDD → 1.915 / 1.912 / 1.809 / 1.718 V, limit ≈ **0.81 VDD**;
plain 0.5 / 0.55 / 0.6 / 0.65 VDD → 1.838 / 1.768 / 1.683 / 1.586 V, limit ≈ **0.56 VDD**.
So the tolerated amplitude rises from about 0.56 to 0.81 VDD; 0.7 VDD is stated.

How the others were chosen: (a) at the bench's 0.1 VDD the keeper-less copy holds as well as the
cell (1.965 V after 2 µs at 0.1, 0.3 and 0.5 VDD: MN6 keeps N1 up, so A has no drain–source
voltage and DYN loses nothing); the keeper matters against a DC level on the inputs: keeper-less
DYN holds up to 0.55 VDD and collapses from 0.6 VDD, the cell holds 1.944–1.947 V up to 0.7 VDD.
0.65 VDD is stated (both sides ≥ 0.05 VDD away). (b) measured 558 ps (CLK→X); (d) measured 0.029 VDD —
MN6 also precharges N1, which is why the plain cell shares 5× more.
Faults (goals.toml's fault list, graded in tests/test_grade.py): the keeper deleted (the box
layout.py marks `keeper`) fails (a); the VGND contact of the footer and inverter removed (marked
`footer_contact`) fails LVS.
