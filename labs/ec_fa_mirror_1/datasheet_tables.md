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
| delay A->COUT (ps) | 450.1 | 698.8 | +-15 % |
| delay A->SUM (ps) | 523.2 | 823.6 | +-15 % |
| delay B->COUT (ps) | 447.1 | 692.8 | +-15 % |
| delay B->SUM (ps) | 465.3 | 758.3 | +-15 % |
| delay CIN->COUT (ps) | 440.2 | 692.4 | +-15 % |
| delay CIN->SUM (ps) | 596.5 | 921.0 | +-15 % |

## Liberty arcs
Worst delay over conditions (`when`) at input slew 0.122 ns, load 8.8 fF:

| arc | tt_025C_1v80 rise / fall (ps) | ss_100C_1v60 rise / fall (ps) |
|---|---|---|
| A -> COUT | 306 / 399 | 471 / 613 |
| B -> COUT | 308 / 410 | 480 / 625 |
| CIN -> COUT | 305 / 385 | 464 / 586 |
| A -> SUM | 537 / 477 | 832 / 741 |
| B -> SUM | 554 / 495 | 854 / 766 |
| CIN -> SUM | 530 / 511 | 812 / 790 |
