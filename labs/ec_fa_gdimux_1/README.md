# ec_fa_gdimux_1 — GDI-MUX full adder (modified GDI, 29T)

SUM = A ^ B ^ CIN, COUT = AB + CIN(A + B). Pins in the kit's order: A B CIN VGND VNB VPB VPWR COUT SUM.

**Status: signed off** (`ecdora check ec_fa_gdimux_1`): Magic (full) and the KLayout deck 0 / 0 between
taps and in the abutment array, LVS unique match, all eight vectors at tt and ss. The reference
layout is the hand generator `layout.py` (24 sites). The student stub (`stub/`) and the temperature
bands (`datasheet.toml`) are made from it, and `lab.toml` names `fa_comparison`. The `[paper]`
section is in `lab.toml`. LEF, Liberty and datasheet are not made yet (`ecdora views`).

## Where the schematic comes from
The schematic follows section 3.2, "GDI-MUX full adder", of *Design of two Low-Power full adder
cells using GDI structure and hybrid CMOS logic style*. Fig. 12 is missing from the text, so the
circuit was rebuilt from the module description:

- Module 1, A OR B: G = A, P = B, N = VDD.
- Module 2, A AND B: G = A, N = B, P = GND.
- Module 3, COUT: a mux with G = CIN, N = A OR B, P = A AND B.
- Module 4, A OR B OR CIN: G = (A OR B), P = CIN, N = VDD.
- Module 5, A AND B AND CIN: G = (A AND B), P = GND, N = CIN.
- Module 6, SUM: a mux with G = COUT, whose P and N take the module 4 and module 5 outputs.

The paper's cell has 20 transistors and uses ULPD level restorers. Its Table 4 row is "GDI-MUX":
36.724 ps and PDP 3.8186e-17 J, at the paper's Table 4 conditions (1.2 V, 100 MHz).

## What SKY130 forces
1. **Bodies on the rails (modified GDI).** Basic GDI ties each body to its own P or N input, which
   needs SOI, as the paper says. SKY130 is bulk CMOS, so every nfet body is on VNB (VGND) and every
   pfet body is on VPB (VPWR). A body can no longer follow its source, so a GDI pfet passes a 0
   only down to about |Vtp| and a GDI nfet passes a 1 only up to VDD − Vt.
2. **No ULPD.** The ULPD restorer uses depletion devices, and the template has none.
3. **Complementary pass devices.** Where a GDI cell would pass a degraded level to a gate, the
   schematic adds the missing pass device (MP1C, MP2C, MN6C, MP6C) or a pull-up/pull-down
   (MN2F, MN3F, MN4F, MP5F).
4. **Inverting restorers.** The mux and AND/OR nodes are buffered by static inverters (NOR, NAND,
   COUT, SUM). So the COUT mux works on NOR/NAND and gives COB, and the SUM mux gives SB.
5. **Input inverter.** MPI/MNI make AN for the GDI gates.

The result is 29 transistors (15 nfet, 14 pfet). Signals by stage:

| node | devices | function |
|---|---|---|
| AN | MPI, MNI | !A |
| OR | MP1 (gate AN, from VPWR), MN1 / MP1C (pass B) | A + B |
| AND | MN2 / MP2C (pass B), MN2F (gate AN, to VGND) | AB |
| NOR, NAND | MPR1/MNR1, MPR2/MNR2 | !(A + B), !(AB) |
| COB | MN3 (CIN, passes NOR), MP3 (!CIN, passes NAND), MN3F (AND pulls down) | !COUT |
| COUT | MPR3/MNR3 | output inverter |
| NOR3 | MP4 (!CIN, passes NOR), MN4 (CIN), MN4F (OR) | !(A + B + CIN) |
| NAND3 | MN5 (CIN, passes NAND), MP5 (!CIN), MP5F (!AND) | !(AB·CIN) |
| SB | MN6/MP6C (COUT = 0: pass NOR3), MP6/MN6C (COUT = 1: pass NAND3) | !SUM |
| SUM | MPR4/MNR4 | output inverter |

All devices are unit size (L 0.15, nfet W 0.42, pfet `pfet_01v8_hvt` W 0.58). Those are the
template's strip widths.

## Swing
**The outputs restore: COUT and SUM come from static inverters.** `lab.toml` `[swing]` therefore
keeps the template levels, 0.9 / 0.1 VDD.

Some internal levels stay degraded. COB is driven high only through the nfet MN3, and MP3 is off at
CIN = 1. Measured at schematic level with ngspice DC operating points of the CDL, all eight input
states, kit models:

| | tt 27 C 1.80 V | ss 100 C 1.60 V |
|---|---|---|
| COB at CIN = 1, A = B = 0 (its only degraded state) | 1.378 V (0.765 VDD) | 1.220 V (0.762 VDD) |
| COUT in that state | 3.5 µV | 13 µV |
| lowest high / highest low on COUT, SUM (all states) | 1.800 V / 3.5 µV | 1.600 V / 13 µV |

Every other internal node (OR, AND, NOR3, NAND3, SB) reaches both rails within 22 µV.

## Layout path
**lclayout was tried first**: its run on `ec_fa_gdimux_1.lclayout.sp` (`make lclayout
CELL=ec_fa_gdimux_1`) is recorded in [lclayout.json](lclayout.json), with what it placed, where it
stopped and whether its GDS signs off.
As for the 24T TGA and the 28T mirror adder, the shipped layout is our own generator.

**The shipped layout is the hand generator `layout.py`.** An earlier placement search (15 gate
columns, best order 10.22 um) stopped at routing: in its orders NAND, NOR, NAND3, NOR3, COB, AND and
CIN all crossed the middle of one chain, seven nets against five met1 tracks. The layout here
groups the devices so that NOR, NAND, NOR3 and NAND3 stay local:

```
B1   n  AN [A] gnd [AN] AND [A] B [AN] OR         A inverter, GDI OR and AND
     p  AN [A] vdd [AN] OR  [A] B [AN] AND
C    n  gnd [CIN] NOR3 [OR]  gnd [OR] NOR [CIN] COB   [AND] gnd [AND] NAND [CIN] NAND3 ....... [COUT] SB [COB] NOR3
     p    .       NOR3 [CIN] NOR [OR] vdd [CIN] NAND3 [AND] vdd [AND] NAND [CIN] COB | NOR3 [COUT] SB [COB] NAND3
INV  n  COUT [COB] gnd [SB] SUM                   output inverters
     p  COUT [COB] vdd [SB] SUM
```

- NOR stays in one place: MN3 and MNR1 share the nfet contact, MPR1 and MP4 the next pfet contact,
  and an li1 bar under the OR gate joins the two.
- NAND is one li1 column (MN5, MNR2, MP3, MPR2 around it). NOR3 is one li1 column between MN4
  (nfet-only gate, left) and the split gate MN4F (OR) / MP4 (CIN).
- The two AND gates around a rail contact share one pad on a poly bar; the OR gate of MNR1/MPR1
  has no pad and takes OR by a row-L poly bar from the split gate.
- Before the mux the pfet strip breaks and the nfet strip runs on. Three li1 columns stand in
  that gap: COB (pfet contact down to N1), NAND3 (nfet contact up to P1) and NOR3 (pfet contact
  down to N1). The mux swaps NAND3 and NOR3 between the strips at its two outer contacts, so
  with these columns NAND3 stays on P1 and NOR3 on N1 through it.
- In B1 the AND from the middle nfet contact climbs from N1 to T2 by a met1 jumper right of the B
  column. OR runs on P1 to an li1 column that drops it to N1, and the last nfet contact joins that
  column by li1.

met1 tracks (y): N1 0.51, T1 0.88, T2 1.255, T3 1.63, P1 2.085. As in the TGA, T1 and T3 sit 0.05 um
off the pad rows, so that a T2 landing may stand beside a row-L or row-H landing.

```
N1  AND (B1)   OR (B1 to the split gate)   COB (C)   NOR3 (mux)
T1  A          NOR3 (C to the mux)         COUT (inverter to the mux)
T2  B pad      AND (B1 to the AND pad)     COB (C to the mux and the COUT inverter)   SUM pad
T3  AN         CIN                         SB (mux to the SUM inverter)
P1  OR (B1)    NAND3 (C through the mux)
```

Every signal pin has met1 of its own for a router: A (T1), CIN (T3), COUT (T1), and met1 pads on
the B and SUM li1 columns. The B pin runs on li1 under the c4 pad to site 4, and the SUM pin to
site 23, so that each spans a site centre.

## What limits the width
- **Columns and breaks.** There are 15 gate columns, one of them nfet-only, and three diffusion
  breaks: B1 | C, the pfet break before the mux, C | INV. Eleven li1 columns cross the middle
  (AN, B, the OR drop, NOR3, NAND, COB, NAND3, NOR3 in the gap, SB, COUT, SUM). Each needs
  0.34 um to a pad beside it. Neighbouring pads on rows M and H need 0.48 um (poly spacing).
  The contacts run from 0.26 to 10.59 um and the diffusion ends at 10.715 um, which rounds up to
  24 sites (11.04 um), the lab's limit.
- **Latch-up in a row.** As for the other adders wider than 19 sites, three abutting copies would
  put the middle copy's diffusion more than 15 um from a tap. The abutment array places a kit tap
  between copies (`src/ecdora/arrange.py`), and Magic then reports 0.

## What is checked
- Schematic step: the committed CDL equals xschem's netlist of the `.sch`
  (`schematic.check_cdl`). There are 29 devices, and `ec_fa_gdimux_1.lclayout.sp` equals
  `schematic.lclayout_netlist` of the CDL.
- Cascaded bench on the **schematic CDL** (not a layout; no parasitics). Both corners pass the
  vectors.

| | tt 27 C 1.80 V | ss 100 C 1.60 V |
|---|---|---|
| worst delay | 324 ps (A→SUM) | 535 ps (A→SUM) |
| energy per transition | 20.7 fJ | 16.1 fJ |
| lowest high / highest low | 1.800 V / 0.08 mV | 1.600 V / 0.13 mV |

These figures have no wiring. They are not comparable with the post-layout figures of the other
labs.

## Measured (build/ec_fa_gdimux_1/report.json, cascaded bench, beside the kit's fa_1)
| | ec_fa_gdimux_1 | sky130_fd_sc_hd__fa_1 |
|---|---|---|
| width / area | 24 sites, 30.03 um² | 16 sites, 20.02 um² |
| worst delay tt 27 C 1.80 V | 663 ps (A→SUM) | 672 ps (CIN→SUM) |
| worst delay ss 100 C 1.60 V | 1104 ps (A→SUM) | 1101 ps (CIN→SUM) |
| energy per transition tt / ss | 38.0 / 30.1 fJ | 62.0 / 48.4 fJ |
| lowest high / highest low, tt | 1.800 V / 0.0002 V | 1.800 V / 0.00003 V |
| lowest high / highest low, ss | 1.600 V / 0.00001 V | 1.600 V / 0.00004 V |

- Magic DRC (full) and KLayout deck: 0 / 0 between taps and 0 / 0 in the abutment array.
- LVS: unique match (29 devices).
- Bench: passes at tt and ss.
- Temperatures (`ecdora temps`, tt 1.80 V, -40 / 27 / 125 C): worst delay 706 / 663 / 624 ps,
  energy 37.3 / 38.0 / 39.3 fJ. The bands in `datasheet.toml` are set from these.
