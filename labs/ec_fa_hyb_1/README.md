# ec_fa_hyb_1 — hybrid full adder (SEMI XOR/XNOR), SKY130 hd template

**Function.** `SUM = A ^ B ^ CIN`, `COUT = MAJ(A, B, CIN)` (`lab.toml` `[logic]`, the Verilog model
`ec_fa_hyb_1.v`). The truth table is Table 2 of the source paper (below), which also lists the SEMI
gate outputs for each row.

**Source.** Section 3.1 ("Hybrid full adder") of *Design of two Low-Power full adder cells using GDI
structure and hybrid CMOS logic style*. The figures are missing, so the schematic was rebuilt from
the text and from Tables 1 and 2:

* SEMI XOR (Fig. 5, node `X`): two pfets. `MP8` (gate A) passes B, and `MP9` (gate B) passes A.
  The output is 0, 1, 1, HZ for AB = 00, 01, 10, 11.
* SEMI XNOR (node `XN`): two nfets, `MN8` and `MN9`, wired the same way. The output is HZ, 0, 0, 1.
* SUM generator (Figs. 6–7): the carry input selects X or XN through the pair `MP10`/`MN10`. In
  the two HZ states, two added devices pass the carry input to the output: `MN11` (gate XN) and
  `MP11` (gate X).

**What SKY130 forces.**

1. All bodies go to the rails: the nfets to VNB and the pfets to VPB.
2. There are no depletion devices, so the paper's ULPD restorer cannot be built. Without a
   restorer the levels fail. Measured at schematic level, in a cascade of static mirror adders,
   with the Fig. 7 network driving SUM directly:
   * tt: SUM settles at 0.926 V in state 000 and at 1.003 V in state 111 (VDD 1.8 V).
   * ss: 0.872 V and 0.786 V (VDD 1.6 V).

   Both corners fail the template's 0.9/0.1 swing. The cause is the hvt pfets: they pass a 0 only
   down to about |Vtp|, and the nfets pass a 1 only up to VDD − Vt. Adding a two-inverter buffer
   does not fix it. The network's node stays at 0.84 V (tt) and 0.78 V (ss) in state 000, which
   the buffer reads as a 1.
3. So the network is fed with **CIN′**, from a local inverter (`MP7`/`MN7`), and it now makes
   **SUM′**. A static restoring stage drives SUM′ wherever the network is weak, and an output
   inverter (`MP14`/`MN14`) makes SUM. The restoring stage has two parts:
   * A tri-state inverter of COB (`MP12`, `MP13`, `MN12`, `MN13`). It conducts only when COB = CIN,
     which happens in states 001 and 110, where the network's SUM′ is weak. It never fights the
     network.
   * A CIN′-passing pfet pair gated by A and B (`MP15`, `MP16`), for state 000. A 28T version
     without this pair was tried first; it passes tt but fails ss in its own cascade: after 100 → 000,
     SUM stays at 1.60 V. The reason is that the SEMI XOR's low level (about 0.7–0.9 V) barely
     turns on `MP11`.

   With the pair fitted, `MP11` does nothing measurable. At schematic level, in the cell's own
   cascade, the schematic with `MP11` measures 374 ps (tt) and 1008 ps (ss); with `MP11` taken out
   it still passes, at 366 ps and 964 ps. It is kept because the paper's cell has it. `MN11` is
   essential: the grader test `cin_passing_nfet_deleted` (`tests/test_grade.py`) deletes it from
   a copy of the layout, and that copy's tt vector check fails at A = B = CIN = 1.
4. COUT. The paper's COUT circuit (a CIN-controlled SEMI mux, two fix devices and a ULPD) has the
   same weak levels. It is replaced by a static mirror carry with an output inverter.

**Transistor count: 30**

The paper's cell has 20 transistors: SEMI 4, SUM select 2, CIN-passing 2, COUT mux 2, COUT fixes 2
and 2 ULPDs (4). This lab keeps 8 of them: SEMI 4, select 2 and CIN′-passing 2.

SKY130 forces the other 22:

| part | transistors |
|---|---|
| CIN inverter | 2 |
| restorer | 6 |
| SUM inverter | 2 |
| static carry + COUT inverter | 12 |

| device | type | W/L (µm) | role |
|---|---|---|---|
| MP1–MP5, MN1–MN5 | pfet_hvt / nfet | 0.58 / 0.42, L 0.15 | mirror carry, COB = ¬MAJ |
| MP6, MN6 | pfet_hvt / nfet | 0.58 / 0.42 | COUT inverter |
| MP7, MN7 | pfet_hvt / nfet | 0.58 / 0.42 | CIN inverter → CB |
| MP8, MP9 | pfet_hvt | 0.58 | SEMI XOR → X |
| MN8, MN9 | nfet | 0.42 | SEMI XNOR → XN |
| MP10, MN10 | pfet_hvt / nfet | 0.58 / 0.42 | select X / XN by CB → SB (= SUM′) |
| MP11 | pfet_hvt | 0.58 | CB-passing pfet, gate X (paper) |
| MN11 | nfet | **0.53** | CB-passing nfet, gate XN (paper), widened for the slow 111 arc |
| MP12, MP13, MN12, MN13 | pfet_hvt / nfet | 0.58 / 0.42 | restorer: tri-state inverter of COB |
| MP15, MP16 | pfet_hvt | 0.58 | restorer: CB → SB when A = B = 0 |
| MP14, MN14 | pfet_hvt / nfet | **1.00** / 0.42 | SUM inverter (high trip point) |

**Template numbers used.**

* Row 2.72 µm; site 0.46 µm; 24 sites.
* Strips: nfet y 0.235–0.655, pfet y 1.905–2.485.
* Poly-contact rows L/M/H at 0.93/1.255/1.58.
* met1 tracks N1 0.51 and P1 2.085, plus T1/T2/T3 on the poly-contact rows.
* Gate pitch 0.46 (0.48 next to a row-M pad). Contact 0.215 from its gate. li columns sit 0.34
  from a neighbouring pad. Diffusion breaks are 0.56 contact to contact.
* Two strips are grown towards the middle:
  * MN11's nfet strip, up to 0.765. Its XN pad is raised to y 1.04, 0.21 below the row-H pad in the
    same split column.
  * The SUM pfet strip, down to 1.485, with npc kept off it.

**Layout path.**

**lclayout was tried first**: its run on `ec_fa_hyb_1.lclayout.sp` (`make lclayout
CELL=ec_fa_hyb_1`) is recorded in [lclayout.json](lclayout.json), with what it placed, where it
stopped and whether its GDS signs off.

The shipped layout is drawn in `layout.py` (every coordinate written out); its docstring lists every
chain and track:

* The mirror carry with a hub, as in `ec_fa_mirror_1`. COB's nfet and pfet drains meet in an li1
  column inside the carry (its A gate sits 0.68 from the CIN gate, so the column clears both pads),
  and only N1 runs on to the hub.
* One main chain: CIN inverter, restorer stack, SB, then:
  * a split gate (XN on the nfet, B on the pfet);
  * two pfet-only gates, A and X;
  * the select gate, driven by a low poly bar from the CB′ column under the pfet-only X gate;
  * the SEMI A device.
* The second SEMI device.
* The SUM inverter.

Inputs stay on T1 (A), T2 (CIN) and T3 (B). T2 then carries SB to the inverter. N1 carries COB,
then XN. P1 carries CB, then X.

*Pin access.* The pins are li1, so a router must drop an mcon and a met1 pad on each. In the first
version P1 carried COB from the carry to the hub right over the COUT column, so met1 lay on all
five tracks there; the largest met1 gap over COUT was 0.365 µm (between T3 and P1), less than a
0.23 µm pad with 0.14 spacing on both sides, and the cell was left out of the routed block. With
COB joined in its own li1 column, P1 is free over COUT, and a pad fits between T3 and VPWR. The
COUT pin shape reaches site 6 over the COUT inverter gate, 0.17 clear of the rail contacts' li1.
SUM has met1 room of its own right of the inverter pad. `block.pin_access` reports A, B, CIN,
COUT and SUM reachable, and the block routes them (docs/block.md).

**Width limits.** The cell is 24 sites, 11.04 µm. What sets it:

* 16 gate columns: the pfet side has two more gates than the nfet side.
* 3 diffusion breaks (0.52, contact to contact; every strip ends 0.125 beyond its last contact).
* 9 li columns that cross the middle, each 0.34 from a neighbouring pad; the COB column costs
  0.20 µm, paid for by the shorter strip ends.
* MN11's taller strip, which pushes the next gate 0.11 further away.
* The SUM inverter's pad, which needs room in front of the tall pfet.

The routing is full: all five tracks are in use over the SEMI/select region.

**Figures** (`build/ec_fa_hyb_1/report.json`, cascaded bench, each cell extracted with R and C):

| | ec_fa_hyb_1 | sky130_fd_sc_hd__fa_1 |
|---|---|---|
| sites / area | 24 / 30.03 µm² | 16 / 20.02 µm² |
| worst delay tt | 815 ps (CIN→SUM) | 672 ps (CIN→SUM) |
| worst delay ss | 2077 ps (CIN→SUM) | 1101 ps (CIN→SUM) |
| energy per vector tt / ss | 73.7 / 58.5 fJ | 62.0 / 48.4 fJ |
| VOH min tt / ss | 1.79999 / 1.59959 V | 1.79998 / 1.59998 V |
| VOL max tt / ss | 0.20 / 1.41 mV | 0.03 / 0.04 mV |

The worst arc is 110 → 111. There SUM′ must fall through MN11, whose gate XN reaches only
VDD − Vt. On the way it also has to discharge the floating X node through MP10. This is where the
missing depletion restorer costs most. COUT arcs are 474–516 ps at tt (fa_1: 333–505 ps).

**Checks.**

* LVS: unique match against `ec_fa_hyb_1.cdl`.
* Magic (full) and KLayout DRC: 0 and 0 between taps and in the abutment array. At 24 sites three
  abutting copies would put the middle one more than 15 um from a tap (LU.2/LU.3, 46 items), as
  they do for the kit's own 22-site fa_4; the array therefore places a kit tap between the second
  and third copy, as a placer's tapcell step would (`src/ecdora/arrange.py`).
* Grader fault `cin_passing_nfet_deleted` (goals.toml's fault list, `tests/test_grade.py`): a copy
  with MN11's diffusion removed between its contacts (what is left narrower than difftap.1 goes
  too) is graded; it loses LVS and the tt vector line (A = B = CIN = 1 wrong) and may lose only the
  other function and DRC lines, which are not run on the copy; the reference gets full marks.
