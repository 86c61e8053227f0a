# Benchmark (`make bench`)

Written by `ecdora bench` on 2026-12-17, commit c7676f0, on 2 of this machine's 8 cores (taskset-style affinity). reports/bench.json holds the same figures; `make status` reads them.

## Grading one submission (the lab's reference layout), 2 cores

Measured 2026-12-17, commit c7676f0.

| lab | seconds | score |
|---|---|---|
| ec_mux2_gdi_1 | 10.9 | 90 / 90 |
| ec_xor2_gdi_1 | 11.9 | 90 / 90 |
| ec_xnor3_hyb_1 | 13.5 | 90 / 90 |
| ec_fa_tga_1 | 14.0 | 90 / 90 |
| ec_fa_tfa_1 | 15.4 | 90 / 90 |
| ec_maj3_dom_1 | 15.9 | 100 / 100 |
| ec_fa_mirror_1 | 17.0 | 90 / 90 |
| ec_maj3_dom_2 | 17.9 | 100 / 100 |
| ec_fa_gdimux_1 | 18.5 | 90 / 90 |
| ec_fa_hyb_1 | 20.0 | 90 / 90 |
| ec_and4_ttn_1 | 20.5 | 100 / 100 |
| ec_or8_dom_1 | 20.5 | 100 / 100 |
| ec_xor3_ddom_1 | 37.4 | 100 / 100 |
| ec_manch4_1 | 42.0 | 100 / 100 |
| ec_or8_dfd_1 | 45.0 | 100 / 100 |

## The CI suite (`.ci/run`, fresh clone, empty HOME), 2 cores

Measured 2026-12-17, commit d1708d4: 22.3 min, exit 0, 538 passed.

| test file | seconds |
|---|---|
| tests/test_arrange.py | 22 |
| tests/test_bench.py | 14 |
| tests/test_block.py | 520 |
| tests/test_cache.py | 1 |
| tests/test_cli.py | 0 |
| tests/test_domino.py | 27 |
| tests/test_drc_lvs.py | 12 |
| tests/test_grade.py | 324 |
| tests/test_models.py | 6 |
| tests/test_originality.py | 34 |
| tests/test_schematic.py | 0 |
| tests/test_signoff.py | 112 |
| tests/test_status.py | 0 |
| tests/test_temps.py | 1 |
| tests/test_views.py | 253 |

| lab sign-off inside the suite | seconds |
|---|---|
| ec_and4_ttn_1 | 31 |
| ec_fa_gdimux_1 | 41 |
| ec_fa_hyb_1 | 22 |
| ec_fa_mirror_1 | 23 |
| ec_fa_tfa_1 | 20 |
| ec_fa_tga_1 | 24 |
| ec_maj3_dom_1 | 15 |
| ec_maj3_dom_2 | 38 |
| ec_manch4_1 | 51 |
| ec_mux2_gdi_1 | 21 |
| ec_or8_dfd_1 | 64 |
| ec_or8_dom_1 | 41 |
| ec_xnor3_hyb_1 | 25 |
| ec_xor2_gdi_1 | 22 |
| ec_xor3_ddom_1 | 29 |

### Model of the suite's wall time

wall(n labs, k corners) = 446 s + n x 58.6 s x (1 - 0.198 + 0.198 x k / 2), fit on this run (15 labs, 2 corners): the fixed part is the tests that name no lab or a fixed sample of labs, and the block's routing; the per-lab part the mean of the tests run for a class of labs (every lab, every full adder, every domino lab) and of the sign-off wall the block waits for; the corner share is the part of a lab's sign-off stage seconds spent in its per-corner bench.

| labs, corners | predicted minutes |
|---|---|
| 15 labs, 2 corners | 22.086 |
| 40 labs, 2 corners | 46.513 |
| 40 labs, 3 corners | 50.382 |

| lab | its tests' seconds |
|---|---|
| ec_and4_ttn_1 | 52 |
| ec_fa_gdimux_1 | 65 |
| ec_fa_hyb_1 | 75 |
| ec_fa_mirror_1 | 67 |
| ec_fa_tfa_1 | 57 |
| ec_fa_tga_1 | 61 |
| ec_maj3_dom_1 | 39 |
| ec_maj3_dom_2 | 43 |
| ec_manch4_1 | 132 |
| ec_mux2_gdi_1 | 33 |
| ec_or8_dfd_1 | 81 |
| ec_or8_dom_1 | 46 |
| ec_xnor3_hyb_1 | 33 |
| ec_xor2_gdi_1 | 31 |
| ec_xor3_ddom_1 | 65 |
