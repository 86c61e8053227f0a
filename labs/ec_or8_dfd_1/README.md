# ec_or8_dfd_1 — diode-footed domino eight-input OR

X = A + B + … + H in diode-footed domino (DFD): CLK low precharges (X = 0), CLK high evaluates. It is
the function of `../ec_or8_dom_1` (footed domino) with a diode between the pull-down and ground, which
cuts the wide OR's leakage and raises its noise margin at the cost of a slower evaluation at the cold
slow corner. 23 sites (10.58 × 2.72 um, 28.78 um²), 23 transistors as drawn (17 in the schematic's
sense: mirror and output pfet counted once). Signed off by `ecdora check`: Magic and KLayout 0 between
taps, in the array and beside every kit edge group and every other lab (flipped about VPWR and VGND),
licon.15 held, LVS match, bench tt and ss, every domino test.

Files: `ec_or8_dfd_1.sch` (xschem) and the CDL netlisted from it, `ec_or8_dfd_1.v` (model with
`specify`), `ec_or8_dfd_1.lclayout.sp`, `layout.py` (the reference layout), `stub/`, the LEF, the
Liberty files (tt, ss), `datasheet.md` and `datasheet.toml` (temperature bands).

## The style

The reference paper "Design of two Low-Power full adder cells using GDI structure and hybrid CMOS
logic style" cites H. Mahmoodi-Meimand and K. Roy, *Diode-footed domino: a leakage-tolerant high fan-in
dynamic circuit design style* among its references; that text is not among the reference papers, so the circuit
is derived from the principle. The off inputs of a wide OR all leak from DYN into FOOT; the diode MN9
(gate and drain on FOOT, source on VGND) makes that current raise FOOT first, which turns the off
inputs further off, and a noise pulse must exceed FOOT plus a threshold. The mirror MN10 (gate FOOT)
discharges DYN directly; the bypass MN13 (gate X) shorts the diode once X rises, so DYN and FOOT go
to 0 V. The clocked footer MN11 stays below the mirror and the bypass, so that inputs may be high
while CLK is low; the diode empties FOOT then.

## Devices

| device | role | D–G–S | model | W / L (um) |
|---|---|---|---|---|
| MP1 | precharge | DYN–CLK–VPWR | pfet_01v8_hvt | 0.58 / 0.15 |
| MP2, MP4 | keeper, in series: MP2 gated by X, MP4 by FOOT | DYN–X–KM, KM–FOOT–VPWR | pfet_01v8_hvt | 0.42 / 0.15 each |
| MN1…MN8 | pull-down | DYN–A…H–FOOT | **nfet_01v8_lvt** | 0.42 / 0.15 |
| MN9 | diode | FOOT–FOOT–VGND | **nfet_01v8_lvt** | 0.42 / 0.5 |
| MN10a–d | mirror | DYN–FOOT–NF | nfet_01v8 | 4 × 0.73 / 0.15 |
| MN11 | clocked footer | NF–CLK–VGND | nfet_01v8 | 0.42 / 0.15 |
| MN13 | diode bypass | FOOT–X–NF | **nfet_01v8_lvt** | 0.42 / 0.15 |
| MP3a–d | output pfet | X–DYN–VPWR | pfet_01v8_hvt | 0.58 and 3 × 0.955 / 0.15 |
| MN12 | output nfet | X–DYN–VGND | nfet_01v8 | 0.42 / 0.15 |

How it evaluates at ss −40 C: DYN falls quickly only to about FOOT (0.6–0.7 V). The conducting input
ties the two together, and below that only the diode and the mirror, both gated by FOOT, discharge
them, below threshold. The hvt output pfet conducts only weakly there, so X rises slowly until it
turns the bypass on and the keeper off; then DYN and FOOT fall to 0 V. Every choice below shortens that
stall. Figures: the evaluate test at ss −40 C on the RC extraction (worst of its 18 arcs, as drawn
6273 ps), each variant made by changing the extracted devices; pull-down leakage at ff 125 C, 1.95 V,
DC, on the CDL (DYN at VDD, inputs at 0.1 VDD, CLK high, the pfets on DYN removed).

- **lvt inputs (MN1…MN8)**: with FOOT near 0.7 V a standard-Vt input has little overdrive at
  ss −40 C: standard inputs give a worst of 12576 ps. A low-Vt wide OR whose leakage the diode
  limits is what the style is for.
- **lvt diode (MN9) at L 0.5**: a standard-Vt diode gives 9391 ps and leakage 23.6 nA (this design
  13.8 nA). The lvt nfet's threshold falls with gate length here, so at L 0.5 the diode passes more
  current near threshold and less when fully on: at L 0.15 the worst was 9241 ps, and with every input
  high before a slow clock edge (the Liberty clock arc, 1.5 ns slew, tt) DYN rested at 1.39 V against
  the precharge pfet and X crossed VDD/2 0.10 ns before CLK did; at L 0.5 X crosses 0.24 ns after it.
- **lvt bypass (MN13)**: it ends the lvt piece of the nfet strip; a standard-Vt gate there would need
  lvtn.3b room (a wider cell) and gives 6334 ps.
- **FOOT-gated keeper (MP4 in series with MP2)**: FOOT rises as soon as an input conducts, so MP4
  weakens the keeper while the gate evaluates and leaves it whole in the hold (FOOT low). On the CDL
  (one input, ss −40 C, a standard diode and four W 0.58 output fingers) the earlier keeper (X-gated
  alone, L 2.0) gave CLK→X 24.5 ns, with MP4 in series 9.0 ns.
- **Output pfet**: hvt, as the template gives every lab; three p-only fingers grow to W 0.955 over
  the corner right of the output nfet (four W 0.58 fingers: worst CLK→X 10.4 ns against 9.2 ns,
  with the L 0.15 diode).
- **Mirror**: standard-Vt, 4 × W 0.73. An lvt mirror is faster (6.9 ns with the L 0.15 diode) but it
  multiplies the diode's leakage (92 nA on the CDL with an lvt diode).

## Measured

Sign-off (`ecdora check`, RC extraction, cascaded bench: sensitizing vectors, driver copies, two
copies as load, 10 ns clock):

| | tt (27 C, 1.80 V) | ss (100 C, 1.60 V) |
|---|---|---|
| worst delay (input→X) | 507 ps | 1212 ps |
| CLK→X / precharge (X falling) | 425 / 467 ps | 1087 / 715 ps |
| energy per clock cycle | 89.5 fJ | 56.6 fJ |

The kit's or4_1, benched on its four inputs: 544 ps, 2.1 fJ at tt. The 10 ns clock: at 4 and 5 ns
the race cycles at ss leave X short of 0.9 VDD; 6 ns passes.

Domino tests (`src/ecdora/domino.py`, 20 ns test clock, lab.toml [domino]):

| test | corner | result |
|---|---|---|
| keeper hold, 2 us, inputs at 0.1 VDD | ff 125 C | DYN min 1.950 V (limit 1.755 V), X max 6.5 mV |
| evaluate, 18 arcs | ss −40 C | worst 6273 ps (CLK→X; input→X 5.2–5.6 ns) in a 7500 ps window |
| noise, 0.30 VDD for 200 ps on every input | ff 125 C | DYN min 1.880 V, X max 9.4 mV |
| charge sharing, each pattern after all-ones | ss −40 C | droop 0.0 mV |
| release, 9 patterns withdrawn before the edge | ff 125 C | DYN min 1.947 V, X max 8.1 mV |

The window: 7500 ps, 20 % over the measured worst; late inputs arrive period/8 into the 10 ns
evaluate phase, so the 20 ns clock leaves 7.5 ns. Faults made on copies of the layout: without the
keeper (the box layout.py marks `keeper`: its diffusion over both gates and its VPWR licon) the
hold fails; without the footer's VGND contact (marked `footer_contact`) LVS fails.

What DFD buys, against `ec_or8_dom_1` measured the same way: pull-down leakage 13.8 nA against
23.3 nA; the noise test passes up to 0.45 VDD (DYN min 1.792 V; 1.745 V at 0.50 VDD) where
`ec_or8_dom_1` passes up to 0.35 VDD (1.768 V; 1.653 V at 0.40 VDD). What it costs: the evaluation
at ss −40 C, 6.3 ns against the footed gate's 2.5 ns test clock.

Views (`ecdora views`): Liberty CLK→X rise / fall tt 568 / 592 ps, ss 1340 / 861 ps; input→X
tt 560–562 ps, ss 1173–1176 ps (0.122 ns slew, 8.8 fF); input caps CLK 1.79 fF, A–H 1.12–1.24 fF;
setup and hold in `datasheet.md`. Temperatures (`ecdora temps`, tt 1.80 V, −40 / 27 / 125 C): worst
delay 753 / 507 / 385 ps, energy 83.7 / 89.5 / 97.0 fJ, inside the `datasheet.toml` bands.

## Layout

`layout.py` (its docstring has the plan), on the template's vocabulary in `src/ecdora/layout.py`:

- the nfet strip in two pieces: the lvt piece (the diode at the left end on a VGND contact, the eight
  inputs on five FOOT and four DYN contacts, the bypass ending on an NF contact), lifted 0.135 um
  towards the middle of the row (`Cell.strip` / `Cell.sd` lift) so that its lvtn box (`Cell.lvt_nfets`,
  0.18 around the gates) keeps 0.19 um from the VGND edge and from the sides; then, 0.27 um on, the
  mirror's four W 0.73 fingers, the footer and the output nfet;
- the hvtp band starts at 1.35 um (`Cell.hvtp_from`, lvtn.9 above the box) and reaches the top edge
  across the whole width; the keeper's two gates share a W 0.42 diffusion above the mirror (no
  contact between them), the FOOT gate a poly line up from the mirror's FOOT bar;
- FOOT on met1 N1 over the inputs and T2 to the mirror's pad; NF in li and on N1 over the mirror;
  DYN an li hop over the DYN contacts; X on T3 and P1; every poly licon at least 0.375 um from the
  left and right edges (npc 0.275 um from them, licon.15);
- no met1 over the CLK pin and every input flag above T3: OpenROAD's pin access finds all ten signal
  pins (`tests/test_block.py`, reachable).

Magic extracts 10 nfet_01v8_lvt, 6 nfet_01v8 and 7 pfet_01v8_hvt, as drawn; netgen matches the CDL.
The kit's older KLayout implant lines (lvtn.1–4b, 9, 13; hvtp.1–5), run on their own, give 0 on the
cell, the array and the abutment floor.

**lclayout was tried first**: its run on `ec_or8_dfd_1.lclayout.sp` (`make lclayout
CELL=ec_or8_dfd_1`) is recorded in [lclayout.json](lclayout.json), with what it placed, where it
stopped and whether its GDS signs off.
The shipped layout is `layout.py`.
