# Benchmark (`make bench`)

Written by `ecdora bench` on 2026-12-16, commit 1e68eac, on 2 of this machine's 8 cores (taskset-style affinity). reports/bench.json holds the same figures; `make status` reads them.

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
