# ec_fa_mirror_4: datasheet tables

The tables of [datasheet.md](datasheet.md) in full, generated with it by `ecdora datasheets`; do not
edit by hand.

## Truth table
| A | B | CIN | COUT | SUM |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 | 1 |
| 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 1 |

## Bench arcs
Cascaded bench (sign-off), the delay of each arc:

| figure | tt | ss | band (must stay in) |
|---|---|---|---|
| delay A->COUT (ps) | 314.6 | 514.8 | +-15 % |
| delay A->SUM (ps) | 767.2 | 1215.1 | +-15 % |
| delay B->COUT (ps) | 313.9 | 514.4 | +-15 % |
| delay B->SUM (ps) | 678.4 | 1098.7 | +-15 % |
| delay CIN->COUT (ps) | 511.2 | 804.0 | +-15 % |
| delay CIN->SUM (ps) | 816.4 | 1285.6 | +-15 % |

## Liberty arcs
Worst delay over conditions (`when`) at input slew 0.122 ns, load 8.8 fF:

| arc | tt_025C_1v80 rise / fall (ps) | ss_100C_1v60 rise / fall (ps) |
|---|---|---|
| A -> COUT | 272 / 481 | 436 / 742 |
| B -> COUT | 274 / 492 | 444 / 753 |
| CIN -> COUT | 270 / 468 | 427 / 716 |
| A -> SUM | 784 / 727 | 1231 / 1136 |
| B -> SUM | 808 / 740 | 1253 / 1157 |
| CIN -> SUM | 785 / 756 | 1216 / 1183 |
