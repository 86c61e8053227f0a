# Benchmark (`make bench`)

Written by `ecdora bench` on 2026-12-17, commit 109a21c, on 2 of this machine's 8 cores (taskset-style affinity). reports/bench.json holds the same figures; `make status` reads them.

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

Measured 2026-12-17, commit 109a21c: 66.8 min, exit 0, 688 passed.

| test file | seconds |
|---|---|
| tests/test_block.py | 1390 |
| tests/test_grade.py | 1358 |
| tests/test_views.py | 360 |
| tests/test_temps.py | 293 |
| tests/test_signoff.py | 201 |
| tests/test_arrange.py | 83 |
| tests/test_originality.py | 63 |
| tests/test_domino.py | 59 |
| tests/test_lclayout.py | 41 |
| tests/test_drc_lvs.py | 29 |
| tests/test_bench.py | 26 |
| tests/test_models.py | 15 |
| tests/test_edges.py | 8 |
| tests/test_status.py | 4 |
| tests/test_cli.py | 3 |
| tests/test_text.py | 3 |
| tests/test_cache.py | 3 |
| tests/test_datasheet.py | 0 |
| tests/test_schematic.py | 0 |

| lab sign-off inside the suite | seconds |
|---|---|
| ec_manch4_1 | 376 |
| ec_fa_tga_1 | 248 |
| ec_fa_gdimux_1 | 200 |
| ec_fa_hyb_1 | 170 |
| ec_xor3_ddom_1 | 167 |
| ec_or8_dfd_1 | 125 |
| ec_fa_mirror_1 | 109 |
| ec_fa_tfa_1 | 107 |
| ec_and4_ttn_1 | 93 |
| ec_xnor3_hyb_1 | 89 |
| ec_or8_dom_1 | 59 |
| ec_maj3_dom_2 | 51 |
| ec_xor2_gdi_1 | 50 |
| ec_maj3_dom_1 | 41 |
| ec_mux2_gdi_1 | 39 |

### Model of the suite's wall time

wall(n labs, k corners) = 647 s + n x 219.5 s x (1 - 0.157 + 0.157 x k / 2), fit on this run (15 labs, 2 corners): the fixed part is the tests that name no lab or a fixed sample of labs, and the block's routing; the per-lab part the mean of the tests run for a class of labs (every lab, every full adder, every domino lab) and of the sign-off wall the block waits for; the corner share is the part of a lab's sign-off stage seconds spent in its per-corner bench.

| labs, corners | predicted minutes |
|---|---|
| 15 labs, 2 corners | 65.656 |
| 40 labs, 2 corners | 157.104 |
| 40 labs, 3 corners | 168.559 |

| lab | its tests' seconds |
|---|---|
| ec_and4_ttn_1 | 481 |
| ec_manch4_1 | 417 |
| ec_or8_dfd_1 | 264 |
| ec_fa_hyb_1 | 262 |
| ec_xor3_ddom_1 | 262 |
| ec_fa_gdimux_1 | 213 |
| ec_fa_mirror_1 | 200 |
| ec_fa_tfa_1 | 176 |
| ec_fa_tga_1 | 170 |
| ec_maj3_dom_2 | 168 |
| ec_maj3_dom_1 | 157 |
| ec_mux2_gdi_1 | 147 |
| ec_or8_dom_1 | 146 |
| ec_xor2_gdi_1 | 116 |
| ec_xnor3_hyb_1 | 113 |
