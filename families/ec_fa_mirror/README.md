# The mirror full adder family: ec_fa_mirror_1, _2, _4

One adder at three drives, as the kit keeps `sky130_fd_sc_hd__fa_1`, `fa_2` and `fa_4` side by side.
Each drive is a lab of its own (`labs/ec_fa_mirror_<k>/`: schematic, CDL, views, stub, grader); what
the three share lives here:

- `family.toml`: the function, pins, logic and lclayout note every lab of the family takes
  (`ecdora.config.lab_data` merges it under each lab's `lab.toml`, whose `[family]` names the
  family and the drive);
- `layout.py`: the generator, `create_layout(Cell, name, drive)`, drawn through the vocabulary of
  `ecdora.layout` (device chains from the notation `VGND [A] n1 [B] X`, output stages of k fingers,
  poly pads, pins widened to a site centre), whose every distance comes from `tech/template.toml`
  [rules] under the kit's rule names. The drive is an argument; no drive has a file of its own.

## Sizing rule
At drive k the COUT inverter and the SUM inverter are each k fingers of the drive-1 inverters
(COUT: nfet W 0.42 / pfet W 0.58; SUM: nfet W 0.73 / pfet W 1.00; L 0.15), and the carry and sum
networks (MN1–MN12 / MP1–MP12) keep the drive-1 sizes: 24 + 4k devices.

## How the generator places a drive
- Chain 1, the carry network `n2 [B] VGND [A] n2 [CIN] COB [A] n1 [B] VGND`, then the COUT
  inverter's k fingers (`ecdora.layout.output_stage`): an odd k shares the network's last VGND
  contact, an even k starts a strip of its own with a COUT contact, so that the last contact of
  every drive is COUT; the COUT columns are joined on li1 below the pfets' rail contacts.
- The hub: COB's column reaches a row-M poly contact on met1 N1; one poly bar on row M joins the
  COUT fingers' gates and the sum network's COB gate. The COUT pin reaches over the hub to a site
  centre; a met1 pad on P1 over the last COUT column gives the router its access point.
- Chain 2, the sum network `SB [COB] n5 [CIN] VGND [B] n5 [A] VGND [CIN] n4 [B] n3 [A] SB`; n5 hops
  over its VGND contact on li1.
- Chain 3, the SUM inverter's k fingers on strips grown to its widths at the right edge, its gates
  on a row-M poly bar fed from the last SB column; the cell is then fitted to whole sites
  (`Cell.fit`, which keeps the nsdm over the grown nfet strip 0.38 um from the edge) and the SUM
  pin reaches the right edge.
