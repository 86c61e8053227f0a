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
of the layers the labs draw up to the edge (implants 0.38 um, nwell 1.46 um). Cells with equal profiles
present the same edge to a cell that keeps the setbacks; one cell per profile is chosen, the
fewest and narrowest. With the template as it is, 22 cells show all of the kit's edges.

`arrange.lab_edge_groups` reads the other labs' edges by the same rule and keeps one lab per
distinct profile (with the 15 labs as they are: `ec_xor2_gdi_1` and `ec_or8_dfd_1` show every
side any lab presents), so a floor does not grow with the library: a lab whose edge is drawn anew
becomes a group of its own.

`arrange.build_abutment` lays a lab's floor as short floors one under the other ([edges]
floor_segment_um, 150 um of neighbours each; eight rows apart), as a placer makes rows: row 0 and
every even row N, odd rows FS; kit taps at the sky130hd platform's tapcell sites (`-distance 14`:
a tap every 28 um in a row, the next row offset by 14 um, [kit] tap_distance_um), every row closed
by a tap, kit fill cells in every gap.
- floors of the kit: in row 0 the lab on both sides of each kit group cell, upright (N) and
  mirrored about the y axis (FN); in rows 1 and -1, sharing VPWR and VGND with row 0, copies of the
  lab over and under all of row 0, so every kit cell meets the lab flipped about either rail. With
  the lab's own N and FN being mirror images, and FS and S rows mirror images of N and FN rows,
  every side pair of the lab and the kit cell is on a floor;
- floors of the labs: in rows 1 and -1 the lab on both sides of one lab of each lab group, upright
  and mirrored, with copies of the lab under them in row 0;
- floors of the two-row kit cells with the lab beside them in the lower row, then in the upper;
- floors of a copy over a copy, across both rails, at every site offset where the lab's top or
  bottom implant changes, each offset clear of the next so that no copy stands over another
  offset's.
A neighbour only ever abuts the lab: where taps leave no gap for lab, neighbour and lab, the two
sides are placed apart (the kit's probe cells draw met5 past their edges and fail met5.2 beside
each other across a narrow cell). For the same reason every one-row kit cell stands in row 0: a
kit cell mirrored in row 1 stood over its upright copy and the two probe cells failed met5.1 and
met5.2 across VPWR, a finding about the kit, not the lab. A pair no gap between taps can hold side
by side (ec_manch4_1 and ec_xor3_ddom_1, 32 and 30 sites against a gap of 60), or a copy no offset
of the checkerboard lets stand over a copy (ec_manch4_1 within one site), is recorded as `apart`
in the report: a placer cannot make it either.

Magic and KLayout must both be 0, each run once on all the floors of a lab. Magic lists its
errors (`drc listall why`, which checks the cell again) only when its count is above 0. Every
error is named in the report's `findings` by its tool, rule, floor and neighbour: the cells other
than the lab placed within 0.5 um of it, or what the lab's copies there are for ("a copy over a
copy, 1 sites along").

Magic's time grows faster than a floor's length. Measured on one core with `ec_fa_gdimux_1`
(2026-12-17, the floor as it was at 394e1d0, `drc.magic_drc` and `drc.klayout_drc` timed in
Python): the 2,406 um floor in one piece took Magic 66.7 s (54.3 s without `listall why`) and
KLayout 9.9 s; the same cells cut into four pieces one under the other, 21.0 s without `listall
why`. The floors as they are now (23 floors of about 150 um for ec_fa_gdimux_1) take Magic 22.7 s
and KLayout 6.9 s; all 15 labs' abutment checks, four at a time on four cores, 104 s of wall and
321 s of CPU (`drc.check_abutment` of every lab, the same day). `make` in a fresh clone with an
empty HOME, on 2 of 8 cores, both runs at the same time (2026-12-17): 882 s at 43bfa63 (one floor
per lab, every other lab on it), 481 s at 6f2f588 (the floors as described here); every lab signs
off in both.

`tests/test_arrange.py` shows the check failing on npc at the cell edges, an lvtn edge 0.055 um
above the rail, o32ai_2 beside npc kept only npc.2 from the edge (the template as it was) and
named as the neighbour, a kit cell whose npc reaches 1 nm further past its edge than any kit
cell's does (named too), a lab whose npc reaches 0.1 um past its edge beside another lab (a lab
group of its own, named beside the lab), and a square of lvtn at the bottom edge that only a copy
flipped one site along meets (named by that offset, and by no other copy over a copy).
`tests/test_edges.py` plants, for every rule, a kit shape at the margin (no finding) and 1 nm past
it (that rule alone), and our shape at the setback and one grid step inside it.

The abutment is part of every lab's `signed_off` verdict.
