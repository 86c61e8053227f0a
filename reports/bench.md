# Benchmark (`make bench`)

Written by `ecdora bench` on 2026-12-18, commit 0e239a4, on 2 of this machine's 8 cores (taskset-style affinity). reports/bench.json holds the same figures; `make status` reads them.

## Grading one submission (the lab's reference layout), 2 cores

Measured 2026-12-18, commit 0e239a4.

| lab | seconds | score |
|---|---|---|
| ec_mux2_gdi_1 | 8.1 | 90 / 90 |
| ec_xor2_gdi_1 | 8.3 | 90 / 90 |
| ec_fa_tga_1 | 9.7 | 90 / 90 |
| ec_fa_tfa_1 | 10.1 | 90 / 90 |
| ec_maj3_dom_1 | 10.7 | 100 / 100 |
| ec_maj3_dom_2 | 10.9 | 100 / 100 |
| ec_fa_gdimux_1 | 11.5 | 90 / 90 |
| ec_xnor3_hyb_1 | 12.1 | 90 / 90 |
| ec_fa_mirror_1 | 12.6 | 90 / 90 |
| ec_fa_mirror_4 | 13.2 | 90 / 90 |
| ec_fa_mirror_2 | 15.2 | 90 / 90 |
| ec_fa_hyb_1 | 15.3 | 90 / 90 |
| ec_or8_dom_1 | 16.3 | 100 / 100 |
| ec_and4_ttn_1 | 16.7 | 100 / 100 |
| ec_manch4_1 | 28.8 | 100 / 100 |
| ec_xor3_ddom_1 | 29.9 | 100 / 100 |
| ec_or8_dfd_1 | 31.5 | 100 / 100 |

## The CI suite (`.ci/run`, fresh clone, empty HOME), 2 cores

Measured 2026-12-18, commit 0e239a4: 31.8 min, exit 0, 866 passed.

| test file | seconds |
|---|---|
| tests/test_block.py | 482 |
| tests/test_grade.py | 459 |
| tests/test_arrange.py | 286 |
| tests/test_temps.py | 236 |
| tests/test_views.py | 208 |
| tests/test_bench.py | 50 |
| tests/test_lclayout.py | 33 |
| tests/test_drc_lvs.py | 30 |
| tests/test_domino.py | 25 |
| tests/test_originality.py | 15 |
| tests/test_lvs_damage.py | 15 |
| tests/test_models.py | 10 |
| tests/test_edges.py | 7 |
| tests/test_status.py | 3 |
| tests/test_cli.py | 3 |
| tests/test_cache.py | 2 |
| tests/test_text.py | 2 |
| tests/test_signoff.py | 1 |
| tests/test_datasheet.py | 0 |
| tests/test_vocabulary.py | 0 |
| tests/test_schematic.py | 0 |
| tests/test_runs.py | 0 |

| lab sign-off inside the suite | seconds |
|---|---|
| ec_manch4_1 | 156 |
| ec_fa_mirror_4 | 118 |
| ec_fa_hyb_1 | 114 |
| ec_fa_tga_1 | 110 |
| ec_xor3_ddom_1 | 108 |
| ec_fa_mirror_1 | 94 |
| ec_fa_mirror_2 | 92 |
| ec_or8_dfd_1 | 83 |
| ec_fa_gdimux_1 | 82 |
| ec_fa_tfa_1 | 80 |
| ec_and4_ttn_1 | 45 |
| ec_xnor3_hyb_1 | 44 |
| ec_or8_dom_1 | 43 |
| ec_mux2_gdi_1 | 42 |
| ec_maj3_dom_1 | 37 |
| ec_maj3_dom_2 | 33 |
| ec_xor2_gdi_1 | 28 |

### Model of the suite's wall time

wall(n labs, k corners) = 600 s + n x 74.6 s x (1 - 0.167 + 0.167 x k / 2), fit on this run (17 labs, 2 corners): the fixed part is the tests that name no lab or a fixed sample of labs, and the block's routing; the per-lab part the mean of the tests run for a class of labs (every lab, every full adder, every domino lab) and of the sign-off wall the block waits for; the corner share is the part of a lab's sign-off stage seconds spent in its per-corner bench.

| labs, corners | predicted minutes |
|---|---|
| 15 labs, 2 corners | 28.651 |
| 40 labs, 2 corners | 59.741 |
| 40 labs, 3 corners | 63.894 |
| 50 labs, 3 corners | 77.369 |

| class of lab | labs | its tests' seconds per lab |
|---|---|---|
| domino | 7 | 128.5 |
| full adder | 7 | 37.6 |
| other | 3 | 35.3 |

| lab | its tests' seconds |
|---|---|
| ec_and4_ttn_1 | 643 |
| ec_manch4_1 | 88 |
| ec_maj3_dom_1 | 51 |
| ec_xor2_gdi_1 | 49 |
| ec_fa_gdimux_1 | 46 |
| ec_fa_mirror_1 | 40 |
| ec_fa_tga_1 | 40 |
| ec_fa_mirror_2 | 37 |
| ec_fa_hyb_1 | 37 |
| ec_or8_dfd_1 | 36 |
| ec_fa_mirror_4 | 34 |
| ec_mux2_gdi_1 | 33 |
| ec_fa_tfa_1 | 29 |
| ec_or8_dom_1 | 28 |
| ec_maj3_dom_2 | 27 |
| ec_xor3_ddom_1 | 26 |
| ec_xnor3_hyb_1 | 23 |
