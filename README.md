# Ecdora

Graded layout labs for SkyWater SKY130 adder and domino standard cells, for course staff who run a
one-term custom layout course. Each lab is one cell: a hand-written xschem schematic, a reference
layout, and the sign-off path that a student's layout of the same cell must pass.

## Set-up: two commands

```
make        # creates .venv, installs the Python packages, rebuilds and checks every lab, prints a table
make test   # runs the test suite (pytest); .ci/run calls this
```

Both need `PDK_ROOT` pointing at the folder holding `sky130A` (here `/opt/pdk`) and the tools on
PATH: magic, netgen, klayout, ngspice, xschem, iverilog. Python 3.11 or newer as `python3`
(`make PYTHON=python3.11` otherwise). Other targets:

```
make check CELL=ec_fa_mirror_1   # one lab into build/<cell>/, report.json and a short table
make labs                        # list the labs
make clean                       # remove build/
```

A bad request gets one line and a non-zero exit: an unknown CELL, a lab folder without its
schematic, a tool missing from PATH, PDK_ROOT unset.

`make` from a fresh `git clone` took 458 s on 2 of this machine's cores (`taskset -c`, 2026-12-16),
all 15 labs signed off. Measured by `make bench` (below; per test file and per lab in
`reports/bench.md`):

<!-- bench: written by `make bench` from reports/bench.json -->
- Grading one submission on 2 of 8 cores (2026-12-17, commit d1708d4): every lab in 6.8 to 26.8 s, the slowest ec_or8_dfd_1.
- `.ci/run` in a fresh clone with an empty HOME on 2 of 8 cores (2026-12-17, commit d1708d4): 22.3 min, 538 passed.
- Modelled suite time (`reports/bench.md`): 15 labs, 2 corners 22 min; 40 labs, 2 corners 47 min; 40 labs, 3 corners 50 min.
<!-- /bench -->

`make test` signs every lab off once (two labs at a time, `ECDORA_PARALLEL_LABS` to change it: one
lab's Magic, netgen and xschem steps are serial and leave a core idle), grades the damaged copies
two at a time, and ends with the wall time of each test file and of each lab's sign-off, so that
the CI budget is visible, and then with the list of what is not yet met.

## What is not yet met: `goals.toml`, `make status`, `make bench`
`goals.toml` is the brief as data: every cell (phase 1 and the phase-2 cells of the open issues),
and for each lab every deliverable (schematic, CDL, lclayout netlist, generator, LEF, Verilog with
specify, Liberty at every corner, datasheet, stub, handout, the [lclayout] record) and every
sign-off step (lclayout tried, DRC, LVS, vectors at every sign-off corner, domino tests, signed
off, placed in the block, graded in under 60 s); the library figures (about 40 cells, the ff
corner, the lvt option, the 16-bit ripple labs); the use cases; the named grader faults; the checks
the brief asks for that later issues build; and the speed goals. Each row names the check that
decides it: a test of the suite, a figure of `reports/bench.json`, or a figure of the tree and of
the run's reports (`src/ecdora/status.py`). `make test` ends with the rows not met, each with what
was measured beside its goal; `make status` prints the same from the last run's files
(`build/<cell>/report.json`, `build/block/report.json`, `build/status/tests.json`) and
`reports/bench.json`. A cell with no lab folder yet is one row standing for all of its rows.

`make bench` times what no test may: `ecdora grade` of every lab's reference layout and `.ci/run`
in a fresh clone with an empty HOME, each pinned to 2 of the CPUs the process may use, and writes
`reports/bench.json` and `reports/bench.md` with the date, the commit and the machine's cores
(`make bench PART=--grading` or `PART=--suite` runs one part and keeps the other's figures). From
the suite's own per-test times (`make test` writes `build/junit.xml`) it fits a model of the
suite's wall time in the number of labs n and sign-off corners k, wall = fixed + n x per-lab x
(1 - f + f x k / 2): the fixed part is the tests that name no lab, the per-lab part the mean of the
tests that name one (and the block, which signs off and routes every lab), f the share of a lab's
sign-off stage seconds spent in its per-corner bench; `reports/bench.md` gives it and its
prediction for 40 labs at three corners, which `goals.toml` holds to 60 minutes.

Each expensive result is computed once per test run (`src/ecdora/cache.py`): `make test` gives
the session a cache folder (`ECDORA_CACHE`, under build/, removed at the end), and extraction,
Magic and KLayout DRC, the bench and the domino tests keep their results there under the sha256 of
their inputs (the layout's geometry with the GDS dates left out, the netlist, the lab's data and
Verilog model, the corner, the template and the step's own code). The reference grading then
reuses the sign-off's work (ec_maj3_dom_1: 2.5 s instead of 10 s), while a damaged copy, whose
geometry differs, is checked in full; `tests/test_cache.py` shows a moved shape, a changed
netlist value and another corner each computing again. `make check` and `make grade` run without
it. Across runs, a sign-off report is reused (by the grader for the lab's reference figures, by
the block) only while its `inputs_sha256` (the layout's geometry, the lab's data, CDL and model,
the template and the package's code) matches the lab as it is now (`check.current_report`); else
the sign-off runs again. The block's routing does not start before the last lab has signed off:
on 2 cores the sign-offs already keep both cores busy, so overlapping them would not shorten the
run.

Nothing vanishes: every test file runs every lab folder (a lab that cannot load is a collection
error naming it), `tests/test_status.py` names the lab and the file of every missing deliverable,
the block fails unless every lab is placed, `ecdora temps` exits 1 when it skips a cell or has no
bands to judge it by, and the README's labs table is checked against this run's reports
(`tests/test_signoff.py`).

## What `make check` does for a lab
`src/ecdora/` holds one module per step; a lab is data (`labs/<cell>/lab.toml`) plus its sources.

| step | module | what it checks |
|---|---|---|
| schematic | `schematic.py` | the committed CDL equals what `xschem -n -s -q -x` makes of the `.sch` now |
| layout | `layout.py` | runs the lab's `layout.py` (drawing primitives over the template) into `build/<cell>/<cell>.gds` |
| drc | `arrange.py`, `drc.py` | Magic `drc(full)` and the kit's KLayout deck (`feol`, `beol`, `offgrid` on) on the cell between two `sky130_fd_sc_hd__tapvpwrvgnd_1` and in a 2x3 abutment array (second row flipped, kit taps and `inv_1` at the ends); both must be 0 (see "The abutment array") |
| abutment | `edges.py`, `arrange.py`, `drc.py` | the cell's edges against `tech/template.toml` [edges] (no DRC), then both tools beside every kit edge and every other lab, rows flipped about VPWR and VGND (see "Beside every kit edge and every lab"); its own row of `goals.toml` |
| lvs | `extract.py`, `lvs.py` | Magic extraction against the lab CDL in netgen with the kit's setup: unique match, equal pins, no property errors |
| extract, bench | `extract.py`, `bench.py` | Magic extraction with R and C (extresist), then the cascaded ngspice bench at tt and ss |
| report | `check.py` | `build/<cell>/report.json` and the table; the kit's reference cell is extracted from `$PDK_ROOT` and benched beside ours |

Magic runs with `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`; every Magic script prints the
loaded technology name and the run fails unless it is `sky130A` (a wrong rc silently loads no
technology and would report 0 errors). Magic DRC runs on a flattened copy of each arrangement,
because Magic checks subcells out of context and does not list their errors at the top.

### The abutment array
Two rows of three copies, the second row flipped about the shared VPWR rail, `inv_1` abutting each
side, kit taps at both row ends. Three abutting copies of a cell wider than 19 sites put the middle
copy more than 15 um from a tap, and Magic's LU.2/LU.3 fire: the kit's own `fa_4` (22 sites) gets
34 such errors there. So the array puts a kit tap between two copies wherever the run between taps
would exceed twice the latch-up distance (`tech/template.toml` [kit] latchup_um), as a placer's
tapcell step does; cells up to 19 sites keep three abutting copies between the end taps
(`tests/test_arrange.py`). No rule is switched off: LU.2/LU.3 run on every arrangement.

### Beside every kit edge and every lab
A placer may put any kit cell or any lab beside a cell, and rows flipped about VPWR or VGND above
and below it. The kit's one-row cells, grouped by what they draw on npc, nsdm, psdm, hvtp, lvtn
and nwell within 0.5 um of an edge, show 37 distinct left and right edges between them
(`arrange.kit_edge_neighbours`, chosen greedily). `arrange.build_abutment` writes one arrangement
per lab: row 0 the lab between those 37 kit cells (every kit edge on both its sides); rows 1 and -1,
flipped about the shared VPWR and VGND rails, the lab beside every other lab, over row 0's kit cells
and copies; then pairs of copies that stand every site offset apart at which the lab's top or bottom
edge changes; a kit tap at least every latch-up distance (15 um) and kit fill cells for the shifts
and the row ends, as a placer inserts them. Magic drc(full) and the KLayout deck must both be 0,
and `edges.check` reads the rules of `tech/template.toml` [edges] off the GDS first: npc keeps a
full npc.2 spacing (0.27 um) from the left and right edges, and a vt implant either reaches the top
or bottom edge across the whole width or keeps half of lvtn.2 / hvtp.2 from it. The npc band every lab drew to its edges
gave npc.2 beside kit cells whose npc stops short of their edge (`conb_1`, `and2_0`); it now
stops 0.27 um short and all 14 other labs are clean. `ec_or8_dfd_1` is not: its lvtn starts
0.055 um above the bottom edge (lvtn.2 against the copy flipped about VGND, 20 markers) and its
hvtp leaves a 0.04 um neck at some offsets across VPWR (hvtp.1, 2 markers), where the band stops
short of its standard-Vt output pfets. Tried and measured: a piece or a cut that reaches the rail
a whole number of sites wide removes the neck and the gap, but at the offset equal to its width the
mirror image's ends touch its own at a corner, which the deck flags too (hvtp.1/.2, lvtn.1a/.2, 20
markers); so a vt implant at a rail must span the cell or keep 0.19 um away. Its lvt inputs cannot
start 0.19 um above the edge without narrowing them (the nfet strip starts 0.235 um up and lvtn
encloses a gate by 0.18 um), a full-width lvtn band would make its standard nfets lvt, and its
standard-Vt output pfets reach within 0.18 um of the VPWR edge: it needs its pull-down and output
stage redrawn and re-characterised, so the abutment is its own row of `goals.toml`, not yet part
of `signed_off`, until every lab passes it. `tests/test_arrange.py` shows the check failing on a
copy with the npc band at the edges and on one with an lvtn edge 0.055 um above the rail. It takes
8 to 17 s per lab.

### The cascaded bench
Each DUT input is driven by a copy of the same cell (wired so that one output follows one input,
found from the Verilog model), each DUT output drives input A of two more copies. The DUT has its
own supply source; energy is what that source delivers over the run divided by the number of input
transitions. Eight Gray-order vectors cover all input combinations, one input toggling at a time,
4 ns each, and return to the start so every input both rises and falls. Each vector's settled
outputs must equal the lab's Verilog model (`labs/<cell>/<cell>.v`, run in Icarus): an output
counts as 1 at or above 0.9 VDD and as 0 at or below 0.1 VDD (a reduced-swing lab states its own
levels in `lab.toml`). Delays are 50 % to 50 % from the DUT input pin; the report keeps the worst
per arc. Corners (`tech/template.toml`): tt 27 C 1.80 V, ss 100 C 1.60 V.

A clocked (domino) lab runs each input code in two clock cycles (inputs settled before the clock,
and rising during evaluate), over every valid code by default. A lab with many inputs states
`[bench] vectors = "sensitizing"` in `lab.toml` (`ec_or8_dom_1`: 10 of 256 codes, `ec_manch4_1`:
11 of 162): the valid codes with fewest and with most 1s, and, for every data input and output
where some pair of valid codes differing in that input alone evaluates the output both ways, such
a pair (greedy: the pair deciding most pairs not yet covered per code it adds), then, for an output
still evaluating one way only, a code that evaluates it the other way. Every code is still checked
against the Verilog model; the domino tests' evaluate and charge-sharing patterns are drawn from the
same set (`bench.bench_vectors`). `tests/test_domino.py` shows that every one-term-dropped or
stuck-input variant of the lab's `[logic]` that differs on any valid code differs on the set too,
and that a DUT missing one pull-down nfet fails the reduced bench.

A lab with `[domino]` in `lab.toml` also runs five transient tests on its extraction
(`src/ecdora/domino.py`), each with the lab's own numbers: (a) keeper hold with the inputs at a
stated low level through a long evaluate phase (ff 125 C); (b) evaluate within a stated window
(ss -40 C); (c) a noise pulse on every data input (ff); (d) charge-sharing droop over pattern
pairs; (e) release: each evaluating pattern applied in precharge and withdrawn a period/8 before
the clock rises must not discharge the dynamic node. (e) was added after `ec_or8_dfd_1`'s diode
footer kept the charge an input left on FOOT and its current mirror discharged DYN with every
input low (X 1.32 V at ff on the schematic; `tests/cases/release_faults.toml` keeps that fault and
`tests/test_domino.py` shows (e) fails on it). Each test is its own ngspice run, as long as the
test itself, two at a time, the one with most time steps first. The tests of one corner used to
share a run, so a short test was simulated for the whole of a long one: on `ec_and4_ttn_1`
(charge sharing 675 ns beside a two-cycle evaluate test) that took 58 s of CPU, now 42 s, with the
same figures (evaluate delay equal to 1e-4 ps, the others to every digit).

Step and tolerance: maximum step 50 ps, reltol 1e-3, KLU. Against a fine fixed-step run (1 ps,
reltol 1e-4) on the kit's fa_1 the delays differ by at most 0.76 % at tt (CIN→SUM) and 0.36 % at
ss, energy by 0.06 %; a 100 ps step would already be 2.8 % off. `bench.step_study()` repeats the
comparison. tt and ss run in parallel.

### Models: only the devices used
ngspice spends 5.7 s (measured here) reading `libs.tech/combined/sky130.lib.spice` for every run,
whatever the circuit, and a lab's sign-off, grading and views make tens of runs. Every deck
therefore loads a copy of the corner's section from `build/models/` (`tools.spice_models`) whose
include files keep only the device subcircuits the netlist names (with those they instantiate);
every other line, parameter and nested include of the kit stays as it is. It loads in 0.2 s.
The waves are the same to the last printed digit: the clocked bench of `ec_or8_dfd_1` at tt and
ss gave byte-identical data files (tt 29.0 s -> 23.1 s), and `tests/test_models.py` compares an
inverter chain at tt and ss against the full library and shows that a device the netlist does not
name is an ngspice error, not a silent default.

## Template
A lab uses `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt`; a device of the template's
[devices] by_request (`nfet_01v8_lvt`, `pfet_01v8`) only where its lab.toml [devices] names it with
the reason (`ec_or8_dfd_1`: lvt inputs and a standard-Vt output pfet, measured in its README); the
sign-off's schematic step refuses any other (`schematic.device_problems`).

All numbers live in `tech/template.toml`: row 2.72 um, site 0.46 um (`unithd`), met1 rails 0.48 um
centred on y = 0 and y = 2.72, nwell from 1.305 um, `areaid.standardc` over the cell, pins on li1
spanning site-centre x positions, `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt`. The
[layout] section is the vertical plan every generator shares: nfet strip, pfet strip, three
poly-contact rows (L, M, H) with met1 tracks on them, and a met1 track over each strip.

## Labs
Each lab folder holds `lab.toml` (pins, function, reference kit cell, limits, swing), the
hand-written xschem schematic and its CDL, the lclayout netlist, the Verilog model, the layout
generator `layout.py`, the views (LEF, Liberty, datasheet) where made, the student stub and a
README that says which paper section the schematic follows and where SKY130 forces a change.
Figures measured by `make check` on this machine (cascaded bench, worst delay, energy per
transition, per clock cycle for domino cells):

| lab | style | sites | tt ps | ss ps | tt fJ | kit reference (tt ps / fJ) |
|---|---|---|---|---|---|---|
| `ec_fa_mirror_1` | 28T mirror (C-CMOS) adder | 20 | 595 | 920 | 66.7 | fa_1: 672 / 62.0 |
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
| `ec_or8_dfd_1` | diode-footed domino OR8, lvt pull-down, 10 ns test clock | 23 | 587 | 1277 | 105.6 | or4_1: 544 / 2.1 |

Every lab above signs off: Magic full DRC and the KLayout deck 0 in both arrangements, unique LVS
match, vectors at tt and ss. Comparisons: `reports/fa_comparison.md`, `reports/gdi_comparison.md`
(`make reports`); temperatures: `reports/temps.md` (`make temps`).

## Other targets
- `make views [CELL=...]`: LEF from our layout (pins with their li1/met1, OBS for li1, met1 and
  mcon), Verilog `specify` blocks, Liberty (7x7 NLDM, tt_025C_1v80 and ss_100C_1v60) from our own
  ngspice runs on the RC-extracted layout (`src/ecdora/characterize.py`; lctime was refused by the
  package registry, 403), and `datasheet.md`; `make datasheets` also renders build/<cell>/<cell>.png.
  Each Liberty header records what it was made from: a `characteriser sha256` (the lab's pins and
  logic, the corner, the table indices and `characterize.py` itself) and the extraction's
  signature (a hash of the topology, every device line and the node pair of every R and C, and
  the R and C values as sums weighted per node pair). The values enter as sums compared within
  0.1 % because Magic repeats a layout's parasitics only to about the fifth digit
  (`ec_xor3_ddom_1`: 0.36819f in one extraction, 0.3682f in the next, everything else equal).
  The tests check every lab's committed Liberty against our layout as extracted now
  (`views.liberty_staleness`; caught: a copy with one wire widened, a lab with one output's logic
  changed), regenerate every LEF, and regenerate the Liberty in full, ngspice and all, of the
  combinational and of the clocked lab with the fewest inputs (ec_xor2_gdi_1, ec_maj3_dom_1); one
  arc per lab is re-simulated at a table point within 10 %. Clocked (domino) labs get `clock : true` on CLK,
  `rising_edge` (evaluate) and `falling_edge` (precharge) arcs from CLK, data-to-output arcs in
  evaluate, and `setup_rising` / `hold_rising` / `setup_falling` constraints as single measured
  values; the `specify` blocks carry the same arcs and checks. A dual-rail input (lab.toml [cell]
  complements, ec_xor3_ddom_1) has eval arcs from each rail: from both rails low, that rail rises
  while the other stays low, as a domino driver does. A lab with [bench] vectors = "sensitizing"
  (ec_or8_dom_1, ec_manch4_1) is characterised on the bench's sensitizing set only (arcs,
  constraints and leakage; `characterize.clocked_selection`): ec_or8_dom_1 10 of its 256 data codes,
  9 clock and 8 eval arcs (of 255 and 8); ec_manch4_1 11 of its 162 valid codes, 26 clock and 24
  eval arcs (of 324 and 466); the Liberty `function` still covers every valid code. Leakage of a
  clocked lab starts each copy from its history: a transient from precharge (clock low, one state)
  through the clock edge gives every node, which seeds (.nodeset) the operating point at the vector;
  that operating point may not fall back to gmin stepping (which drops the nodesets). A dynamic node
  held by its keeper has a second, unstable operating point with its output inverter near the trip
  point: ec_and4_ttn_1 settled there (X = 1.48 V where the model says 0) when gmin stepping had
  dropped the nodesets, ec_xor3_ddom_1 (X = 1.43 V) when seeded from precharge alone. ec_and4_ttn_1
  draws 61 uA at tt (110 uW) in evaluate with A = 0, B = C = D = 1: its source-raising nfet (VPWR to
  N1, gate DYN) and the B-C-D-footer stack form a DC path. Views exist for every lab (`ecdora views`: 2–4 min for a
  combinational lab, 10–15 min for ec_xor3_ddom_1 and ec_or8_dfd_1, about 32 min for ec_manch4_1,
  on 2 cores). A dummy clock load that CTS adds leaves its output out of the instance; the block's
  netlist takes a left-out pin as open. Router access to every signal pin is judged by OpenROAD's
  own `pin_access` on the LEF, the cell placed in both row orientations (`block.router_access`):
  an earlier geometric estimate (room for an mcon and its met1) passed pins the router could not
  reach.
- `make grade CELL=<cell> SUBMISSION=file.gds|file.mag`: a student's grade sheet from pytest in
  build/grades/<cell>/ (markdown, JUnit XML, PNGs with DRC markers); without SUBMISSION it grades
  the lab's reference layout, which gets full marks. It prints a line as each step finishes (DRC
  per tool and arrangement, LVS, extraction, bench per corner, domino tests, pictures), so a long
  grading shows where it is. Points: template 12, DRC 24, LVS 25, vectors 20, domino tests 10,
  performance 9: 100 for a domino lab; a lab without [domino] has no domino line (n/a, no points)
  and is graded out of 90 (see each lab's `stub/HANDOUT.md`). The time of one submission per lab
  on 2 cores is in `reports/bench.md` (`make bench`); the goal is 60 s, and `make status` lists
  any lab over it. ec_manch4_1 took 76 s on 2 cores of the quiet machine (177 s on a busy one)
  while its bench and domino tests loaded each carry with two copies of the whole chain per output
  and drove each input from a copy of its own: 18 copies of the 31-transistor chain in the bench,
  9 in each domino test. With every propagate low each carry follows its own generate, so one copy
  now drives four DUT inputs and each load copy takes all four carries (`bench.environment`): 6
  copies in the bench (3 drivers, 2 loads), 3 in each domino test, and the grading takes 51 s of
  CPU instead of 147 s. Every DUT input is still driven by the chain and every carry still drives
  two chain inputs; the other 14 labs have no such setting and their decks are unchanged to the
  byte.
- `make stubs`: the student's starting `.mag` and handout per lab. The `.mag` is the template frame
  read by Magic with `gds maskhints yes`: areaid.standardc, nsdm, psdm, hvtp and npc, which Magic
  does not draw, stay in it as mask hints and come back out in its GDS, so a cell drawn in Magic
  keeps the template's full-width bands (the reference layout handed in as `.mag` gets full marks;
  before the hints it lost both KLayout lines to narrow implant pieces at the cell edges).
- `make temps`: every signed-off lab at -40, 27 and 125 C in one ngspice session per cell,
  against the bands in `labs/<cell>/datasheet.toml`. All 15 cells, six at a time on 6 cores of a
  quiet machine (2026-12-16): 148 s wall, 451 s of CPU; per cell 1–37 s for the combinational and
  small domino labs, ec_xor3_ddom_1 71 s, ec_or8_dfd_1 131 s, ec_manch4_1 148 s (its noise
  staircase, 20 heights of 12 ns cycles at each temperature; 1395 s on a busy machine with the
  earlier 9-copy environment).
- `make block`: a routed block (ORFS, sky130hd) with a 4-bit ripple adder per full-adder style and
  every other lab cell that has views; router DRC, Magic DRC on the merged GDS, netgen LVS against
  the powered netlist, OpenSTA at tt and ss, a picture in build/block/. The block clock is 10 ns
  (`block.PERIOD_NS`: a 4-bit GDI-MUX ripple takes 8.0 ns at ss) and the data ports change and are
  sampled on its falling (precharge) edge, so domino inputs settle during precharge; the block
  passes only with setup and hold slack >= 0 at both corners. With ports on the rising edge and a
  4 ns clock (before) it failed: ss setup -3.95 ns (the ripple), hold -1.38 ns (cin straight into a
  domino stage as its evaluate began).
  Measured (6 cores, 232 s): 36 of our instances of all 15 labs, router DRC 0, Magic DRC 0 on the
  merged GDS, LVS unique match; slack setup / hold tt 3.08 / 0.14 ns, ss 1.29 / 0.21 ns.
- `make originality`: KLayout XOR of diff, poly, li1 and met1 against every kit cell of the same
  width, as drawn and mirrored; it fires on a renamed kit cell (tests).

## lclayout
LibreCell `lclayout` 0.0.18 is tried first on every lab; it runs from its own venv
(`build/lcvenv`, `pip install 'lclayout==0.0.18' 'klayout<0.29'`: it crashes in its notch filling
with KLayout 0.30, and 0.28.17 was the only release below 0.29 that installed here) with our
technology file `tech/lclayout_sky130.py`, which reads the template numbers and layers from
`tech/template.toml`. lclayout's metal1/via1/metal2 are li1/mcon/met1; gate pitch 0.69 um (0.46
was unroutable); its writer adds what lclayout does not draw (met1 rails and mcons, nsdm/psdm,
hvtp, npc, `areaid.standardc`, well labels) and rounds the width up to whole sites. Two workarounds
are in the tech file: KLayout 0.28 drops labels in boolean operations, so the diffusion nets are
re-labelled before lclayout's own LVS; and lclayout's min-area step never solved, so the writer
grows li1/met1 pads for li.5, li.6 and met1.6 itself, checking spacing first.
`make lclayout CELL=<cell>` (`src/ecdora/lclayout_run.py`) runs it on a lab's `<cell>.lclayout.sp`
into `build/<cell>/lclayout/`; each lab.toml keeps the result in `[lclayout]` (tried, result,
shipped), which `make status` reads.

Measured here: an inverter places in about 1 s, 3 sites, clean in Magic (full) and the KLayout
deck, and its LVS matches. The 28T mirror adder placed in 1 s at 16 columns (26 sites, wider than
the 20-site goal) and then failed routing at lclayout's 1000-iteration limit after 10 min 4 s,
writing no GDS. It has been tried on all 15 labs and routed none of them (each lab.toml
`[lclayout]`): placement in 1 s to 6 min, no placement found in 600 s for ec_or8_dfd_1 and
ec_manch4_1, and no route within its 1000 iterations or the cap. Where lclayout does not give a
clean cell, the lab ships our own generator (`labs/<cell>/layout.py`); each lab README says which
path made its layout.

## Notes
- Magic reads every layout it extracts as a copy named `layout.gds` in its working folder
  (`extract._load`): its RC extraction of one GDS gave another R and C network when the file's path
  was 80 to 85 characters long (ec_fa_mirror_1, measured; 60 to 79 and 100 gave the usual one), so
  a clean clone in a deep folder saw four labs' Liberty as stale.
- Python packages come from PyPI (`pyproject.toml`): gdstk, numpy, jinja2, pytest. The KLayout
  DRC deck runs in the `klayout` binary on PATH.
- Test inputs we write live in `tests/cases/`; kit files are referenced by `$PDK_ROOT` path at run
  time and never copied into git. Everything built goes to the git-ignored `build/`.
