# ec_fa_hyb_1: datasheet tables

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
| delay A->COUT (ps) | 490.4 | 762.1 | +-15 % |
| delay A->SUM (ps) | 770.9 | 1242.4 | +-15 % |
| delay B->COUT (ps) | 474.0 | 744.1 | +-15 % |
| delay B->SUM (ps) | 663.9 | 1073.6 | +-15 % |
| delay CIN->COUT (ps) | 515.9 | 824.2 | +-15 % |
| delay CIN->SUM (ps) | 815.2 | 2077.5 | +-15 % |

## Liberty arcs
Worst delay over conditions (`when`) at input slew 0.122 ns, load 8.8 fF:

| arc | tt_025C_1v80 rise / fall (ps) | ss_100C_1v60 rise / fall (ps) |
|---|---|---|
| A -> COUT | 311 / 416 | 482 / 642 |
| B -> COUT | 313 / 434 | 489 / 661 |
| CIN -> COUT | 309 / 405 | 472 / 619 |
| A -> SUM | 685 / 634 | 1947 / 1001 |
| B -> SUM | 707 / 592 | 2009 / 938 |
| CIN -> SUM | 547 / 512 | 1007 / 805 |
