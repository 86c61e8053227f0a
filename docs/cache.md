# One result per run: the cache and report reuse

Each expensive result is computed once per test run (`src/ecdora/cache.py`). `make test` gives the
session a cache folder (`ECDORA_CACHE`, under `build/`, removed at the end); extraction, Magic and
KLayout DRC, the bench and the domino tests keep their results there under the sha256 of their
inputs: the layout's geometry with the GDS dates left out, the netlist, the lab's data and Verilog
model, the corner, the template and the step's own code. A reference grading reuses the sign-off's
work, while a damaged copy, whose geometry differs, is checked in full. `tests/test_cache.py` shows
a moved shape, a changed netlist value and another corner each computing again. `make check` and
`make grade` run without the cache.

Across runs, a sign-off report is reused (by the grader for the lab's reference figures, by the
block) only while its `inputs_sha256` (the layout's geometry, the lab's data, CDL and model, the
template and the package's code) matches the lab as it is now (`check.current_report`); otherwise
the sign-off runs again.

`make test` signs every lab off once, two labs at a time (`ECDORA_PARALLEL_LABS` changes it), grades
the damaged copies two at a time, and ends with the wall time of each test file and of each lab's
sign-off, then with the list of what is not yet met. The block's routing starts after the last lab
has signed off.
