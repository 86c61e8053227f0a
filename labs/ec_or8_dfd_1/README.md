# ec_or8_dfd_1 — diode-footed domino eight-input OR (16T; 22 devices as drawn) — signed off

X = A + B + … + H, as `../ec_or8_dom_1`, in diode-footed domino (DFD). DFD trades evaluation speed
for noise margin and leakage: this lab uses a 10 ns bench clock and, for the domino tests, a 16 ns
test clock with a 6 ns evaluate window (the plain footed ec_or8_dom_1 uses 2.5 ns). Status: signed
off by `ecdora check` (sixth pass, below), views written. Files: `ec_or8_dfd_1.sch` (xschem), the
CDL netlisted from it, `ec_or8_dfd_1.v`, the lclayout netlist, `layout.py`, `stub/`, the LEF, the
Liberty files (tt, ss) and `datasheet.md`. Later sections record the earlier passes (their figures
are of the earlier devices).

## Sixth pass: router access to CLK and H
`block.router_access` (OpenROAD's own detailed-router `pin_access` on the LEF, the cell placed R0
and MX) found no access point for **CLK** and **H**: both pins lay under X's met1 on T3 (y 1.51–1.65),
CLK at y 1.415–1.745 with li1 on both sides above it (DYN and VPWR columns) and H stopping at
y 1.75. Fix (`layout.py`, wiring only, devices and fault boxes unchanged):
- X's met1 leaves T3 midway between the keeper pad and the CLK gate, rises to y 2.1 (`X_JOG`) and
  runs there, above CLK's pin (top y 1.745), to an mcon on the X column; CLK's pin keeps its
  place, with no met1 over it (T2 and N1 end left of it);
- H's li1 column rises, like the other inputs, to y 2.3 (`FLAG_TOP`), above T3, where an mcon, its
  met1 and a via1 fit (the lesson of ec_and4_ttn_1).

Measured: router access all ten signal pins True (before: CLK, H False). `ecdora check
ec_or8_dfd_1`: Magic DRC 0, KLayout 0; LVS match; bench tt pass, worst 587 ps, 105.6 fJ; ss pass,
worst 1277 ps, 69.1 fJ; 28.78 um2, 23 sites. Domino tests on the extraction: hold (ff 125 C) DYN
min 1.948 V; evaluate (ss −40 C) worst 5259 ps in the 6000 ps window; noise DYN min 1.913 V; charge
sharing droop 0.2 uV; release (ff, 9 patterns) DYN min 1.907 V, X max 9.8 mV. H's pin moved (label
y 1.58 → 1.86), so the stub was made again. `ecdora views`: 612 s (tt Liberty 198.6 s, ss
412.2 s); datasheet: input caps CLK 1.75, G 1.29, H 1.31 (were 1.76, 1.26, 1.09); setup/hold
unchanged except ss setup_falling 1284–1288 ps (was 1278–1281). `ecdora specify` left the `.v`
unchanged. Tests: `pytest tests/test_domino.py tests/test_signoff.py tests/test_grade.py -k
or8_dfd` 16 passed; `tests/test_views.py -k or8_dfd` 13 passed; `tests/test_block.py -k
"reachable and or8_dfd"` 1 passed. Still missing: `ecdora temps --set-bands`.

## Fifth pass: the diode's source on VGND (a false evaluation fixed)
The fourth pass's circuit evaluated falsely: with an input high while CLK is low, FOOT charges from
the precharged DYN through that input (and NF through the diode and the mirror); the footer is off,
so nothing empties FOOT when the input falls. At the clock edge NF goes to ground and the mirror
(gate FOOT) discharges DYN although every input is low. Measured on the fourth pass's extraction
(tt 25 C, A high from t = 0, falling s before the clock edge, all other inputs low): X rises to
1.80 V for every s tried (0.2 ns to 20 us); FOOT at the edge 1.44 V (s = 0.2 ns) and still 1.40 V at
s = 20 us, so no setup time exists. The schematic does the same at ff 125 C (s = 2 ns: X 1.80 V) and
at ss −40 C DYN falls to 1.02 V (X stays low). `ecdora views` found it (`setup_rising does not fail
at -1.6 ns and pass at 1.6 ns`); none of the four domino tests holds an input high through
precharge and lets it fall before evaluate.

Fix, no new device: the diode MN9's source goes to **VGND** instead of NF, so the diode empties
FOOT while CLK is low (to about its threshold, then below). While CLK is high NF is within the
footer's drop of VGND, so the evaluation and the standby leakage hardly change. The cost: with an
input high during precharge a current flows through it and the diode against the precharge pfet
(bench energy per cycle tt 105.1 fJ against 83.5 fJ in the fourth pass; not split by cause), and the pull-down now leaks through the
diode during precharge as it does during evaluate.

Measured on this pass's RC extraction (same deck, clock edge 5 ns after A rose): X max at the
edge + 6 ns, for s = 0.05 / 0.1 / 0.2 / 0.5 / 1.6 ns: tt 4.7 / 5.0 / 4.7 / 4.4 / 4.1 mV (DYN min
1.630 V at 0.05 ns, 1.766 V at 1.6 ns); ss −40 C 1.6 / 1.8 / 2.4 / 2.5 / 3.0 mV (DYN min 1.464 to
1.520 V); ss 100 C 1.5 to 3.9 mV (DYN min 1.371 V at 0.05 ns, 1.502 V at 1.6 ns); ff 125 C 15.4 /
11.5 / 8.2 / 6.9 / 6.5 mV (DYN min 1.759 to 1.918 V). The views' constraint now measures
setup_rising (A falling) −219 ps at tt and −384 ps at ss 100 C (A may fall that late after the
edge), hold_rising 247 / 447 ps.

Pull-down leakage (ff 125 C, as in the fourth pass): **27.76 nA** (27.77 nA before; ec_or8_dom_1
23.28 nA, both measured now with `build/ec_or8_dfd_1/sweep/leak.py`).

Schematic (`domino.run_tests` on the CDL): hold DYN min 1.948 V; evaluate ss −40 C worst 2995 ps;
noise DYN min 1.907 V; charge sharing droop 0 V.

Layout: the nfet strip breaks after the diode: its source contact goes to the VGND rail, the
mirror's piece starts 0.27 further on (difftap.3); the cell grows from 22 to **23 sites**
(10.58 um; `[limits] max_sites = 23`); everything from the mirror on moves 0.39 right, and so do
the fault boxes (keeper_box, footer_contact_box) in `lab.toml`. CLK's pin moved, so the stub was
made again; `ecdora specify` wrote the `.v` specify block for the views.

`ecdora check ec_or8_dfd_1`: Magic DRC 0, KLayout 0; LVS match; bench tt pass, worst 584 ps,
105.1 fJ; ss pass, worst 1272 ps, 68.7 fJ; 28.78 um2. Domino tests on the extraction: hold (ff
125 C) DYN min 1.948 V; evaluate (ss −40 C) worst **5227 ps** in the 6000 ps window (4815 ps in the
fourth pass: FOOT no longer starts the evaluation precharged); noise DYN min 1.913 V; charge
sharing droop 0.2 uV. `pytest tests/test_domino.py tests/test_signoff.py tests/test_grade.py -k
or8_dfd`: 15 passed; `ecdora views ec_or8_dfd_1`: 918.6 s (LEF; tt Liberty 334.7 s, ss 582.3 s);
`pytest tests/test_views.py -k or8_dfd`: 13 passed. Still missing: `ecdora temps --set-bands`.

## Fourth pass: what changed and why (measured; its circuit evaluated falsely, see the fifth pass)
Evaluate at ss −40 C failed because the W 1.68 mirror was drawn as four W 0.42 fingers (the kit's
models are binned by width: at ss −40 C, Vgs = Vds = 0.8–0.9 V, a std nfet gives 38 uA/um at
W 0.42, 53 at W 0.73, 70 at W 1.68). Measured on the third pass's RC extraction with device lines
edited (evaluate test, 20 ns clock), the worst CLK→X: mirror 4 × 0.42: none; 4 × 0.73: 6316 ps;
the waveform shows why: DYN falls to 0.73 V in 2 ns, then stalls near FOOT while the output pfet
raises X at about 0.15 V/ns until the bypass MN13 turns on. So the output pfet matters most:
4 × 0.73 mirror with 3 / 4 / 5 output pfet fingers (W 0.58 each): 5197 / 4633 / 4313 ps; 6 mirror
fingers and 4 pfet fingers 4109 ps. Slower, not faster: an lvt diode (7365 ps), a W 0.73 diode
(5610 ps with 4 pfet fingers), output nfet L 0.5 (6979 ps), keeper L 3.0 (6676 ps; more gate
load on X). Chosen: **mirror 4 × W 0.73 (MN10a–d), output pfet 4 × W 0.58 (MP3a–d)**, both listed
finger by finger in the schematic and CDL (a CDL device `W=2.92 nf=4` is binned differently:
2215 ps against 2894 ps for the four fingers, so the fingers are listed as drawn).

Pull-down leakage (ff 125 C 1.95 V, DC, DYN forced to VDD, inputs 0.1 VDD, CLK high, no keeper or
precharge; as in the second pass): **27.8 nA** (mirror 4 × 0.73) against 23.3 nA for ec_or8_dom_1
(1.19×; 20.3 nA with the old CDL's single W 1.68 mirror, 34.5 nA with five 0.73 fingers, 13.4 nA
with an lvt diode, which is too slow). The output pfet does not change it.

Schematic level (this CDL, `domino.run_tests`, 16 ns / 6000 ps): hold ff DYN min 1.936 V;
evaluate ss −40 C worst 2894 ps; noise DYN min 1.907 V; charge sharing droop 0 mV.

Layout (`layout.py`, **22 sites**, 10.12 um; `[limits] max_sites = 22`): the mirror's diffusion
grows to W 0.73 (top 0.965, as ec_maj3_dom_2's output nfets) between two steps: the first 0.19
from the diode's row-L poly licon (licon.14), the second 0.075 from the CLK gate (poly.4), each
0.25 from the nearest mirror gate (poly.7), which moves the mirror 0.17 and the CLK column 0.05
right; the FOOT poly bar moves to 0.075 above the tall diffusion (y 1.04–1.19) and starts at the
diode pad's left edge (poly.1a). Two more p-only output fingers (X, VPWR contacts) extend the pfet
strip; the DYN poly bar below the strip joins all four; hvtp is cut over them. Fault boxes moved
with the devices (keeper_box, footer_contact_box).

`ecdora check ec_or8_dfd_1` (signed off): Magic full DRC 0, KLayout 0 (both arrangements); LVS
match (Magic extracts 4 nfet W 0.73, 3 nfet and 9 nfet_lvt W 0.42, 4 pfet W 0.58, 2 pfet_hvt);
bench tt pass, worst 573 ps, 83.5 fJ per cycle; ss pass, worst 1225 ps, 66.5 fJ; 27.53 um2.
Domino tests on the RC extraction: keeper hold (ff 125 C) DYN min 1.942 V; **evaluate
(ss −40 C) worst 4815 ps, window 6000 ps (25 % over the measurement)**; noise 0.30 VDD DYN min
1.917 V; charge sharing droop 0.2 uV. Why 16 ns: the late-input arc starts period/8 into the
evaluate phase (period/2), so a 6 ns window needs 3/8 × period ≥ 6 ns.

Tests: `pytest tests/test_domino.py -k or8_dfd` 7 passed (the pull-down fault test already finds
the lvt input nfet), `tests/test_signoff.py -k or8_dfd` 2 passed, `tests/test_grade.py -k or8_dfd`
6 passed. `ecdora stub` now lists the CDL's device models and their Magic types (`scnfet`,
`nfetlvt`, `scpfet`, `scpfethvt`; `src/ecdora/stub.py` reads them from the CDL and the kit's Magic
technology), so the stub is kept. Still missing: views, `ecdora temps --set-bands`.

## Layout and sign-off (third pass, 19 sites, before the fourth pass)
`layout.py` draws one unbroken nfet strip (an Euler path of the diffusion nets: NF at one end, X
at the other) and a pfet strip over its right half; its docstring has the plan. Width 19 sites
(8.74 um), `[limits] max_sites = 19`: 16 nfet gates with no diffusion break, one lvt-to-standard
gap (H to the diode, 0.565 um gate to gate), and the keeper's L 2.0 above the mirror.
- Device flavours (`src/ecdora/layout.py`, rule numbers in `tech/template.toml` [rules]):
  `Cell.lvt_nfets` draws lvtn (125/44) 0.18 around the bypass and input gates (lvtn.4b), 0.235
  short of the diode's gate (lvtn.3a/3b; Magic wants 0.415 gate edge to gate edge), 0.415 below
  the hvtp band (lvtn.9 0.38), 4.42 x 0.78 um (lvtn.1a/13); `Cell.std_pfets` cuts the hvtp band
  0.18 beyond the output pfet's two fingers (hvtp.3/4); the piece between them and the right edge
  is narrower than hvtp.1 and is left out, the gates stay 0.45 inside the edge, where a neighbour's
  band may start. Labs that call neither draw the same shapes as before (all 13 other lab layouts
  compared shape by shape: identical).
- Magic extracts, without any change to `extract.py`/`lvs.py`: 9 `sky130_fd_pr__nfet_01v8_lvt`,
  7 `sky130_fd_pr__nfet_01v8`, 2 `sky130_fd_pr__pfet_01v8` (Magic type scpfet: in areaid.standardc,
  no hvtp), 2 `sky130_fd_pr__pfet_01v8_hvt`; netgen: "Circuits match uniquely" (the mirror's four
  0.42 fingers merge to W 1.68, the output pfet's two to 1.16).
- DRC: Magic full 0 and the kit's KLayout deck 0, in both arrangements. The deck in use checks only
  lvtn width and spacing; the FEOL implant lines of the kit's older `sky130A.lydrc` (lvtn.1–4b, 9,
  13, hvtp.1–5, run separately) give 0 on the cell and both arrangements, and flag lvtn.4b and
  hvtp.4 on a copy with the lvtn box moved 0.05 and the hvtp band 0.1 too far.
- Bench (`ecdora check`, `[clock] period_ns = 10`, the accepted test clock): tt pass, worst
  792 ps, 73.2 fJ per cycle; ss pass, worst 1969 ps, 58.9 fJ. With the earlier 4 ns clock ss
  fails: X reaches 0.29 V by the end of the 2 ns evaluate phase.
- Domino tests on the extraction: keeper hold (ff 125 C) DYN min 1.942 V, pass; noise 0.30 VDD
  DYN min 1.914 V, pass; charge sharing droop 0.9 mV, pass; **evaluate (ss −40 C, 5 ns window):
  no pattern evaluates, not even all eight inputs high**. The fault tests work on the layout:
  keeper removed (`keeper_box`) fails the hold, footer contact removed (`footer_contact_box`, the
  footer's VGND licon) fails LVS.

Why evaluate fails, and why the layout cannot fix it. Single pattern (H high, two cell copies as
load, CLK→X at 50 %): the CDL gives tt 340 ps, ss 100 C 700 ps, ss −40 C 3610 ps; the extracted
layout 680 ps, 1660 ps and no evaluation in 11 ns. The cause is the mirror's fingering, not the
wiring: the extraction without its capacitors, and the bare LVS netlist (no parasitics, no
junction areas), do not evaluate at ss −40 C either. The CDL's mirror is one W 1.68 device; the
layout's is four W 0.42 fingers (the template's nfet strip), which LVS merges, but the kit's
models are binned by width and the narrow fingers are weaker. The CDL with only the mirror
re-fingered (no parasitics), ss −40 C CLK→X: 4 × 0.42: none in 11 ns; 3 × 0.56: 5340 ps;
2 × 0.84: 4530 ps (not drawable: the strip grows to 0.73 at most); 3 × 0.73 (W 2.19): 3980 ps;
4 × 0.73 (W 2.92): 3530 ps. No drawable W 1.68 mirror meets 5 ns even before parasitics, which
double the delay here. What would (a schematic and sign-off decision, not yet taken): a wider
mirror drawn as W 0.73 fingers (which raises the pull-down leakage that DFD is meant to cut; the
second pass measured 26.8 nA at W 2.0 against 23.3 nA for ec_or8_dom_1), a longer evaluate
window at ss −40 C, or an evaluate corner at ss 100 C. The CDL should then also list the fingers
as drawn, so that schematic-level figures match the layout.

Still missing: sign-off (above), hence `ecdora temps --set-bands` (it skips a lab that is not
signed off), the views, and the stub: `ecdora stub` ran, but its handout tells students to draw
`scnfet`/`scpfethvt` and lists only `nfet_01v8`/`pfet_01v8_hvt`, which is wrong for this lab
(`src/ecdora/stub.py` does not yet read the CDL's device flavours), so the stub was not kept.
`tests/test_domino.py::test_sensitizing_bench_fails_a_cell_without_one_pulldown` looks for the last
input's nfet as `sky130_fd_pr__nfet_01v8` only and stops (StopIteration) on this lab's lvt inputs.

## Issue 7, second pass: what was changed and why (schematic level, `domino.run_tests` on the CDL)
Devices now (CDL; changes in bold):

| device | role | net D–G–S | model | W / L (um) |
|---|---|---|---|---|
| MN1…MN8 | pull-down | DYN–A…H–FOOT | **nfet_01v8_lvt** | 0.42 / 0.15 |
| MN9 | diode | FOOT–FOOT–NF | nfet_01v8 | 0.42 / 0.15 |
| MN10 | mirror | DYN–FOOT–NF | nfet_01v8 | **1.68** / 0.15 |
| MN13 | **diode bypass, gate X** | FOOT–X–NF | **nfet_01v8_lvt** | 0.42 / 0.15 |
| MN11 | clocked footer | NF–CLK–VGND | nfet_01v8 | 0.42 / 0.15 |
| MP1 | precharge | DYN–CLK–VPWR | pfet_01v8_hvt | 0.58 / 0.15 |
| MP2 | keeper | DYN–X–VPWR | pfet_01v8_hvt | 0.42 / **2.0** |
| MP3 | output pfet | X–DYN–VPWR | **pfet_01v8** (standard Vt) | **1.16 (nf 2)** / 0.15 |
| MN12 | output nfet | X–DYN–VGND | nfet_01v8 | 0.42 / 0.15 |

Why each change (measured; build/ec_or8_dfd_1/sweep holds the scripts):
- At ss −40 C 1.60 V DYN can only fall to about FOOT (0.70–0.75 V), so the output inverter must
  switch there: the hvt pfet cannot (DYN stopped at 0.73 V, X 0.006 V after 4 ns, lvt inputs and
  lvt mirror); a standard-Vt pfet does, slowly (two fingers: X rises at DYN ≈ 0.65 V).
- Standard-Vt inputs with FOOT at 0.75 V have no overdrive at ss −40 C (DYN stuck at 0.97 V with a
  standard pfet): the inputs are lvt. This is the use DFD is made for (low-Vt wide OR, the diode
  limiting its leakage).
- The mirror must stay standard-Vt: DC leakage of the pull-down (DYN forced to VDD, inputs at
  0.1 VDD, CLK high, no keeper/precharge, ff 125 C 1.95 V): lvt mirror W 2.0: 808 nA; standard
  mirror W 1.26 / 1.68 (with bypass) / 2.0 / 3.0: 14.7 / 20.3 / 26.8 / 44.3 nA; no mirror 0.82 nA;
  ec_or8_dom_1 23.3 nA (with lvt inputs 103 nA). The mirror multiplies the diode's leakage current.
- The bypass MN13 (gate X) shorts the diode once X starts to rise, so DYN and FOOT go to 0 V instead
  of stalling at FOOT; while X is low it is off (its lvt off-current is included in the 20.3 nA).
- Keeper L 2.0: at L 1.0 with mirror 1.26 DYN stalls at 0.97 V at ss −40 C.

Figures (this CDL, `domino.run_tests`, the lab's [domino] numbers with period 10 ns and window
5000 ps, 305 s): keeper hold ff 125 C DYN min 1.938 V, X max 0.0026 V; evaluate ss −40 C worst
**3551 ps** (pass, 29 % margin); noise 0.30 VDD DYN min 1.893 V; charge sharing droop 0 mV (X max
8.5 mV). Single pattern (one input, two copies as load), CLK→X: ss 100 C 715 ps, tt 355 ps.

Against ec_or8_dom_1, measured the same way:

| | ec_or8_dfd_1 (this CDL) | ec_or8_dom_1 |
|---|---|---|
| pull-down leakage, ff 125 C (DC, above) | 20.3 nA | 23.3 nA |
| noise pulse 200 ps on all inputs, ff: DYN min at 0.45 VDD | 1.830 V (pass) | 1.486 V (fail) |
| same at 0.55 / 0.40 VDD | 1.688 V at 0.55 | 1.642 V at 0.40 (fail) |
| evaluate worst, ss −40 C | 3551 ps (10 ns clock) | 254 ps (2.5 ns clock) |

So DFD keeps its point here (noise limit between 0.45 and 0.55 VDD against below 0.40 VDD; 13 %
less leakage with lvt inputs) at a 14× slower evaluation at ss −40 C. With a 2.5 ns test clock
(1.25 ns evaluate phase) no variant tried passes: every one that evaluates in under 1.5 ns at
ss −40 C has an lvt mirror, and the one measured (W 2.0, 1365 ps) leaks 808 nA, 35× ec_or8_dom_1.

### Notes of the second pass
- Layout, lab description, fault boxes: done in the third pass (above).
- `ecdora.schematic.Device.is_nfet` now takes any kit nfet flavour, so the lclayout netlist writes
  the lvt nfets as NMOS (it wrote them as PMOS before).

## The style, derived (first pass)
The reference paper "Design of two Low-Power full adder cells using GDI structure and hybrid CMOS
logic style" cites H. Mahmoodi-Meimand and K. Roy, *Diode-footed domino: a leakage-tolerant high
fan-in dynamic circuit design style* (its [30]); its text is not among the reference papers, so the
circuit is derived from the principle. In a wide OR the off input nfets all leak from DYN to the
foot node at once. DFD puts an nfet connected as a diode (gate and drain on FOOT) between the
pull-down and ground: the leakage current must raise FOOT before it can flow, which gives the off
input nfets a negative gate-source voltage and body bias, so they leak far less, and a noise pulse
on the inputs must exceed a threshold plus the FOOT voltage. A diode drop in series slows the
evaluation, so a second nfet, gate also on FOOT, mirrors the diode's current and discharges DYN
directly (the current mirror).

Here the footer is *augmented*, not replaced: the clocked footer stays below the diode and mirror,
because the bench's setup cycles apply the inputs during precharge, where a footless gate would
fight its precharge pfet (and the mirror, gate on a FOOT pulled up through an on input, would
too). Devices (the first-pass CDL):

| device | role | net D–G–S | W / L (um) |
|---|---|---|---|
| MN1…MN8 | pull-down | DYN–A…H–FOOT | 0.42 / 0.15 |
| MN9 | **diode** | FOOT–FOOT–NF | 0.42 / 0.15 |
| MN10 | **mirror** | DYN–FOOT–NF | 1.26 / 0.15 |
| MN11 | clocked footer | NF–CLK–VGND | 0.42 / 0.15 |
| MP1 | precharge | DYN–CLK–VPWR | 0.58 / 0.15 |
| MP2 | keeper | DYN–X–VPWR | 0.42 / **1.0** |
| MP3 / MN12 | output inverter | X–DYN–VPWR / X–DYN–VGND | 0.58 / 0.15, 0.42 / 0.15 |

(With the keeper at L 0.15 the DFD pull-down loses to it even at tt (DYN stays above 1.48 V); at
L 1.0 the gate evaluates at tt and the keeper still holds DYN at 1.948 V; the mirror would be
three 0.42 um fingers.)

## What was measured (schematic level: the CDL in `domino.run_tests` with ec_or8_dom_1's numbers, and single-pattern runs)
**What DFD buys** (ff 125 C 1.95 V), against ec_or8_dom_1 at the same level:

| | ec_or8_dfd_1 | ec_or8_dom_1 |
|---|---|---|
| keeper removed, inputs 0.1 VDD: DYN after 2 us | 0.549 V (0.158 V at 8 us) | 0.008 V |
| noise pulse 200 ps on all inputs, DYN min at 0.35 / 0.45 / 0.55 VDD | 1.837 / 1.790 / 1.704 V (limit ≈ 0.5 VDD) | 1.767 V at 0.35 VDD (limit ≈ 0.36 VDD) |

**What it costs** — the evaluation, one input high (the slowest case), two cell copies as load:

| corner | ec_or8_dfd_1 | ec_or8_dom_1 (extracted) |
|---|---|---|
| tt 27 C 1.80 V | CLK→X 780 ps; 805 ps with the input rising late | 333 ps |
| ss 100 C 1.60 V | **never**: DYN stops at 0.77 V (5 ns evaluate) | 670 ps |
| ss −40 C 1.60 V | **never**: DYN stops at 1.44 V | 510 ps |

Why: DYN can only fall to about FOOT, and FOOT rests near the diode's threshold; the output
inverter's hvt pfet needs DYN well below VDD − |Vtp| to raise X. Measured on W 0.42 / L 0.15
devices at ss −40 C (1 uA/um, Vds 0.1 V): nfet 0.84 V, nfet_lvt 0.74 V; the hvt pfet reaches
1 uA/um only with its gate at 0.51 V (|Vgs| 1.09 V). The inverter's switching point is 0.69 V
(ss −40 C), 0.75 V (ss 100 C), 0.80 V (tt). With FOOT at 0.70–0.75 V, X cannot rise.

Variants tried (single-pattern runs, evaluate phases of 1.25 to 20 ns): diode std or lvt, W 0.42
or 1.0, L up to 2; mirror std W 0.42–4.0 or lvt W 0.42–2.0; keeper L 0.15–2 or none; output pfet
W 1.0; output nfet L up to 2. None evaluates at ss −40 C: DYN never falls below 0.67 V (FOOT stays at 0.67–0.75 V). At
ss 100 C only an **lvt mirror** (W 2.0, keeper L 1.0) evaluates (CLK→X 900 ps, tt 376 ps), but then
the mirror's own leakage undoes the point of the style: without keeper DYN falls to 0.027 V in
2 us, and the noise limit drops to that of the plain footed gate (DYN 1.776 V at 0.35 VDD,
1.637 V at 0.45 VDD); even so, some patterns of test (b) miss a 1.25 ns evaluate phase at ss.
A std-Vt mirror of W 4.0 (ten fingers, over the 19-site limit) evaluates at ss in 1.19 ns but not
at −40 C (DYN stops at 0.90 V).

## What would make it possible (a template or sign-off decision)
The diode drop has to fit between VDD and the output pfet's threshold. In this template that
means one of: a standard- or low-Vt pfet in the output inverter (the template allows only
`pfet_01v8_hvt` and draws hvtp over the whole pfet band); an evaluate corner at or above
ss 100 C *and* an lvt mirror (which gives back the leakage advantage, see above); or no −40 C
corner for this style. Each is a template or sign-off decision, so the lab stops here.

## lclayout
Tried (600 s cap, log in `build/ec_or8_dfd_1/lclayout/`) on the lclayout netlist of the lvt-mirror
variant (the same 15 devices and nets; mirror W 2.0): its transistor placement search had not
finished when the cap stopped it at 600 s; no placement, no GDS. (For ec_or8_dom_1, with two
devices fewer, the same search took 5 min 54 s.) Note: `ecdora.schematic.lclayout_netlist` writes an `nfet_01v8_lvt` as
PMOS with its body on VPWR (`Device.is_nfet` compares against the template's `nfet` only); the
lvt-mirror variant's lclayout netlist had to be corrected by hand.
