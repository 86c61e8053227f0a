# Benchmark (`make bench`)

Written by `ecdora bench` on 2026-12-18, commit 5ce06a5, on 2 of this machine's 8 cores (taskset-style affinity). reports/bench.json holds the same figures; `make status` reads them.

## Grading one submission (the lab's reference layout), 2 cores

Measured 2026-12-18, commit 5ce06a5.

| lab | seconds | score |
|---|---|---|
| ec_maj3_dom_1 | 11.3 | 100 / 100 |
| ec_fa_mirror_1 | 11.4 | 90 / 90 |
| ec_fa_tga_1 | 11.9 | 90 / 90 |
| ec_fa_gdimux_1 | 12.0 | 90 / 90 |
| ec_maj3_dom_2 | 12.3 | 100 / 100 |
| ec_xor2_gdi_1 | 12.3 | 90 / 90 |
| ec_mux2_gdi_1 | 12.7 | 90 / 90 |
| ec_fa_mirror_2 | 12.9 | 90 / 90 |
| ec_fa_tfa_1 | 13.0 | 90 / 90 |
| ec_fa_hyb_1 | 13.3 | 90 / 90 |
| ec_fa_mirror_4 | 14.8 | 90 / 90 |
| ec_and4_ttn_1 | 15.5 | 100 / 100 |
| ec_xnor3_hyb_1 | 16.7 | 90 / 90 |
| ec_or8_dom_1 | 23.0 | 100 / 100 |
| ec_xor3_ddom_1 | 36.7 | 100 / 100 |
| ec_manch4_1 | 39.7 | 100 / 100 |
| ec_or8_dfd_1 | 60.8 | 100 / 100 |

## The CI suite (`.ci/run`, fresh clone, empty HOME), 2 cores

Measured 2026-12-18, commit 5ce06a5: 35.6 min, exit 2, 19 failed, 845 passed.

| test file | seconds |
|---|---|
| tests/test_block.py | 645 |
| tests/test_grade.py | 410 |
| tests/test_temps.py | 302 |
| tests/test_arrange.py | 289 |
| tests/test_views.py | 249 |
| tests/test_bench.py | 43 |
| tests/test_lclayout.py | 40 |
| tests/test_domino.py | 31 |
| tests/test_drc_lvs.py | 23 |
| tests/test_lvs_damage.py | 18 |
| tests/test_originality.py | 17 |
| tests/test_models.py | 10 |
| tests/test_edges.py | 7 |
| tests/test_cli.py | 3 |
| tests/test_status.py | 3 |
| tests/test_text.py | 2 |
| tests/test_cache.py | 2 |
| tests/test_signoff.py | 1 |
| tests/test_datasheet.py | 0 |
| tests/test_vocabulary.py | 0 |
| tests/test_schematic.py | 0 |
| tests/test_runs.py | 0 |

| lab sign-off inside the suite | seconds |
|---|---|
| ec_manch4_1 | 162 |
| ec_fa_tga_1 | 149 |
| ec_xor3_ddom_1 | 137 |
| ec_fa_hyb_1 | 133 |
| ec_fa_mirror_4 | 114 |
| ec_or8_dfd_1 | 106 |
| ec_fa_gdimux_1 | 105 |
| ec_fa_mirror_2 | 105 |
| ec_xnor3_hyb_1 | 97 |
| ec_fa_tfa_1 | 88 |
| ec_fa_mirror_1 | 71 |
| ec_maj3_dom_2 | 64 |
| ec_mux2_gdi_1 | 60 |
| ec_or8_dom_1 | 55 |
| ec_and4_ttn_1 | 53 |
| ec_maj3_dom_1 | 44 |
| ec_xor2_gdi_1 | 24 |

### Model of the suite's wall time

wall(n labs, k corners) = 651 s + n x 85.0 s x (1 - 0.17 + 0.17 x k / 2), fit on this run (17 labs, 2 corners): the fixed part is the tests that name no lab or a fixed sample of labs, and the block's routing; the per-lab part the mean of the tests run for a class of labs (every lab, every full adder, every domino lab) and of the sign-off wall the block waits for; the corner share is the part of a lab's sign-off stage seconds spent in its per-corner bench.

| labs, corners | predicted minutes |
|---|---|
| 15 labs, 2 corners | 32.106 |
| 40 labs, 2 corners | 67.539 |
| 40 labs, 3 corners | 72.35 |
| 50 labs, 3 corners | 87.726 |

| class of lab | labs | its tests' seconds per lab |
|---|---|---|
| domino | 7 | 140.3 |
| full adder | 7 | 46.4 |
| other | 3 | 46.2 |

| lab | its tests' seconds |
|---|---|
| ec_and4_ttn_1 | 667 |
| ec_manch4_1 | 87 |
| ec_fa_gdimux_1 | 66 |
| ec_xor2_gdi_1 | 59 |
| ec_maj3_dom_1 | 58 |
| ec_or8_dfd_1 | 52 |
| ec_fa_mirror_2 | 50 |
| ec_fa_mirror_1 | 46 |
| ec_fa_hyb_1 | 46 |
| ec_fa_mirror_4 | 44 |
| ec_xor3_ddom_1 | 44 |
| ec_mux2_gdi_1 | 43 |
| ec_or8_dom_1 | 41 |
| ec_fa_tfa_1 | 39 |
| ec_xnor3_hyb_1 | 36 |
| ec_fa_tga_1 | 34 |
| ec_maj3_dom_2 | 33 |
