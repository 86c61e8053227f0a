# Views and characterisation (`make views`)

`src/ecdora/views.py` writes a signed-off lab's LEF, Verilog `specify` blocks, Liberty and
`datasheet.md`; `src/ecdora/characterize.py` makes the Liberty from our own ngspice runs on the
RC-extracted layout. (LibreCell's `lctime` is not served by the package registry here, so the
characteriser is our own.)

## LEF
Pins with their li1 and met1 shapes, OBS for li1, met1 and mcon, from our GDS. Router access to
every signal pin is judged by OpenROAD's own `pin_access` on the LEF, with the cell placed in both
row orientations (`block.router_access`).

## Liberty
7x7 NLDM tables at `tt_025C_1v80` and `ss_100C_1v60`. Each Liberty header records what it was
made from: a `characteriser sha256` (the lab's pins and logic, the corner, the table indices and
`characterize.py` itself) and the extraction's signature (a hash of the topology, every device
line and the node pair of every R and C, and the R and C values as sums weighted per node pair).
The values enter as sums compared within 0.1 %, because Magic repeats a layout's parasitics only
to about the fifth digit. The tests check every lab's committed Liberty against our layout as
extracted now (`views.liberty_staleness`), regenerate every LEF, regenerate the Liberty in full of
the combinational and of the clocked lab with the fewest inputs, and re-simulate one arc per lab
at a table point.

Clocked (domino) labs:
- `clock : true` on CLK; `rising_edge` (evaluate) and `falling_edge` (precharge) arcs from CLK;
  data-to-output arcs in evaluate; `setup_rising`, `hold_rising` and `setup_falling` constraints
  as single measured values. The `specify` blocks carry the same arcs and checks.
- A dual-rail input (lab.toml [cell] complements) has evaluate arcs from each rail: from both
  rails low, that rail rises while the other stays low, as a domino driver does.
- A lab with `[bench] vectors = "sensitizing"` is characterised on the bench's sensitizing set
  only (arcs, constraints and leakage; `characterize.clocked_selection`); the Liberty `function`
  still covers every valid code.
- Leakage starts each copy from its history: a transient from precharge (clock low) through the
  clock edge gives every node, which seeds (`.nodeset`) the operating point at the vector, and
  that operating point may not fall back to gmin stepping (which drops the nodesets). A dynamic
  node held by its keeper has a second, unstable operating point with its output inverter near
  the trip point; the seeded operating point avoids it.

A dummy clock load that CTS adds leaves its output out of the instance; the block's netlist takes
a left-out pin as open.

## Datasheet
`datasheet.md` per lab from its report and Liberty, one printed page by the measure of
goals.toml `[cell_rows] datasheet_page` (each line prints as max(1, ceil(length / columns)) lines;
their sum is at most `lines`); `ecdora datasheets` refuses a longer one. Its tables in full (the
truth table, the delay of each bench and Liberty arc, each input's constraints) are in
`datasheet_tables.md` beside it; the page keeps the truth table when it still fits. `make
datasheets` also renders `build/<cell>/<cell>.png` with KLayout. `labs/<cell>/datasheet.toml`
holds the lab's temperature bands, which `make temps` checks at -40, 27 and 125 C (tt, 1.80 V),
one ngspice session per cell.
