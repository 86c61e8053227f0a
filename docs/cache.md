# One result per run: the cache and report reuse

Each expensive result is computed once per test run (`src/ecdora/cache.py`). `make test` gives the
session a cache folder (`ECDORA_CACHE`, under `build/`, removed at the end); extraction, Magic and
KLayout DRC, the bench and the domino tests keep their results there under the sha256 of their
inputs: the layout's geometry with the GDS dates left out, the netlist, the lab's data and Verilog
model, the corner, the template, and every module of the package (an edit anywhere in the code is a
new key). A reference grading reuses the sign-off's work, while a damaged copy, whose geometry
differs, is checked in full. `tests/test_cache.py` shows a moved shape, a changed netlist value and
another corner each computing again, and an edited module of the package and an edited schematic
each making a new key. `make check` and `make grade` run without the cache.

Across runs, a sign-off report is reused (by the grader for the lab's reference figures, by the
block, `make temps`, the unmet list) only while its `inputs_sha256` (the layout's geometry, the
lab's data, schematic, CDL and model, the template, the package's code, the kit's GDS and every
other lab's data and generator, which the abutment arrangement places) matches the tree as it is
now (`check.current_report`); otherwise the sign-off runs again.

`make test` signs every lab off once, two labs at a time (`ECDORA_PARALLEL_LABS` changes it), grades
the damaged copies two at a time, and ends with the wall time of each test file and of each lab's
sign-off, then with the list of what is not yet met. The block's routing starts after the last lab
has signed off.
