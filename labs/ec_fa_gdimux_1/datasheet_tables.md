# ec_fa_gdimux_1: datasheet tables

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
| delay A->COUT (ps) | 434.0 | 705.3 | +-15 % |
| delay A->SUM (ps) | 663.0 | 1104.4 | +-15 % |
| delay B->COUT (ps) | 376.2 | 633.0 | +-15 % |
| delay B->SUM (ps) | 433.6 | 753.2 | +-15 % |
| delay CIN->COUT (ps) | 340.4 | 545.3 | +-15 % |
| delay CIN->SUM (ps) | 456.3 | 723.1 | +-15 % |

## Liberty arcs
Worst delay over conditions (`when`) at input slew 0.122 ns, load 8.8 fF:

| arc | tt_025C_1v80 rise / fall (ps) | ss_100C_1v60 rise / fall (ps) |
|---|---|---|
| A -> COUT | 439 / 907 | 683 / 3409 |
| B -> COUT | 359 / 815 | 557 / 3270 |
| CIN -> COUT | 305 / 358 | 464 / 550 |
| A -> SUM | 965 / 663 | 3065 / 1069 |
| B -> SUM | 873 / 568 | 2926 / 927 |
| CIN -> SUM | 495 / 482 | 760 / 785 |
