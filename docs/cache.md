# One result per run: the cache, report reuse and the suite's order

Each expensive result is computed once per test run (`src/ecdora/cache.py`). `make test` gives the
session a cache folder (`ECDORA_CACHE`, under `build/`, removed at the end); extraction, Magic and
KLayout DRC, LVS, the bench, the domino tests and OpenROAD's pin access keep their results there
under the sha256 of their inputs and of every module of the package (an edit anywhere in the code
is a new key):

| step | keyed on |
|---|---|
| extraction (LVS and RC) | the layout's geometry and labels, with the GDS dates left out |
| Magic and KLayout DRC | the geometry without its labels (neither tool checks a label), the rule deck |
| LVS | both netlists, the kit's netgen setup and what `lvs.SETUP_TCL` adds to it |
| bench, domino tests | the netlist with each subcircuit's lines sorted, the lab's data and Verilog model, the corner, the template |
| pin access | the LEF, the pins and the platform's technology LEF and tracks |

A reference grading reuses the sign-off's work. A damaged copy of the fault list (`docs/status.md`)
reuses whatever has the same input as the reference (a copy with two labels exchanged reuses the
reference's DRC), and the grader is told the sheet lines its damage may change: a DRC, bench or
domino step that feeds only such lines reuses a result of the same input or is not run
(`cache.reuse_only`, `grade.STEP_LINES`), so a damaged copy runs the steps that must catch it and
little else. `tests/test_cache.py` shows a moved shape, a changed netlist value and another corner
each computing again, a renamed label and a reordered netlist each reusing, `reuse_only` raising
on a result not kept, and an edited module of the package and an edited schematic each making a
new key. `make check` and `make grade` run without the cache, so a student's submission is graded
in full.

Across runs, a sign-off report is reused (by the grader for the lab's reference figures, by the
block, `make temps`, the unmet list) only while its `inputs_sha256` (the layout's geometry, the
lab's data, schematic, CDL and model, the template, the package's code, the kit's GDS and every
other lab's data and generator, which the abutment arrangement places) matches the tree as it is
now (`check.current_report`); otherwise the sign-off runs again.

## The suite's order

At the start of `make test` (`tests/conftest.py`, `start_early`) every lab's sign-off is queued,
the lab with the most transistors first, two labs at a time (`ECDORA_PARALLEL_LABS` changes it),
and every grading the selected tests ask for is queued behind its lab's sign-off: as soon as a
lab has signed off, its gradings run, two at a time and at a lower priority (nice 10), the costliest
first (a `.mag`, graded in full; then the copies whose must lines run a bench or the domino tests;
then the rest). Both run in worker processes forked before the first test (`tests/jobs.py`): a
test that patches the template, a module or an environment variable for a moment cannot reach a
sign-off or a grading running beside it. The tests themselves run in file order and wait for
their results, so the sign-offs, the block's routing and the views' checks keep their pace while
the gradings take whatever core they leave idle. In `tests/test_views.py` the one-core
simulations of the later tests (leakage, the re-simulated points, the constraints) start with
the file's first test, two at a time in threads; a test that patches the characteriser waits
for them first (`settled`). The run ends with the wall time of each test
file and of each lab's sign-off, then with the list of what is not yet met.
