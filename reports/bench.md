# Benchmark (`make bench`)

Written by `ecdora bench` on 2026-12-17, commit 181b48e, on 2 of this machine's 8 cores (taskset-style affinity). reports/bench.json holds the same figures; `make status` reads them.

## Grading one submission (the lab's reference layout), 2 cores

Measured 2026-12-17, commit 181b48e.

| lab | seconds | score |
|---|---|---|
| ec_xor2_gdi_1 | 7.5 | 90 / 90 |
| ec_fa_tfa_1 | 8.2 | 90 / 90 |
| ec_mux2_gdi_1 | 8.5 | 90 / 90 |
| ec_xnor3_hyb_1 | 8.8 | 90 / 90 |
| ec_fa_tga_1 | 8.9 | 90 / 90 |
| ec_fa_mirror_1 | 9.2 | 90 / 90 |
| ec_fa_gdimux_1 | 9.7 | 90 / 90 |
| ec_fa_hyb_1 | 9.7 | 90 / 90 |
| ec_maj3_dom_1 | 9.8 | 100 / 100 |
| ec_maj3_dom_2 | 10.8 | 100 / 100 |
| ec_or8_dom_1 | 12.9 | 100 / 100 |
| ec_and4_ttn_1 | 14.4 | 100 / 100 |
| ec_xor3_ddom_1 | 23.0 | 100 / 100 |
| ec_manch4_1 | 27.4 | 100 / 100 |
| ec_or8_dfd_1 | 29.7 | 100 / 100 |

## The CI suite (`.ci/run`, fresh clone, empty HOME), 2 cores

Measured 2026-12-17, commit 181b48e: 25.0 min, exit 0, 701 passed.

| test file | seconds |
|---|---|
| tests/test_block.py | 307 |
| tests/test_grade.py | 279 |
| tests/test_views.py | 272 |
| tests/test_arrange.py | 232 |
| tests/test_temps.py | 208 |
| tests/test_bench.py | 67 |
| tests/test_lclayout.py | 25 |
| tests/test_domino.py | 25 |
| tests/test_drc_lvs.py | 19 |
| tests/test_originality.py | 13 |
| tests/test_models.py | 8 |
| tests/test_edges.py | 5 |
| tests/test_cli.py | 2 |
| tests/test_status.py | 2 |
| tests/test_cache.py | 2 |
| tests/test_text.py | 2 |
| tests/test_datasheet.py | 0 |
| tests/test_signoff.py | 0 |
| tests/test_schematic.py | 0 |

| lab sign-off inside the suite | seconds |
|---|---|
| ec_xor3_ddom_1 | 116 |
| ec_fa_tga_1 | 113 |
| ec_manch4_1 | 100 |
| ec_fa_hyb_1 | 92 |
| ec_fa_mirror_1 | 73 |
| ec_or8_dfd_1 | 71 |
| ec_fa_gdimux_1 | 70 |
| ec_xnor3_hyb_1 | 61 |
| ec_fa_tfa_1 | 53 |
| ec_or8_dom_1 | 47 |
| ec_and4_ttn_1 | 37 |
| ec_mux2_gdi_1 | 35 |
| ec_maj3_dom_2 | 34 |
| ec_maj3_dom_1 | 30 |
| ec_xor2_gdi_1 | 18 |

### Model of the suite's wall time

wall(n labs, k corners) = 601 s + n x 57.8 s x (1 - 0.17 + 0.17 x k / 2), fit on this run (15 labs, 2 corners): the fixed part is the tests that name no lab or a fixed sample of labs, and the block's routing; the per-lab part the mean of the tests run for a class of labs (every lab, every full adder, every domino lab) and of the sign-off wall the block waits for; the corner share is the part of a lab's sign-off stage seconds spent in its per-corner bench.

| labs, corners | predicted minutes |
|---|---|
| 15 labs, 2 corners | 24.458 |
| 40 labs, 2 corners | 48.539 |
| 40 labs, 3 corners | 51.81 |
| 50 labs, 3 corners | 62.26 |

| class of lab | labs | its tests' seconds per lab |
|---|---|---|
| domino | 7 | 94.7 |
| full adder | 5 | 26.0 |
| other | 3 | 24.5 |

| lab | its tests' seconds |
|---|---|
| ec_and4_ttn_1 | 457 |
| ec_manch4_1 | 65 |
| ec_maj3_dom_1 | 37 |
| ec_xor2_gdi_1 | 35 |
| ec_fa_mirror_1 | 32 |
| ec_xor3_ddom_1 | 31 |
| ec_fa_gdimux_1 | 30 |
| ec_or8_dfd_1 | 28 |
| ec_or8_dom_1 | 25 |
| ec_fa_hyb_1 | 23 |
| ec_fa_tfa_1 | 23 |
| ec_mux2_gdi_1 | 22 |
| ec_fa_tga_1 | 22 |
| ec_maj3_dom_2 | 20 |
| ec_xnor3_hyb_1 | 16 |
