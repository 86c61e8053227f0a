# ec_fa_tga_1: datasheet tables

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
| delay A->COUT (ps) | 679.7 | 1049.8 | +-15 % |
| delay A->SUM (ps) | 458.6 | 772.1 | +-15 % |
| delay B->COUT (ps) | 624.3 | 968.8 | +-15 % |
| delay B->SUM (ps) | 537.1 | 897.7 | +-15 % |
| delay CIN->COUT (ps) | 399.5 | 663.3 | +-15 % |
| delay CIN->SUM (ps) | 458.7 | 696.5 | +-15 % |

## Liberty arcs
Worst delay over conditions (`when`) at input slew 0.122 ns, load 8.8 fF:

| arc | tt_025C_1v80 rise / fall (ps) | ss_100C_1v60 rise / fall (ps) |
|---|---|---|
| A -> COUT | 513 / 568 | 813 / 935 |
| B -> COUT | 471 / 434 | 739 / 671 |
| CIN -> COUT | 306 / 347 | 467 / 545 |
| A -> SUM | 601 / 583 | 933 / 922 |
| B -> SUM | 487 / 420 | 733 / 694 |
| CIN -> SUM | 304 / 336 | 468 / 534 |
