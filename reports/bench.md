# Benchmark (`make bench`)

Written by `ecdora bench` on 2026-12-18, commit 1150d12, on 2 of this machine's 8 cores (taskset-style affinity). reports/bench.json holds the same figures; `make status` reads them.

## Grading one submission (the lab's reference layout), 2 cores

Measured 2026-12-18, commit 1150d12.

| lab | seconds | score |
|---|---|---|
| ec_xor2_gdi_1 | 10.2 | 90 / 90 |
| ec_mux2_gdi_1 | 10.3 | 90 / 90 |
| ec_fa_tfa_1 | 11.6 | 90 / 90 |
| ec_fa_gdimux_1 | 12.4 | 90 / 90 |
| ec_maj3_dom_1 | 12.7 | 100 / 100 |
| ec_xnor3_hyb_1 | 12.8 | 90 / 90 |
| ec_fa_tga_1 | 13.5 | 90 / 90 |
| ec_fa_hyb_1 | 14.2 | 90 / 90 |
| ec_fa_mirror_1 | 14.2 | 90 / 90 |
| ec_fa_mirror_4 | 14.7 | 90 / 90 |
| ec_maj3_dom_2 | 15.2 | 100 / 100 |
| ec_and4_ttn_1 | 15.9 | 100 / 100 |
| ec_fa_mirror_2 | 16.6 | 90 / 90 |
| ec_or8_dom_1 | 16.7 | 100 / 100 |
| ec_xor3_ddom_1 | 31.7 | 100 / 100 |
| ec_manch4_1 | 32.2 | 100 / 100 |
| ec_or8_dfd_1 | 44.2 | 100 / 100 |

## The CI suite (`.ci/run`, fresh clone, empty HOME), 2 cores

Measured 2026-12-18, commit 1150d12: 31.7 min, exit 0, 864 passed.

| test file | seconds |
|---|---|
| tests/test_block.py | 584 |
| tests/test_grade.py | 374 |
| tests/test_arrange.py | 300 |
| tests/test_temps.py | 226 |
| tests/test_views.py | 201 |
| tests/test_bench.py | 49 |
| tests/test_domino.py | 28 |
| tests/test_lclayout.py | 27 |
| tests/test_drc_lvs.py | 23 |
| tests/test_originality.py | 13 |
| tests/test_lvs_damage.py | 12 |
| tests/test_models.py | 8 |
| tests/test_edges.py | 7 |
| tests/test_cli.py | 2 |
| tests/test_status.py | 2 |
| tests/test_cache.py | 2 |
| tests/test_text.py | 2 |
| tests/test_signoff.py | 0 |
| tests/test_datasheet.py | 0 |
| tests/test_vocabulary.py | 0 |
| tests/test_schematic.py | 0 |
| tests/test_runs.py | 0 |

| lab sign-off inside the suite | seconds |
|---|---|
| ec_manch4_1 | 158 |
| ec_fa_tga_1 | 150 |
| ec_fa_mirror_4 | 136 |
| ec_or8_dfd_1 | 127 |
| ec_xor3_ddom_1 | 126 |
| ec_fa_hyb_1 | 123 |
| ec_fa_gdimux_1 | 123 |
| ec_fa_mirror_2 | 93 |
| ec_fa_tfa_1 | 80 |
| ec_fa_mirror_1 | 75 |
| ec_xnor3_hyb_1 | 49 |
| ec_mux2_gdi_1 | 46 |
| ec_and4_ttn_1 | 42 |
| ec_maj3_dom_1 | 35 |
| ec_or8_dom_1 | 34 |
| ec_maj3_dom_2 | 30 |
| ec_xor2_gdi_1 | 29 |

### Model of the suite's wall time

wall(n labs, k corners) = 609 s + n x 73.6 s x (1 - 0.18 + 0.18 x k / 2), fit on this run (17 labs, 2 corners): the fixed part is the tests that name no lab or a fixed sample of labs, and the block's routing; the per-lab part the mean of the tests run for a class of labs (every lab, every full adder, every domino lab) and of the sign-off wall the block waits for; the corner share is the part of a lab's sign-off stage seconds spent in its per-corner bench.

| labs, corners | predicted minutes |
|---|---|
| 15 labs, 2 corners | 28.551 |
| 40 labs, 2 corners | 59.214 |
| 40 labs, 3 corners | 63.641 |
| 50 labs, 3 corners | 77.013 |

| class of lab | labs | its tests' seconds per lab |
|---|---|---|
| domino | 7 | 120.2 |
| full adder | 7 | 43.3 |
| other | 3 | 35.5 |

| lab | its tests' seconds |
|---|---|
| ec_and4_ttn_1 | 576 |
| ec_manch4_1 | 79 |
| ec_fa_mirror_1 | 52 |
| ec_maj3_dom_1 | 51 |
| ec_fa_mirror_2 | 50 |
| ec_fa_gdimux_1 | 47 |
| ec_xor2_gdi_1 | 46 |
| ec_or8_dfd_1 | 44 |
| ec_fa_mirror_4 | 43 |
| ec_fa_hyb_1 | 39 |
| ec_fa_tga_1 | 38 |
| ec_fa_tfa_1 | 35 |
| ec_mux2_gdi_1 | 33 |
| ec_or8_dom_1 | 32 |
| ec_maj3_dom_2 | 31 |
| ec_xor3_ddom_1 | 29 |
| ec_xnor3_hyb_1 | 27 |
