# Ecdora

Graded layout labs for SkyWater SKY130 adder and domino standard cells, for course staff who run a
one-term custom layout course, and a cell library that stands beside `sky130_fd_sc_hd`. Each lab is
one cell: a hand-written xschem schematic and its CDL, a reference layout, LEF, Verilog with
`specify`, Liberty from our own ngspice runs, a datasheet, a student stub with its handout, and the
grader that a student's layout of the same cell must pass.

## Set-up: two commands

```
make        # creates .venv, installs the Python packages, rebuilds and signs off every lab
make test   # runs the test suite (pytest); .ci/run calls it
```

Both need `PDK_ROOT` set to the folder that holds `sky130A`, `FLOW_HOME` set to the `flow` folder of
OpenROAD-flow-scripts (for the block), and the tools on PATH: magic, netgen, klayout, ngspice,
xschem, iverilog, openroad, yosys. Python 3.11 or newer as `python3` (`make PYTHON=python3.11`
otherwise). A bad request gets one line and exit 2: an unknown CELL, a lab folder without its
schematic, a tool missing from PATH, `PDK_ROOT` or `FLOW_HOME` unset. Measured by `make bench`
(per lab and per test file in `reports/bench.md`):

<!-- bench: written by `make bench` from reports/bench.json -->
- Grading one submission on 2 of 8 cores (2026-12-18, commit 0e239a4): every lab in 8.1 to 31.5 s, the slowest ec_or8_dfd_1.
- `.ci/run` in a fresh clone with an empty HOME on 2 of 8 cores (2026-12-18, commit 0e239a4): 31.8 min, 866 passed.
- Modelled suite time (`reports/bench.md`): 15 labs, 2 corners 29 min; 40 labs, 2 corners 60 min; 40 labs, 3 corners 64 min; 50 labs, 3 corners 77 min.
<!-- /bench -->

## Grade a submission

```
make grade CELL=ec_xor2_gdi_1 SUBMISSION=path/to/ec_xor2_gdi_1.mag   # or a .gds
make grade CELL=ec_xor2_gdi_1                                        # the reference layout: full marks
```

A `.mag` must be named after the cell, with its subcells beside it; a GDS must hold exactly one top
cell named after the lab. The grader prints a line as each step finishes and writes into
`build/grades/<cell>/`: the grade sheet `<file>.md`, JUnit XML `<file>.xml`, and pictures of the
layout between taps and in the abutment array with the DRC error boxes drawn on them.

Reading the sheet: template 12 points, DRC 24 (Magic and KLayout, between taps and in the array),
LVS 25, vectors 20 (tt and ss on the RC extraction), domino tests 10, performance 9 (delay, energy
and area within 1.25 x the lab's reference layout, the kit cell shown beside). A domino lab is
graded out of 100, any other out of 90: a line that does not apply to a lab is n/a with no points.
Each check loses only its own points, except where one check needs another's result (the handout
says where). A file that cannot be graded (not GDS or Magic, too large, wrong or several top cells,
no `areaid.standardc` of row height, a missing pin label) gets 0 points and one reason at once,
before any tool runs; a `.mag` that Magic cannot read is refused after Magic has tried. Each lab's
`stub/HANDOUT.md` lists its lines and points.

## Hand out a stub

`make stubs [CELL=...]` writes `labs/<cell>/stub/<cell>.mag` and `stub/HANDOUT.md`, and the same frame
as GDS in `build/stubs/<cell>.gds` for KLayout. The stub is the empty template cell: rails, wells,
implant and npc bands, `areaid.standardc` and a small li1 pin under each signal label. The implants,
npc and `areaid.standardc` ride in the `.mag` as Magic mask hints, so a cell drawn in Magic keeps
the template's bands in its GDS. The handout gives the schematic, the template numbers, the pin
positions, the grading command and the points.

## Add a lab

1. Make `labs/<cell>/` (name `ec_<function>_<style>_<drive>`) with `lab.toml`: `[cell]` (function,
   style, pins, inputs, outputs, the kit reference cell), `[logic]` (Python expressions of the
   outputs), `[limits]` (max_sites), `[swing]`, `[lclayout]`, and `[domino]`, `[clock]`, `[bench]`
   or `[devices]` where they apply, copying a lab of the same kind.
2. Draw `<cell>.sch` in xschem with the kit's symbols; `make check CELL=<cell>` writes its CDL into
   `build/<cell>/` to copy to `labs/<cell>/<cell>.cdl`.
3. Write `<cell>.v` (the Verilog model; `.venv/bin/ecdora specify <cell>` writes its `specify` block) and
   `<cell>.lclayout.sp`, and run `make lclayout CELL=<cell>` (it records its run in `lclayout.json`).
4. Draw the layout through the vocabulary of `src/ecdora/layout.py` ([docs/vocabulary.md](docs/vocabulary.md));
   a new drive of a family (`families/<family>/`) needs only `[family] name` and `drive`.
5. `make check CELL=<cell>` until it signs off, then `make hashes WRITE=1`, `make views` and `make stubs`
   (each with `CELL=<cell>`); add the cell to `goals.toml` and its row to the table below.

## Labs

Figures of `make check` (cascaded bench on the RC extraction; worst delay; energy per transition,
per clock cycle for domino cells), checked against each run's reports by `tests/test_signoff.py`:

| lab | style | sites | tt ps | ss ps | tt fJ | kit reference (tt ps / fJ) |
|---|---|---|---|---|---|---|
| `ec_fa_mirror_1` | 28T mirror (C-CMOS) adder | 20 | 600 | 925 | 66.7 | fa_1: 672 / 62.0 |
| `ec_fa_mirror_2` | mirror adder, 2-finger output inverters (32T) | 23 | 639 | 1003 | 77.8 | fa_2: 638 / 75.1 |
| `ec_fa_mirror_4` | mirror adder, 4-finger output inverters (40T) | 27 | 816 | 1286 | 96.2 | fa_4: 857 / 93.5 |
| `ec_fa_tfa_1` | 16T transmission-function adder + output inverters | 19 | 699 | 1255 | 70.7 | fa_1 |
| `ec_fa_hyb_1` | hybrid SEMI XOR/XNOR adder, static restoring SUM, static carry | 24 | 815 | 2077 | 73.7 | fa_1 |
| `ec_fa_tga_1` | 20T transmission-gate adder + output inverters | 24 | 680 | 1050 | 79.4 | fa_1 |
| `ec_fa_gdimux_1` | GDI-MUX adder (modified GDI, 29T, output inverters) | 24 | 663 | 1104 | 38.0 | fa_1 |
| `ec_xor2_gdi_1` | GDI XOR + restorer + output inverter | 9 | 608 | 786 | 51.1 | xor2_1: 303 / 25.9 |
| `ec_mux2_gdi_1` | dual-rail GDI mux + restorer | 12 | 568 | 718 | 43.0 | mux2_1: 330 / 15.9 |
| `ec_xnor3_hyb_1` | hybrid XNOR3 | 18 | 828 | 1144 | 47.4 | xnor3_1: 432 / 36.9 |
| `ec_maj3_dom_1` | footed domino majority, keeper | 10 | 456 | 864 | 34.2 | maj3_1: 411 / 12.0 |
| `ec_maj3_dom_2` | footed domino majority, stronger output | 12 | 421 | 853 | 41.0 | maj3_2 |
| `ec_xor3_ddom_1` | dual-rail domino XOR3/XNOR3 (dual-rail inputs) | 30 | 430 | 700 | 82.6 | xor3_1: 420 / 37.4 |
| `ec_and4_ttn_1` | noise-tolerant footed domino AND4 | 12 | 415 | 688 | 16.7 | and4_1: 218 / 2.6 |
| `ec_or8_dom_1` | footed domino OR8 (sensitizing vectors) | 14 | 339 | 689 | 55.1 | or4_1: 544 / 2.1 |
| `ec_manch4_1` | 4-bit Manchester carry chain, domino (sensitizing vectors) | 32 | 988 | 1979 | 108.3 | maj3_1 per bit: 411 / 12.0 |
| `ec_or8_dfd_1` | diode-footed domino OR8, lvt pull-down, FOOT-gated keeper, 10 ns test clock | 23 | 507 | 1212 | 89.5 | or4_1: 544 / 2.1 |

Comparisons: `reports/fa_comparison.md`, `reports/gdi_comparison.md` (`make reports`);
temperatures: `reports/temps.md` (`make temps`). Each lab's README says which paper section its
schematic follows and which path made its layout.

## Other targets

```
make check CELL=<cell>    # one lab into build/<cell>/report.json and a short table
make labs                 # list the labs
make views [CELL=...]     # LEF, Liberty (tt, ss) and datasheet.md from our own ngspice runs
make datasheets [CELL=...]  # datasheet.md (one page), datasheet_tables.md, a picture build/<cell>/<cell>.png
make temps [CELL=...]     # -40/27/125 C against labs/<cell>/datasheet.toml bands
make block                # ORFS place and route of every lab, router and Magic DRC, LVS, STA
make originality [CELL=...]  # XOR against same-width kit cells, as drawn and mirrored
make reports              # reports/<name>.md for the labs that name a comparison
make lclayout CELL=<cell> # LibreCell lclayout with tech/lclayout_sky130.py, its run in labs/<cell>/lclayout.json
make status               # the rows of goals.toml not yet met
make bench [PART=--grading|--suite]  # grading and CI times on 2 cores
make clean                # remove build/
```

A target run without `CELL` works on every lab, and each exits non-zero when a lab it was asked
for fails (does not load, has no reference layout, does not sign off).

## How each method works

| page | what it describes |
|---|---|
| [docs/signoff.md](docs/signoff.md) | the steps of `make check`, the template, Magic and KLayout set-up, the models |
| [docs/abutment.md](docs/abutment.md) | between taps, the abutment array, the edge rules and their margins over the kit, beside every kit edge group and every lab |
| [docs/bench.md](docs/bench.md) | the cascaded bench, clocked vectors, the domino tests, step and tolerance |
| [docs/characterisation.md](docs/characterisation.md) | LEF, Liberty conventions, datasheets, temperatures |
| [docs/block.md](docs/block.md) | the routed OpenROAD block and its sign-off |
| [docs/lclayout.md](docs/lclayout.md) | LibreCell lclayout and our technology file |
| [docs/cache.md](docs/cache.md) | one result per test run, report reuse, the suite's order |
| [docs/status.md](docs/status.md) | `goals.toml`, `make status`, `make bench` and the suite model |

## What is not yet met

`goals.toml` is the specification as data, one row per cell, deliverable, sign-off step, per-lab
test, figure, use case and grader fault, each decided by a file of the tree, a run recorded at the
tree's own inputs, or the last run of this tree. `make test` ends with the rows not yet met and
`make status` prints the same from the last run ([docs/status.md](docs/status.md)). No release
while it holds a row.

## Packages

Python packages come from PyPI (`pyproject.toml`): gdstk, numpy, jinja2, pytest; LibreCell's
`lclayout` in `build/lcvenv` (`make test` installs it); the KLayout DRC deck runs in `klayout` on
PATH. Test inputs written for this project live in `tests/cases/`; kit files are read from
`$PDK_ROOT` at run time and never copied. Everything built goes to the git-ignored `build/`.
