# Abutment: between taps, in an array, beside every kit cell and every lab

A cell counts only when Magic `drc(full)` and the kit's KLayout deck are both 0 wherever a placer
may put it. `src/ecdora/arrange.py` builds the arrangements, `src/ecdora/edges.py` checks the
template's edge rules and their margins, `src/ecdora/drc.py` runs both tools on each.

## Between taps and the abutment array
The cell alone between two `sky130_fd_sc_hd__tapvpwrvgnd_1`; then two rows of three copies, the
second row flipped about the shared VPWR rail, `inv_1` abutting each side, kit taps at both row
ends. A kit tap stands between two copies wherever the run between taps would exceed twice the
latch-up distance (`tech/template.toml` [kit] latchup_um), as a placer's tapcell step does, so
Magic's LU.2/LU.3 run on every arrangement and pass for the right reason.

## Edge rules and their margins
`tech/template.toml` [edges] keys each rule by the SKY130 rule it protects. On the left and right
edges our shapes keep a setback (npc 0.275, li1 0.085, met1 0.07, poly 0.105, diff 0.135, lvtn
0.19 um; the full-width rails excepted); within its setback of the top and bottom edges (hvtp
0.38 from the top, lvtn 0.19 from the bottom) a vt implant covers the whole width (a band, as the
kit's hvtp at the top) or nothing, since a piece or a cut there meets the ends of its mirror image
at some site offset. `edges.check` reads these off the GDS before any DRC.

`edges.margins` measures, from the kit GDS, how far the shapes of each rule's layers reach past
(or stop short of) the cell edge in every cell with an `areaid.standardc`, the rails left out and
shapes taken from their vertices, not their bounding boxes. A setback must be at least the rule's
spacing plus that reach, and half the spacing against our own cells. The npc setback is set this
way: `sky130_fd_sc_hd__o32ai_2` draws npc 0.005 um past its right edge (y 0.975 to 1.345), so npc
kept only npc.2 (0.27 um) from our edge stands 0.265 from it. Magic never reports this: it makes its
own npc from poly contacts; only the KLayout deck does. Because our npc stops 0.275 short of the
edges and npc must enclose every poly licon by 0.1 um (licon.15, which the KLayout deck does not
check either: `drc.npc_licon` does), every poly licon stands at least 0.375 um from the left and
right edges, so that Magic's own npc, written when a `.mag` is read back, stays inside the setback.

## Beside every kit edge and every lab
`arrange.kit_edge_groups` takes every kit cell that has an `areaid.standardc` (the 437
`sky130_fd_sc_hd__` cells, the two-row `lpflow_lsbuf*isowell*` cells, `macro_sparecell` with its
seven areaid boxes, and the 9 `sky130_ef_sc_hd__` cells) as drawn, without cutting shapes at the
cell edge, and compares what each draws near each side: within spacing - setback of every side
rule (for npc: only what reaches more than 0.005 um past the edge) and within the [edges] window
of the layers we draw up to the edge (implants 0.38 um, nwell 1.46 um). Cells with equal profiles
present the same edge to a cell that keeps the setbacks; one cell per profile is chosen, the
fewest and narrowest. With the template as it is, 22 cells show all of the kit's edges.

`arrange.build_abutment` lays one floor per lab, as a placer makes rows: row 0 and every even row
N, odd rows FS; kit taps at the sky130hd platform's tapcell sites (`-distance 14`: a tap every
28 um in a row, the next row offset by 14 um, [kit] tap_distance_um), every row closed by a tap,
kit fill cells in every gap.
- row 0: the lab on both sides of each kit group cell, upright (N) and mirrored about the y axis
  (FN). With the lab's own N and FN being mirror images, and FS and S rows mirror images of N and
  FN rows, every side pair of the lab and the kit cell is on the floor;
- rows 1 and -1, sharing VPWR and VGND with row 0: the lab on both sides of every other lab,
  upright and mirrored, over and under row 0's kit cells and copies;
- rows 2 and 3: the two-row kit cells with the lab beside them in the lower row, then in the upper;
- then a copy over a copy, across both rails, at every site offset where the lab's top or bottom
  implant changes.
A neighbour only ever abuts the lab: where taps leave no gap for lab, neighbour and lab, the two
sides are placed apart (the kit's probe cells draw met5 past their edges and fail met5.2 beside
each other across a narrow cell). For the same reason every one-row kit cell stands in row 0 and
only labs in rows 1 and -1: a kit cell mirrored in row 1 stood over its upright copy and the two
probe cells failed met5.1 and met5.2 across VPWR, a finding about the kit, not the lab. A pair no gap between taps can hold side by side (ec_manch4_1
and ec_xor3_ddom_1, 32 and 30 sites against a gap of 60), or a copy no offset of the checkerboard
lets stand over a copy, is recorded as `apart` in the report: a placer cannot make it either.

Magic and KLayout must both be 0. The floor of the widest labs takes Magic about 130 s and
KLayout 20 s, on one core each.

`tests/test_arrange.py` shows the check failing on npc at the cell edges, an lvtn edge 0.055 um
above the rail, o32ai_2 beside npc kept only npc.2 from the edge (the template as it was), and a
kit cell whose npc reaches 1 nm further past its edge than any kit cell's does.
`tests/test_edges.py` plants, for every rule, a kit shape at the margin (no finding) and 1 nm past
it (that rule alone), and our shape at the setback and one grid step inside it.

The abutment is part of every lab's `signed_off` verdict.
