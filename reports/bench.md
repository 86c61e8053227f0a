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

Measured 2026-12-17, commit c7676f0: 59.9 min, exit 0, 688 passed.

| test file | seconds |
|---|---|
| tests/test_grade.py | 1179 |
| tests/test_block.py | 1125 |
| tests/test_views.py | 450 |
| tests/test_temps.py | 292 |
| tests/test_signoff.py | 204 |
| tests/test_arrange.py | 67 |
| tests/test_originality.py | 61 |
| tests/test_domino.py | 48 |
| tests/test_lclayout.py | 43 |
| tests/test_bench.py | 25 |
| tests/test_drc_lvs.py | 21 |
| tests/test_models.py | 15 |
| tests/test_edges.py | 5 |
| tests/test_status.py | 3 |
| tests/test_cli.py | 3 |
| tests/test_text.py | 2 |
| tests/test_cache.py | 2 |
| tests/test_datasheet.py | 0 |
| tests/test_schematic.py | 0 |

| lab sign-off inside the suite | seconds |
|---|---|
| ec_manch4_1 | 291 |
| ec_fa_tga_1 | 187 |
| ec_xor3_ddom_1 | 163 |
| ec_fa_gdimux_1 | 143 |
| ec_xnor3_hyb_1 | 124 |
| ec_fa_hyb_1 | 118 |
| ec_or8_dfd_1 | 109 |
| ec_fa_mirror_1 | 83 |
| ec_fa_tfa_1 | 76 |
| ec_and4_ttn_1 | 58 |
| ec_or8_dom_1 | 48 |
| ec_maj3_dom_2 | 46 |
| ec_mux2_gdi_1 | 37 |
| ec_maj3_dom_1 | 36 |
| ec_xor2_gdi_1 | 33 |

### Model of the suite's wall time

wall(n labs, k corners) = 579 s + n x 197.7 s x (1 - 0.142 + 0.142 x k / 2), fit on this run (15 labs, 2 corners): the fixed part is the tests that name no lab or a fixed sample of labs, and the block's routing; the per-lab part the mean of the tests run for a class of labs (every lab, every full adder, every domino lab) and of the sign-off wall the block waits for; the corner share is the part of a lab's sign-off stage seconds spent in its per-corner bench.

| labs, corners | predicted minutes |
|---|---|
| 15 labs, 2 corners | 59.07 |
| 40 labs, 2 corners | 141.442 |
| 40 labs, 3 corners | 150.77 |

| lab | its tests' seconds |
|---|---|
| ec_manch4_1 | 455 |
| ec_and4_ttn_1 | 431 |
| ec_xor3_ddom_1 | 262 |
| ec_or8_dfd_1 | 237 |
| ec_fa_hyb_1 | 183 |
| ec_maj3_dom_1 | 168 |
| ec_fa_gdimux_1 | 166 |
| ec_fa_tga_1 | 150 |
| ec_fa_tfa_1 | 149 |
| ec_fa_mirror_1 | 147 |
| ec_mux2_gdi_1 | 147 |
| ec_or8_dom_1 | 147 |
| ec_maj3_dom_2 | 122 |
| ec_xnor3_hyb_1 | 106 |
| ec_xor2_gdi_1 | 95 |
