# ec_xnor3_hyb_1: datasheet tables

The tables of [datasheet.md](datasheet.md) in full, generated with it by `ecdora datasheets`; do not
edit by hand.

## Truth table
| A | B | C | X |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 |

## Bench arcs
Cascaded bench (sign-off), the delay of each arc:

| figure | tt | ss | band (must stay in) |
|---|---|---|---|
| delay A->X (ps) | 828.4 | 1144.4 | +-15 % |
| delay B->X (ps) | 467.1 | 722.6 | +-15 % |
| delay C->X (ps) | 320.2 | 502.4 | +-15 % |

## Liberty arcs
Worst delay over conditions (`when`) at input slew 0.122 ns, load 8.8 fF:

| arc | tt_025C_1v80 rise / fall (ps) | ss_100C_1v60 rise / fall (ps) |
|---|---|---|
| A -> X | 859 / 1001 | 1168 / 1371 |
| B -> X | 746 / 888 | 897 / 1057 |
| C -> X | 346 / 277 | 510 / 433 |
