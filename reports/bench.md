# Benchmark (`make bench`)

Written by `ecdora bench` on 2026-12-18, commit 98972a4, on 2 of this machine's 8 cores (taskset-style affinity). reports/bench.json holds the same figures; `make status` reads them.

## Grading one submission (the lab's reference layout), 2 cores

Measured 2026-12-18, commit 98972a4.

| lab | seconds | score |
|---|---|---|
| ec_mux2_gdi_1 | 7.9 | 90 / 90 |
| ec_xor2_gdi_1 | 8.5 | 90 / 90 |
| ec_xnor3_hyb_1 | 8.6 | 90 / 90 |
| ec_fa_tfa_1 | 9.3 | 90 / 90 |
| ec_fa_mirror_1 | 9.6 | 90 / 90 |
| ec_fa_gdimux_1 | 9.8 | 90 / 90 |
| ec_fa_hyb_1 | 10.0 | 90 / 90 |
| ec_fa_tga_1 | 10.0 | 90 / 90 |
| ec_maj3_dom_1 | 10.5 | 100 / 100 |
| ec_maj3_dom_2 | 11.5 | 100 / 100 |
| ec_or8_dom_1 | 12.4 | 100 / 100 |
| ec_and4_ttn_1 | 15.9 | 100 / 100 |
| ec_xor3_ddom_1 | 28.0 | 100 / 100 |
| ec_manch4_1 | 29.4 | 100 / 100 |
| ec_or8_dfd_1 | 32.1 | 100 / 100 |

## The CI suite (`.ci/run`, fresh clone, empty HOME), 2 cores

Measured 2026-12-18, commit 98972a4: 26.7 min, exit 0, 714 passed.

| test file | seconds |
|---|---|
| tests/test_block.py | 330 |
| tests/test_grade.py | 303 |
| tests/test_views.py | 272 |
| tests/test_temps.py | 240 |
| tests/test_arrange.py | 199 |
| tests/test_bench.py | 98 |
| tests/test_lclayout.py | 28 |
| tests/test_domino.py | 28 |
| tests/test_drc_lvs.py | 19 |
| tests/test_originality.py | 17 |
| tests/test_models.py | 10 |
| tests/test_edges.py | 5 |
| tests/test_status.py | 4 |
| tests/test_cli.py | 2 |
| tests/test_cache.py | 2 |
| tests/test_text.py | 2 |
| tests/test_signoff.py | 0 |
| tests/test_datasheet.py | 0 |
| tests/test_schematic.py | 0 |

| lab sign-off inside the suite | seconds |
|---|---|
| ec_xor3_ddom_1 | 125 |
| ec_manch4_1 | 118 |
| ec_or8_dfd_1 | 106 |
| ec_fa_tga_1 | 88 |
| ec_fa_hyb_1 | 81 |
| ec_fa_mirror_1 | 74 |
| ec_fa_gdimux_1 | 74 |
| ec_fa_tfa_1 | 61 |
| ec_xnor3_hyb_1 | 59 |
| ec_and4_ttn_1 | 38 |
| ec_or8_dom_1 | 37 |
| ec_maj3_dom_2 | 36 |
| ec_maj3_dom_1 | 34 |
| ec_mux2_gdi_1 | 32 |
| ec_xor2_gdi_1 | 17 |

### Model of the suite's wall time

wall(n labs, k corners) = 595 s + n x 64.3 s x (1 - 0.165 + 0.165 x k / 2), fit on this run (15 labs, 2 corners): the fixed part is the tests that name no lab or a fixed sample of labs, and the block's routing; the per-lab part the mean of the tests run for a class of labs (every lab, every full adder, every domino lab) and of the sign-off wall the block waits for; the corner share is the part of a lab's sign-off stage seconds spent in its per-corner bench.

| labs, corners | predicted minutes |
|---|---|
| 15 labs, 2 corners | 25.991 |
| 40 labs, 2 corners | 52.782 |
| 40 labs, 3 corners | 56.308 |
| 50 labs, 3 corners | 67.906 |

| class of lab | labs | its tests' seconds per lab |
|---|---|---|
| domino | 7 | 106.2 |
| full adder | 5 | 26.4 |
| other | 3 | 29.7 |

| lab | its tests' seconds |
|---|---|
| ec_and4_ttn_1 | 510 |
| ec_manch4_1 | 79 |
| ec_maj3_dom_1 | 44 |
| ec_xor2_gdi_1 | 41 |
| ec_fa_gdimux_1 | 37 |
| ec_or8_dfd_1 | 32 |
| ec_xor3_ddom_1 | 31 |
| ec_mux2_gdi_1 | 28 |
| ec_or8_dom_1 | 27 |
| ec_fa_hyb_1 | 26 |
| ec_fa_mirror_1 | 24 |
| ec_fa_tfa_1 | 23 |
| ec_fa_tga_1 | 22 |
| ec_maj3_dom_2 | 21 |
| ec_xnor3_hyb_1 | 20 |
