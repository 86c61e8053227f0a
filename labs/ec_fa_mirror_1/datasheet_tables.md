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
| delay A->COUT (ps) | 452.7 | 702.4 | +-15 % |
| delay A->SUM (ps) | 524.8 | 824.9 | +-15 % |
| delay B->COUT (ps) | 448.6 | 695.0 | +-15 % |
| delay B->SUM (ps) | 465.9 | 759.4 | +-15 % |
| delay CIN->COUT (ps) | 439.2 | 691.0 | +-15 % |
| delay CIN->SUM (ps) | 595.4 | 919.7 | +-15 % |

## Liberty arcs
Worst delay over conditions (`when`) at input slew 0.122 ns, load 8.8 fF:

| arc | tt_025C_1v80 rise / fall (ps) | ss_100C_1v60 rise / fall (ps) |
|---|---|---|
| A -> COUT | 306 / 399 | 471 / 613 |
| B -> COUT | 308 / 408 | 480 / 622 |
| CIN -> COUT | 304 / 383 | 463 / 583 |
| A -> SUM | 539 / 478 | 834 / 742 |
| B -> SUM | 552 / 494 | 854 / 765 |
| CIN -> SUM | 528 / 510 | 809 / 788 |
