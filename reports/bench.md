# Benchmark (`make bench`)

Written by `ecdora bench` on 2026-12-17, commit 394e1d0, on 2 of this machine's 8 cores (taskset-style affinity). reports/bench.json holds the same figures; `make status` reads them.

## Grading one submission (the lab's reference layout), 2 cores

Measured 2026-12-17, commit 394e1d0.

| lab | seconds | score |
|---|---|---|
| ec_mux2_gdi_1 | 8.7 | 90 / 90 |
| ec_xor2_gdi_1 | 9.9 | 90 / 90 |
| ec_fa_tga_1 | 10.4 | 90 / 90 |
| ec_maj3_dom_1 | 11.0 | 100 / 100 |
| ec_xnor3_hyb_1 | 11.1 | 90 / 90 |
| ec_maj3_dom_2 | 11.3 | 100 / 100 |
| ec_fa_tfa_1 | 11.4 | 90 / 90 |
| ec_fa_mirror_1 | 11.5 | 90 / 90 |
| ec_fa_gdimux_1 | 11.9 | 90 / 90 |
| ec_or8_dom_1 | 12.4 | 100 / 100 |
| ec_fa_hyb_1 | 16.8 | 90 / 90 |
| ec_and4_ttn_1 | 20.9 | 100 / 100 |
| ec_xor3_ddom_1 | 26.6 | 100 / 100 |
| ec_manch4_1 | 32.5 | 100 / 100 |
| ec_or8_dfd_1 | 37.6 | 100 / 100 |

## The CI suite (`.ci/run`, fresh clone, empty HOME), 2 cores

Measured 2026-12-17, commit 394e1d0: 31.5 min, exit 0, 698 passed.

| test file | seconds |
|---|---|
| tests/test_block.py | 724 |
| tests/test_views.py | 284 |
| tests/test_grade.py | 251 |
| tests/test_temps.py | 229 |
| tests/test_arrange.py | 178 |
| tests/test_bench.py | 57 |
| tests/test_domino.py | 30 |
| tests/test_lclayout.py | 27 |
| tests/test_drc_lvs.py | 24 |
| tests/test_originality.py | 13 |
| tests/test_models.py | 8 |
| tests/test_edges.py | 5 |
| tests/test_cli.py | 3 |
| tests/test_cache.py | 2 |
| tests/test_status.py | 2 |
| tests/test_text.py | 2 |
| tests/test_datasheet.py | 0 |
| tests/test_signoff.py | 0 |
| tests/test_schematic.py | 0 |

| lab sign-off inside the suite | seconds |
|---|---|
| ec_manch4_1 | 269 |
| ec_fa_tga_1 | 204 |
| ec_fa_hyb_1 | 187 |
| ec_xor3_ddom_1 | 175 |
| ec_fa_gdimux_1 | 171 |
| ec_or8_dfd_1 | 112 |
| ec_fa_mirror_1 | 105 |
| ec_xnor3_hyb_1 | 72 |
| ec_fa_tfa_1 | 67 |
| ec_maj3_dom_1 | 52 |
| ec_and4_ttn_1 | 51 |
| ec_or8_dom_1 | 46 |
| ec_maj3_dom_2 | 44 |
| ec_mux2_gdi_1 | 40 |
| ec_xor2_gdi_1 | 26 |

### Model of the suite's wall time

wall(n labs, k corners) = 546 s + n x 86.3 s x (1 - 0.138 + 0.138 x k / 2), fit on this run (15 labs, 2 corners): the fixed part is the tests that name no lab or a fixed sample of labs, and the block's routing; the per-lab part the mean of the tests run for a class of labs (every lab, every full adder, every domino lab) and of the sign-off wall the block waits for; the corner share is the part of a lab's sign-off stage seconds spent in its per-corner bench.

| labs, corners | predicted minutes |
|---|---|
| 15 labs, 2 corners | 30.677 |
| 40 labs, 2 corners | 66.644 |
| 40 labs, 3 corners | 70.613 |
| 50 labs, 3 corners | 85.992 |

| class of lab | labs | its tests' seconds per lab |
|---|---|---|
| domino | 7 | 122.0 |
| full adder | 5 | 55.1 |
| other | 3 | 55.1 |

| lab | its tests' seconds |
|---|---|
| ec_and4_ttn_1 | 468 |
| ec_manch4_1 | 116 |
| ec_xor2_gdi_1 | 68 |
| ec_maj3_dom_1 | 67 |
| ec_fa_gdimux_1 | 61 |
| ec_fa_mirror_1 | 58 |
| ec_or8_dfd_1 | 58 |
| ec_fa_tfa_1 | 54 |
| ec_mux2_gdi_1 | 52 |
| ec_fa_hyb_1 | 52 |
| ec_or8_dom_1 | 51 |
| ec_fa_tga_1 | 50 |
| ec_xor3_ddom_1 | 48 |
| ec_maj3_dom_2 | 46 |
| ec_xnor3_hyb_1 | 46 |
