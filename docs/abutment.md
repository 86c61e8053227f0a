# Abutment: between taps, in an array, beside kit cells and every lab

A cell counts only when Magic `drc(full)` and the kit's KLayout deck are both 0 wherever a placer
may put it. `src/ecdora/arrange.py` builds the arrangements, `src/ecdora/edges.py` checks the
template's edge rules, `src/ecdora/drc.py` runs both tools on each.

## Between taps and the abutment array
The cell alone between two `sky130_fd_sc_hd__tapvpwrvgnd_1`; then two rows of three copies, the
second row flipped about the shared VPWR rail, `inv_1` abutting each side, kit taps at both row
ends. A kit tap stands between two copies wherever the run between taps would exceed twice the
latch-up distance (`tech/template.toml` [kit] latchup_um), as a placer's tapcell step does, so
Magic's LU.2/LU.3 run on every arrangement and pass for the right reason.

## Edge rules
`edges.check` reads the rules of `tech/template.toml` [edges] off the GDS before any DRC: npc keeps
a full npc.2 spacing (0.27 um) from the left and right edges, and a vt implant (lvtn, hvtp) either
reaches the top or bottom edge across the whole width or keeps half of lvtn.2 / hvtp.2 from it, so
that the same cell flipped about the shared rail cannot meet it at a corner or in a notch.

## Beside every kit edge and every lab
`arrange.kit_edge_neighbours` groups the kit's one-row cells by what they draw on npc, nsdm, psdm,
hvtp, lvtn and nwell within 0.5 um of each edge and picks one cell per distinct left and right
edge. `arrange.build_abutment` writes one arrangement per lab: row 0 the lab between those kit
cells (every kit edge on both its sides); rows 1 and -1, flipped about the shared VPWR and VGND
rails, the lab beside every other lab, over row 0's kit cells and copies; then pairs of copies
that stand every site offset apart at which the lab's top or bottom edge changes; a kit tap at
least every latch-up distance and kit fill cells for the shifts and the row ends, as a placer
inserts them. Magic and KLayout must both be 0.

`tests/test_arrange.py` shows the check failing on a copy with the npc band at the cell edges and
on one with an lvtn edge 0.055 um above the rail.

The abutment result is its own row of `goals.toml` per lab; it joins a lab's `signed_off` verdict
once every lab passes it.
