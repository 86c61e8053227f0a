# ec_fa_mirror_1: datasheet tables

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
| delay A->COUT (ps) | 451.4 | 700.6 | +-15 % |
| delay A->SUM (ps) | 525.6 | 826.9 | +-15 % |
| delay B->COUT (ps) | 447.8 | 694.5 | +-15 % |
| delay B->SUM (ps) | 467.8 | 762.6 | +-15 % |
| delay CIN->COUT (ps) | 441.1 | 693.4 | +-15 % |
| delay CIN->SUM (ps) | 599.8 | 925.3 | +-15 % |

## Liberty arcs
Worst delay over conditions (`when`) at input slew 0.122 ns, load 8.8 fF:

| arc | tt_025C_1v80 rise / fall (ps) | ss_100C_1v60 rise / fall (ps) |
|---|---|---|
| A -> COUT | 306 / 399 | 471 / 613 |
| B -> COUT | 308 / 410 | 480 / 625 |
| CIN -> COUT | 305 / 385 | 464 / 586 |
| A -> SUM | 540 / 479 | 835 / 745 |
| B -> SUM | 556 / 497 | 858 / 770 |
| CIN -> SUM | 532 / 513 | 815 / 794 |
