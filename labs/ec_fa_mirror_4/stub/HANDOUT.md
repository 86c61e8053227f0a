# ec_fa_mirror_4: student handout

Draw a **full adder** in the style *mirror (C-CMOS)* as one SKY130 standard cell named `ec_fa_mirror_4`, on the course template. Its transistor netlist is `labs/ec_fa_mirror_4/ec_fa_mirror_4.cdl` (schematic `ec_fa_mirror_4.sch`); your layout must match it device for device (LVS) and compute `SUM = A ^ B ^ CIN, COUT = (A & B) | (CIN & (A | B))`.

## Start from the stub

`labs/ec_fa_mirror_4/stub/ec_fa_mirror_4.mag` (Magic) is the empty template cell; `make stubs` also writes the same cell as GDS to `build/stubs/ec_fa_mirror_4.gds` for KLayout. It holds the frame only: met1 and li1 rails with their labels, nwell, nsdm/psdm/hvtp, npc band, areaid.standardc and a small li1 pin under each signal label. Add the devices and wiring; keep the frame and the pins where they are (you may grow a pin shape, not move it).

In Magic: the implants (nsdm, psdm, hvtp), the npc band and areaid.standardc are not drawn layers in Magic; the .mag keeps them as mask hints (properties MASKHINTS_NSDM, MASKHINTS_STDCELL, ...), and Magic writes them into the GDS beside what it derives from your devices. Keep those properties and FIXED_BBOX. If you widen the cell, widen every one of them with `property <name> {x0 y0 x1 y1}` (Magic units: 0.005 um). Measured: the lab's reference layout read into Magic this way and handed in as .mag gets full marks. Draw the transistors with the standard-cell types `scnfet` and `scpfethvt`, as the kit's own .mag cells do (Magic locks these types: type `tech unlock *` once per session).

## Template numbers (tech/template.toml)

- row height 2.72 um (areaid.standardc 81/4 from y = 0 to 2.72); width a whole number of 0.46 um `unithd` sites, at most 27 sites (12.42 um); the stub is 27 sites (12.42 um), the width of the lab's reference layout.
- met1 rails 0.48 um wide centred on y = 0 (VGND) and y = 2.72 (VPWR), across the full width; li1 rails 0.17 um under them.
- nwell from y = 1.305 to 2.91; nsdm [-0.19, 1.015], psdm [1.355, 2.91], hvtp [1.25, 2.72].
- devices: `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt`, L = 0.15 um, nfet W >= 0.36 um (widths as in the CDL).
- signal pins on li1 (drawing 67/20, pin 67/16, label 67/5); the label of each pin must sit on a pin shape that covers the template position:

| pin | x (um) | y (um) |
|---|---|---|
| A | 7.525 | 0.930 |
| B | 2.520 | 1.580 |
| CIN | 7.995 | 1.255 |
| COUT | 5.150 | 2.080 |
| SUM | 11.860 | 1.250 |

- power labels: VGND and VPWR on met1 (68/5), VNB on pwell (64/59), VPB on nwell (64/5), as in the stub.

## Run the grader on your file

```
make grade CELL=ec_fa_mirror_4 SUBMISSION=path/to/ec_fa_mirror_4.mag   # or path/to/ec_fa_mirror_4.gds
```

A `.mag` file must be named `ec_fa_mirror_4.mag` (Magic names the cell after the file); subcells it uses must sit beside it. A GDS must hold exactly one top cell, named `ec_fa_mirror_4`. Files over 20 MB are refused unread. The grader writes only under `build/`: the grade sheet `build/grades/ec_fa_mirror_4/<file name>.md`, JUnit XML `<file name>.xml` and pictures `<file name>_taps.png` / `<file name>_array.png` with the DRC error boxes drawn on the layout. `make grade CELL=... ` without SUBMISSION grades the lab's reference layout (full marks).

## Points

| check | points |
|---|---|
| Template: one top cell, named ec_fa_mirror_4 | 2 |
| Template: areaid.standardc boundary present, from (0, 0) | 2 |
| Template: cell height 2.72 um | 2 |
| Template: width a whole number of 0.46 um sites, at most 27 | 2 |
| Template: met1 and li1 rails across the width, VGND/VPWR labels on them | 2 |
| Template: signal pin labels on li1 pins at the template positions | 2 |
| DRC: Magic drc(full), cell between taps | 6 |
| DRC: KLayout deck, cell between taps | 6 |
| DRC: Magic drc(full), abutment array | 6 |
| DRC: KLayout deck, abutment array | 6 |
| LVS: netgen LVS against the lab CDL | 25 |
| Function: cascaded vectors on the RC extraction, tt | 10 |
| Function: cascaded vectors on the RC extraction, ss | 10 |
| Performance: worst tt delay within the band of the lab reference | 3 |
| Performance: tt energy per vector within the band of the lab reference | 3 |
| Performance: area within the band of the lab reference | 3 |
| **total** | **90** |

Performance band: worst tt delay, tt energy per vector and area each earn their points when within 1.25 x the lab's reference layout; the kit cell `sky130_fd_sc_hd__fa_4` is shown beside for information. Output levels count as 1 at or above 0.9 x VDD and as 0 at or below 0.1 x VDD.

Each check loses only its own points, except where one check needs another's result:

- height, width, area and the four DRC lines are measured on the areaid.standardc box: without it they fail (the cell cannot be placed between taps or abutted).
- the vector lines need a netlist Magic can extract with the lab's pins as ports; DRC and LVS results do not enter them (a DRC error costs DRC points only).
- delay and energy need the tt vector line to pass (figures of a wrong circuit are not graded); the swing line (reduced-swing labs only, no points) reads the tt and ss benches.
- LVS, DRC and the template lines are independent of each other and of the benches.

Refused outright (0 points, one reason on the sheet): not a GDS or Magic file, a file over the size limit, several top cells or a top cell not named `ec_fa_mirror_4`, an empty cell, a cell whose areaid.standardc is not 2.72 um high, a missing pin label (any of A, B, CIN, VGND, VNB, VPB, VPWR, COUT, SUM).
