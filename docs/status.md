# What is not yet met: `goals.toml`, `make status`, `make bench`

`goals.toml` is the specification as data: every cell (phase 1 and phase 2), and for each lab
every deliverable (schematic, CDL, lclayout netlist, generator, LEF, Verilog with specify, Liberty
at every corner, datasheet, stub, handout, the lclayout run record), every sign-off step (lclayout
run on the current netlist, DRC, abutment, LVS, vectors at every sign-off corner, domino tests,
signed off, placed in the block, graded in under 60 s), every per-lab test (Liberty current, in
its temperature bands, full marks as GDS and as `.mag`) and every fault of the fault list that
applies to it; the library figures; the use cases; the checks of the views, the cache and the list
itself; the checks still to be built; and the speed goals. A cell with no lab folder yet is one row
standing for all of its rows.

## The fault list

`goals.toml` `[[fault]]` is one fixed list of faults; each runs on a copy of every lab it applies to,
and each (lab, fault) is a row of the unmet list (`cell.<lab>.fault.<name>`), so a lab added to
`labs/` gets every fault without a line of test code. A fault applies to every lab, or only where
its `when` holds: `domino` for a lab with `[domino]`, `asymmetric` for a lab with a pair of inputs
whose exchange changes its function (`status.asymmetric_pairs`, from the truth table, a clocked
lab's with its clock as one more input: a full adder has none, and neither has `ec_and4_ttn_1`,
whose clock is one more input of its AND), or on the labs it names.

A grader fault (`tests/faults.py` makes the copy) is graded with the sheet lines its damage may
change named (`must` and `may`): it must lose every `must` line and no line outside `must` and
`may`. The costly steps (Magic and KLayout DRC, the benches, the domino tests) that feed only `may`
lines reuse a result computed in this run from the same input (DRC keyed on the geometry without
its labels, the benches on the netlist with each subcircuit's lines sorted) or are not run; the
sheet says `not run`, and the test asserts that every line not run is a `may` line. So a copy
with a contact removed is not checked for DRC and one with a spacing cut is not simulated: their
`may` lines say so. A damaged copy gets no pictures; a student's submission is graded in full. A
views fault damages a copy of the committed LEF or Liberty and the views check must fail.

The table (`.venv/bin/ecdora status --write-faults` writes it from `goals.toml` and the labs;
`tests/test_status.py` checks that it is current):

<!-- faults: written by `ecdora status --write-faults` from goals.toml [[fault]] and the labs -->
| fault | what | caught by | runs on | does not apply |
|---|---|---|---|---|
| `spacing_cut` | a met1 box 0.07 um under the VPWR rail (met1.2 asks 0.14), clear of every other met1 | grader: `drc_klayout_array`, `drc_klayout_taps`, `drc_magic_array`, `drc_magic_taps` | every lab |  |
| `only_contact_removed` | the licon of the leftmost source/drain region that has only one, removed | grader: `lvs` | every lab |  |
| `inputs_swapped` | the pin labels of the first two inputs exchanged (each sits at the other's template position) | grader: `lvs`, `pins` | every lab |  |
| `asymmetric_inputs_swapped` | the pin labels of the first pair of inputs whose exchange changes the function, exchanged: the vectors fail, not only LVS | grader: `lvs`, `pins`, `vectors_tt` | `ec_maj3_dom_1`, `ec_maj3_dom_2`, `ec_manch4_1`, `ec_mux2_gdi_1`, `ec_or8_dfd_1`, `ec_or8_dom_1`, `ec_xor3_ddom_1` | 10 labs: no pair of inputs whose exchange changes the function (inputs_swapped is caught by LVS and the pin line alone) |
| `inner_node_cut` | the longest met1 (else li1) wire of an unlabelled net cut by the layer's spacing, splitting the net | grader: `lvs` | every lab |  |
| `keeper_removed` | the keeper's diffusion and contacts removed (the box its layout generator marks 'keeper'): the hold test fails at 125 C | grader: `domino`, `lvs` | `ec_and4_ttn_1`, `ec_maj3_dom_1`, `ec_maj3_dom_2`, `ec_manch4_1`, `ec_or8_dfd_1`, `ec_or8_dom_1`, `ec_xor3_ddom_1` | 10 labs: no keeper: not a domino lab |
| `footer_contact_removed` | the footer's contacts removed (the box its layout generator marks 'footer_contact') | grader: `lvs` | `ec_and4_ttn_1`, `ec_maj3_dom_1`, `ec_maj3_dom_2`, `ec_manch4_1`, `ec_or8_dfd_1`, `ec_or8_dom_1`, `ec_xor3_ddom_1` | 10 labs: no footer: not a domino lab |
| `cin_passing_nfet_deleted` | the hybrid adder's Cin-passing NMOS (MN11) deleted: the tt vectors lose A = B = CIN = 1 | grader: `lvs`, `vectors_tt` | `ec_fa_hyb_1` | 16 labs: names a device of ec_fa_hyb_1's schematic |
| `select_and_data_swapped` | ec_mux2_gdi_1's S and A0 pin labels exchanged | grader: `lvs`, `pins`, `vectors_ss`, `vectors_tt` | `ec_mux2_gdi_1` | 16 labs: names the pins of ec_mux2_gdi_1 |
| `lef_pin_moved` | one input's li1 RECT moved 0.5 um in a copy of the committed LEF: the LEF check names the pin | views: `test_moved_lef_pin_is_caught` | every lab |  |
| `liberty_delay_halved` | one cell_rise table halved in a copy of the tt Liberty: the re-simulated point fails | views: `test_halved_delay_is_caught` | every lab |  |
<!-- /faults -->

A fault that a lab does not catch is a failing test: its row stays on the unmet list with the
test's reason (the line that was not lost, or the line lost beside it).

Each row is decided by one kind of evidence (`src/ecdora/status.py`), never by a typed flag:

| kind | evidence | counts while |
|---|---|---|
| file | a lab folder's deliverable, checked in the tree: the specify arcs are every Liberty file's, the datasheet fits one page (`[cell_rows] datasheet_page`) | the file holds |
| record | a run recorded in a committed file: `labs/<cell>/lclayout.json` (`make lclayout`), `reports/bench.json` (`make bench`) | the inputs it was made from are unchanged (their sha256 is in the record) |
| run | the last `make test` of this same tree (`build/status/tests.json`), and the sign-off and block reports whose inputs key is the tree's now | the tree is the one the run was of |

A fresh clone before any run meets only the file rows and the records made at its own inputs
(`tests/test_status.py` runs `ecdora status` in one). `make test` ends with the rows not met, each
with what was measured beside its goal, and the met rows counted by kind; `make status` prints the
same from the last run's files.

Nothing vanishes: every test file runs every lab folder (a lab that cannot load is a collection
error naming it), `tests/test_status.py` names the lab and the file of every missing deliverable,
the block fails unless every lab is placed, `ecdora temps` exits 1 when it skips a cell or has no
bands to judge it by, and the README's labs table is checked against the run's reports
(`tests/test_signoff.py`).

## `make bench`
`make bench` times what no test may: `ecdora grade` of every lab's reference layout and `.ci/run` in
a fresh clone with an empty HOME, each pinned to 2 of the CPUs the process may use. It writes
`reports/bench.json` and `reports/bench.md` with the date, the commit and the machine's cores, and
the README's speed lines (`make bench PART=--grading` or `PART=--suite` runs one part and keeps the
other's figures, read when the report is written, so the two parts may run at once). From the
suite's per-test times (`build/junit.xml`) it fits a model of the suite's wall time in the number of
labs n and sign-off corners k:
wall = fixed + n x per-lab x (1 - f + f x k / 2), where the fixed part is the tests that name no
lab, the per-lab part the mean of the tests that name one (and the block, which signs off and
routes every lab), and f the share of a lab's sign-off stage seconds spent in its per-corner bench.
It also gives the per-lab part of each class of lab (full adder, domino, other: `benchmark.lab_class`);
the prediction keeps the measured mix of classes. `reports/bench.md` gives the model and its
predictions for 40 and 50 labs at three corners (`goals.toml` holds the one for 40 labs to 60
minutes), and the suite's time, which it holds to 60, 40 (with every fault of the list on every
lab) and 30 minutes.
