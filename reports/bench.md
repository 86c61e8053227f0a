# Benchmark (`make bench`)

Written by `ecdora bench` on 2026-12-17, commit b134128, on 2 of this machine's 8 cores (taskset-style affinity). reports/bench.json holds the same figures; `make status` reads them.

## Grading one submission (the lab's reference layout), 2 cores

Measured 2026-12-16, commit 1e68eac.

| lab | seconds | score |
|---|---|---|
| ec_mux2_gdi_1 | 7.3 | 90 / 90 |
| ec_xnor3_hyb_1 | 7.8 | 90 / 90 |
| ec_xor2_gdi_1 | 7.8 | 90 / 90 |
| ec_fa_tfa_1 | 8.8 | 90 / 90 |
| ec_fa_mirror_1 | 9.8 | 90 / 90 |
| ec_maj3_dom_1 | 10.3 | 100 / 100 |
| ec_fa_tga_1 | 10.8 | 90 / 90 |
| ec_fa_hyb_1 | 11.9 | 90 / 90 |
| ec_maj3_dom_2 | 12.3 | 100 / 100 |
| ec_or8_dom_1 | 12.8 | 100 / 100 |
| ec_fa_gdimux_1 | 13.4 | 90 / 90 |
| ec_and4_ttn_1 | 15.3 | 100 / 100 |
| ec_xor3_ddom_1 | 22.8 | 100 / 100 |
| ec_or8_dfd_1 | 27.8 | 100 / 100 |
| ec_manch4_1 | 31.9 | 100 / 100 |

## The CI suite (`.ci/run`, fresh clone, empty HOME), 2 cores

Measured 2026-12-17, commit b134128: 25.9 min, exit 0, 537 passed.

| test file | seconds |
|---|---|
| tests/test_block.py | 595 |
| tests/test_grade.py | 391 |
| tests/test_views.py | 277 |
| tests/test_signoff.py | 131 |
| tests/test_originality.py | 34 |
| tests/test_domino.py | 33 |
| tests/test_arrange.py | 31 |
| tests/test_bench.py | 20 |
| tests/test_drc_lvs.py | 15 |
| tests/test_models.py | 6 |
| tests/test_cache.py | 2 |
| tests/test_temps.py | 1 |
| tests/test_schematic.py | 0 |
| tests/test_status.py | 0 |
| tests/test_cli.py | 0 |

| lab sign-off inside the suite | seconds |
|---|---|
| ec_or8_dfd_1 | 71 |
| ec_manch4_1 | 54 |
| ec_or8_dom_1 | 43 |
| ec_fa_gdimux_1 | 41 |
| ec_xor3_ddom_1 | 36 |
| ec_and4_ttn_1 | 33 |
| ec_maj3_dom_2 | 33 |
| ec_mux2_gdi_1 | 33 |
| ec_xor2_gdi_1 | 30 |
| ec_fa_tga_1 | 30 |
| ec_fa_hyb_1 | 30 |
| ec_xnor3_hyb_1 | 27 |
| ec_fa_tfa_1 | 27 |
| ec_fa_mirror_1 | 19 |
| ec_maj3_dom_1 | 18 |

### Model of the suite's wall time

wall(n labs, k corners) = 354 s + n x 78.9 s x (1 - 0.193 + 0.193 x k / 2), fit on this run (15 labs, 2 corners): the fixed part is the tests that name no lab and the block's routing; the per-lab part the mean of the tests that name one and of the sign-off wall the block waits for; the corner share is the part of a lab's sign-off stage seconds spent in its per-corner bench.

| labs, corners | predicted minutes |
|---|---|
| 15 labs, 2 corners | 25.622 |
| 40 labs, 2 corners | 58.503 |
| 40 labs, 3 corners | 63.591 |

| lab | its tests' seconds |
|---|---|
| ec_manch4_1 | 147 |
| ec_and4_ttn_1 | 107 |
| ec_fa_gdimux_1 | 103 |
| ec_maj3_dom_1 | 100 |
| ec_or8_dfd_1 | 96 |
| ec_fa_hyb_1 | 93 |
| ec_xor3_ddom_1 | 81 |
| ec_fa_mirror_1 | 81 |
| ec_fa_tga_1 | 76 |
| ec_fa_tfa_1 | 64 |
| ec_or8_dom_1 | 52 |
| ec_xor2_gdi_1 | 50 |
| ec_maj3_dom_2 | 48 |
| ec_mux2_gdi_1 | 48 |
| ec_xnor3_hyb_1 | 36 |
