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
| delay A->COUT (ps) | 314.1 | 514.3 | +-15 % |
| delay A->SUM (ps) | 765.9 | 1213.1 | +-15 % |
| delay B->COUT (ps) | 313.7 | 514.0 | +-15 % |
| delay B->SUM (ps) | 677.4 | 1097.2 | +-15 % |
| delay CIN->COUT (ps) | 510.9 | 803.7 | +-15 % |
| delay CIN->SUM (ps) | 815.2 | 1284.1 | +-15 % |

## Liberty arcs
Worst delay over conditions (`when`) at input slew 0.122 ns, load 8.8 fF:

| arc | tt_025C_1v80 rise / fall (ps) | ss_100C_1v60 rise / fall (ps) |
|---|---|---|
| A -> COUT | 272 / 481 | 436 / 742 |
| B -> COUT | 274 / 492 | 444 / 753 |
| CIN -> COUT | 270 / 468 | 427 / 716 |
| A -> SUM | 783 / 725 | 1229 / 1134 |
| B -> SUM | 807 / 739 | 1251 / 1155 |
| CIN -> SUM | 784 / 755 | 1214 / 1181 |
