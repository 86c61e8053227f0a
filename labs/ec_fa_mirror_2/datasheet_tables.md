# ec_fa_mirror_2: datasheet tables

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
| delay A->COUT (ps) | 350.4 | 554.7 | +-15 % |
| delay A->SUM (ps) | 587.8 | 933.2 | +-15 % |
| delay B->COUT (ps) | 347.2 | 551.1 | +-15 % |
| delay B->SUM (ps) | 518.6 | 843.1 | +-15 % |
| delay CIN->COUT (ps) | 441.9 | 695.0 | +-15 % |
| delay CIN->SUM (ps) | 637.8 | 1000.8 | +-15 % |

## Liberty arcs
Worst delay over conditions (`when`) at input slew 0.122 ns, load 8.8 fF:

| arc | tt_025C_1v80 rise / fall (ps) | ss_100C_1v60 rise / fall (ps) |
|---|---|---|
| A -> COUT | 272 / 418 | 426 / 642 |
| B -> COUT | 274 / 427 | 433 / 651 |
| CIN -> COUT | 270 / 402 | 416 / 613 |
| A -> SUM | 610 / 554 | 953 / 864 |
| B -> SUM | 628 / 570 | 974 / 886 |
| CIN -> SUM | 604 / 586 | 932 / 910 |
