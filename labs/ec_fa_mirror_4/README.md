# ec_fa_mirror_4 — mirror full adder at drive 4

SUM = A ^ B ^ CIN, COUT = AB + CIN(A + B). Pins in the kit's order: A B CIN VGND VNB VPB VPWR COUT SUM.
The drive-4 member of the `ec_fa_mirror` family (`families/ec_fa_mirror/`): the mirror adder of
[ec_fa_mirror_1](../ec_fa_mirror_1/README.md) with 4-finger output inverters, beside the kit's
`sky130_fd_sc_hd__fa_4`. The shared `[cell]`, `[logic]` and `[lclayout]` tables come from the
family's `family.toml`; this lab's `lab.toml` adds only the drive, the kit reference and `[limits]`.

## Sizing rule of the family
At drive k the COUT inverter and the SUM inverter are each k fingers of the drive-1 inverters
(COUT: nfet W 0.42 / pfet W 0.58; SUM: nfet W 0.73 / pfet W 1.00; L 0.15), and the carry and sum
networks (MN1–MN12 / MP1–MP12) keep the drive-1 sizes. Fingers are separate devices in parallel:
COUT fingers MN13, MN15, MN17, MN19 (and MP13, MP15, ...), SUM fingers MN14, MN16, MN18, MN20 (and
MP14, ...).

## Sizes at drive 4 (L = 0.15 um for all)
| devices | role | W nfet | W pfet |
|---|---|---|---|
| MN1–MN12 / MP1–MP12 | carry and sum networks | 0.42 | 0.58 |
| MN13, MN15, MN17, MN19 / MP13, MP15, MP17, MP19 | COUT inverter, 4 fingers | 0.42 each | 0.58 each |
| MN14, MN16, MN18, MN20 / MP14, MP16, MP18, MP20 | SUM inverter, 4 fingers | 0.73 each | 1.00 each |

40 devices (20 nfet, 20 pfet), all the template's `sky130_fd_pr__nfet_01v8` and
`sky130_fd_pr__pfet_01v8_hvt`; every nfet body on VNB, every pfet body on VPB.

## Where the schematic comes from
`ec_fa_mirror_4.sch` is the drive-1 schematic with the output inverters in 4 fingers, the way the kit
keeps one adder as `sky130_fd_sc_hd__fa_1`, `fa_2` and `fa_4`. The carry and sum networks are drawn
as in `ec_fa_mirror_1.sch` (the C-CMOS adder in the mirror form that *Performance analysis of a
low-power high-speed hybrid 1-bit full adder circuit using CMOS technologies using Cadance* cites;
the drive-1 README gives the papers and the derivation); each finger is its own nfet and pfet
symbol, gate on COB or SB, drains joined on the COUT or SUM wire. `ec_fa_mirror_4.cdl` is xschem's netlist
of it (`ecdora.schematic.netlist`, checked by `check_cdl`), and `ec_fa_mirror_4.lclayout.sp` is made from
the CDL by `ecdora.schematic.lclayout_netlist`.

## Layout path
**lclayout was tried first**: its run on `ec_fa_mirror_4.lclayout.sp` (`make lclayout CELL=ec_fa_mirror_4`) is
recorded in [lclayout.json](lclayout.json). The shipped layout is drawn by the family generator
[`families/ec_fa_mirror/layout.py`](../../families/ec_fa_mirror/README.md) at drive 4 (`[family]
drive` in `lab.toml`): the drive-1 chains, the COUT inverter in 4 fingers after the carry network
on a strip of its own (an even drive starts it with a COUT contact),
the SUM inverter in 4 fingers on wide strips at the right edge. Width 27 sites
(12.42 um, 33.78 um²), the reference's and the lab's `[limits] max_sites`;
pins on li1 spanning site centres (B at x 2.53, COUT at 5.29, A at 7.59, CIN at 8.05, SUM at 12.19).

## Measured (build/ec_fa_mirror_4/report.json, cascaded bench, beside the kit's fa_4)
Sign-off of the tree of 2026-12-18 (`ecdora check ec_fa_mirror_4`; the commit that adds the mirror family):

| | ec_fa_mirror_4 | sky130_fd_sc_hd__fa_4 |
|---|---|---|
| width / area | 27 sites, 33.78 um² | 22 sites, 27.53 um² |
| worst delay tt 27 C 1.80 V | 816 ps (CIN→SUM) | 857 ps (CIN→SUM) |
| worst delay ss 100 C 1.60 V | 1286 ps | 1351 ps |
| energy per transition tt / ss | 96.2 / 75.0 fJ | 93.5 / 72.8 fJ |

Magic DRC (full) and the KLayout deck: 0 and 0 between taps and in the abutment array; LVS:
unique match.
