# Benchmark (`make bench`)

Written by `ecdora bench` on 2026-12-17, commit ba85bef, on 2 of this machine's 8 cores (taskset-style affinity). reports/bench.json holds the same figures; `make status` reads them.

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

Measured 2026-12-17, commit ba85bef: 18.8 min, exit 2, 3 failed, 518 passed, 15 errors.

| test file | seconds |
|---|---|
| tests/test_grade.py | 375 |
| tests/test_views.py | 255 |
| tests/test_domino.py | 235 |
| tests/test_signoff.py | 104 |
| tests/test_block.py | 49 |
| tests/test_originality.py | 35 |
| tests/test_arrange.py | 24 |
| tests/test_bench.py | 14 |
| tests/test_drc_lvs.py | 12 |
| tests/test_models.py | 6 |
| tests/test_cache.py | 1 |
| tests/test_temps.py | 1 |
| tests/test_schematic.py | 0 |
| tests/test_cli.py | 0 |
| tests/test_status.py | 0 |

| lab sign-off inside the suite | seconds |
|---|---|
| ec_or8_dfd_1 | 48 |
| ec_manch4_1 | 40 |
| ec_fa_gdimux_1 | 37 |
| ec_fa_hyb_1 | 36 |
| ec_or8_dom_1 | 32 |
| ec_fa_mirror_1 | 28 |
| ec_xor3_ddom_1 | 27 |
| ec_fa_tga_1 | 27 |
| ec_maj3_dom_2 | 25 |
| ec_mux2_gdi_1 | 24 |
| ec_fa_tfa_1 | 23 |
| ec_xnor3_hyb_1 | 22 |
| ec_xor2_gdi_1 | 18 |
| ec_maj3_dom_1 | 16 |
| ec_and4_ttn_1 | 0 |

### Model of the suite's wall time

wall(n labs, k corners) = 71 s + n x 69.5 s x (1 - 0.202 + 0.202 x k / 2), fit on this run (15 labs, 2 corners): the fixed part is the tests that name no lab and the block's routing; the per-lab part the mean of the tests that name one and of the sign-off wall the block waits for; the corner share is the part of a lab's sign-off stage seconds spent in its per-corner bench.

| labs, corners | predicted minutes |
|---|---|
| 15 labs, 2 corners | 18.551 |
| 40 labs, 2 corners | 47.501 |
| 40 labs, 3 corners | 52.172 |

| lab | its tests' seconds |
|---|---|
| ec_maj3_dom_1 | 156 |
| ec_manch4_1 | 139 |
| ec_or8_dfd_1 | 119 |
| ec_and4_ttn_1 | 99 |
| ec_xor3_ddom_1 | 93 |
| ec_fa_hyb_1 | 69 |
| ec_fa_gdimux_1 | 63 |
| ec_fa_mirror_1 | 52 |
| ec_maj3_dom_2 | 51 |
| ec_fa_tga_1 | 46 |
| ec_fa_tfa_1 | 45 |
| ec_mux2_gdi_1 | 33 |
| ec_or8_dom_1 | 32 |
| ec_xor2_gdi_1 | 28 |
| ec_xnor3_hyb_1 | 18 |
