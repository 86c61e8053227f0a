# ec_fa_mirror_2 — mirror full adder at drive 2

SUM = A ^ B ^ CIN, COUT = AB + CIN(A + B). Pins in the kit's order: A B CIN VGND VNB VPB VPWR COUT SUM.
The drive-2 member of the `ec_fa_mirror` family (`families/ec_fa_mirror/`): the mirror adder of
[ec_fa_mirror_1](../ec_fa_mirror_1/README.md) with 2-finger output inverters, beside the kit's
`sky130_fd_sc_hd__fa_2`. The shared `[cell]`, `[logic]` and `[lclayout]` tables come from the
family's `family.toml`; this lab's `lab.toml` adds only the drive, the kit reference and `[limits]`.

## Sizing rule of the family
At drive k the COUT inverter and the SUM inverter are each k fingers of the drive-1 inverters
(COUT: nfet W 0.42 / pfet W 0.58; SUM: nfet W 0.73 / pfet W 1.00; L 0.15), and the carry and sum
networks (MN1–MN12 / MP1–MP12) keep the drive-1 sizes. Fingers are separate devices in parallel:
COUT fingers MN13, MN15, MN17, MN19 (and MP13, MP15, ...), SUM fingers MN14, MN16, MN18, MN20 (and
MP14, ...).

## Sizes at drive 2 (L = 0.15 um for all)
| devices | role | W nfet | W pfet |
|---|---|---|---|
| MN1–MN12 / MP1–MP12 | carry and sum networks | 0.42 | 0.58 |
| MN13, MN15 / MP13, MP15 | COUT inverter, 2 fingers | 0.42 each | 0.58 each |
| MN14, MN16 / MP14, MP16 | SUM inverter, 2 fingers | 0.73 each | 1.00 each |

32 devices (16 nfet, 16 pfet), all the template's `sky130_fd_pr__nfet_01v8` and
`sky130_fd_pr__pfet_01v8_hvt`; every nfet body on VNB, every pfet body on VPB.

## Where the schematic comes from
`ec_fa_mirror_2.sch` is the drive-1 schematic with the output inverters in 2 fingers, the way the kit
keeps one adder as `sky130_fd_sc_hd__fa_1`, `fa_2` and `fa_4`. The carry and sum networks are drawn
as in `ec_fa_mirror_1.sch` (the C-CMOS adder in the mirror form that *Performance analysis of a
low-power high-speed hybrid 1-bit full adder circuit using CMOS technologies using Cadance* cites;
the drive-1 README gives the papers and the derivation); each finger is its own nfet and pfet
symbol, gate on COB or SB, drains joined on the COUT or SUM wire. `ec_fa_mirror_2.cdl` is xschem's netlist
of it (`ecdora.schematic.netlist`, checked by `check_cdl`), and `ec_fa_mirror_2.lclayout.sp` is made from
the CDL by `ecdora.schematic.lclayout_netlist`.

## Layout path
**lclayout was tried first**: its run on `ec_fa_mirror_2.lclayout.sp` (`make lclayout CELL=ec_fa_mirror_2`) is
recorded in [lclayout.json](lclayout.json). The shipped layout is drawn by the family generator
[`families/ec_fa_mirror/layout.py`](../../families/ec_fa_mirror/README.md) at drive 2 (`[family]
drive` in `lab.toml`): the drive-1 chains, the COUT inverter in 2 fingers after the carry network
on a strip of its own (an even drive starts it with a COUT contact),
the SUM inverter in 2 fingers on wide strips at the right edge. Width 23 sites
(10.58 um, 28.78 um²), the reference's and the lab's `[limits] max_sites`;
pins on li1 spanning site centres (B at x 2.53, COUT at 4.37, A at 6.67, CIN at 7.13, SUM at 10.35).

## Measured (build/ec_fa_mirror_2/report.json, cascaded bench, beside the kit's fa_2)
Sign-off of the tree of 2026-12-18 (`ecdora check ec_fa_mirror_2`; the commit that adds the mirror family):

| | ec_fa_mirror_2 | sky130_fd_sc_hd__fa_2 |
|---|---|---|
| width / area | 23 sites, 28.78 um² | 18 sites, 22.52 um² |
| worst delay tt 27 C 1.80 V | 639 ps (CIN→SUM) | 638 ps (CIN→SUM) |
| worst delay ss 100 C 1.60 V | 1003 ps | 1002 ps |
| energy per transition tt / ss | 77.8 / 61.1 fJ | 75.1 / 58.7 fJ |

Magic DRC (full) and the KLayout deck: 0 and 0 between taps and in the abutment array; LVS:
unique match.
