# What is not yet met: `goals.toml`, `make status`, `make bench`

`goals.toml` is the specification as data: every cell (phase 1 and phase 2), and for each lab
every deliverable (schematic, CDL, lclayout netlist, generator, LEF, Verilog with specify, Liberty
at every corner, datasheet, stub, handout, the lclayout run record), every sign-off step (lclayout
run on the current netlist, DRC, abutment, LVS, vectors at every sign-off corner, domino tests,
signed off, placed in the block, graded in under 60 s) and every per-lab test (Liberty current, in
its temperature bands, full marks as GDS and as `.mag`, an asymmetric pair of inputs swapped, keeper
and footer contact removed); the library figures; the use cases; the named grader faults; the
checks of the views, the cache and the list itself; the checks still to be built; and the speed
goals. A cell with no lab folder yet is one row standing for all of its rows.

A per-lab test row applies to every lab, or only where its `when` holds: `domino` for a lab with
`[domino]`, `asymmetric` for a lab with a pair of inputs whose exchange changes its function
(`status.asymmetric_pairs`, from the truth table, a clocked lab's with its clock as one more input):
a full adder has none, and neither has `ec_and4_ttn_1`, whose clock is one more input of its AND, so
its clock and A swapped are caught by LVS alone; the swap row's test asserts that the vectors fail.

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
`reports/bench.md` gives the model and its prediction for 40 labs at three corners, which
`goals.toml` holds to 60 minutes.
