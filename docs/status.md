# What is not yet met: `goals.toml`, `make status`, `make bench`

`goals.toml` is the specification as data: every cell (phase 1 and phase 2), and for each lab
every deliverable (schematic, CDL, lclayout netlist, generator, LEF, Verilog with specify, Liberty
at every corner, datasheet, stub, handout, the [lclayout] record) and every sign-off step
(lclayout tried, DRC, abutment, LVS, vectors at every sign-off corner, domino tests, signed off,
placed in the block, graded in under 60 s); the library figures; the use cases; the named grader
faults; the checks still to be built; and the speed goals. Each row names the check that decides
it: a test of the suite, a figure of `reports/bench.json`, or a figure of the tree and of the run's
reports (`src/ecdora/status.py`). A cell with no lab folder yet is one row standing for all of its
rows.

`make test` ends with the rows not met, each with what was measured beside its goal; `make status`
prints the same from the last run's files (`build/<cell>/report.json`, `build/block/report.json`,
`build/status/tests.json`) and `reports/bench.json`.

Nothing vanishes: every test file runs every lab folder (a lab that cannot load is a collection
error naming it), `tests/test_status.py` names the lab and the file of every missing deliverable,
the block fails unless every lab is placed, `ecdora temps` exits 1 when it skips a cell or has no
bands to judge it by, and the README's labs table is checked against the run's reports
(`tests/test_signoff.py`).

## `make bench`
`make bench` times what no test may: `ecdora grade` of every lab's reference layout and `.ci/run`
in a fresh clone with an empty HOME, each pinned to 2 of the CPUs the process may use. It writes
`reports/bench.json` and `reports/bench.md` with the date, the commit and the machine's cores, and
the README's speed lines (`make bench PART=--grading` or `PART=--suite` runs one part and keeps the
other's figures). From the suite's per-test times (`build/junit.xml`) it fits a model of the
suite's wall time in the number of labs n and sign-off corners k:
wall = fixed + n x per-lab x (1 - f + f x k / 2), where the fixed part is the tests that name no
lab, the per-lab part the mean of the tests that name one (and the block, which signs off and
routes every lab), and f the share of a lab's sign-off stage seconds spent in its per-corner bench.
`reports/bench.md` gives the model and its prediction for 40 labs at three corners, which
`goals.toml` holds to 60 minutes.
