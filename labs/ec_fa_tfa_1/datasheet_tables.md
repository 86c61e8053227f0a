# ec_fa_tfa_1: datasheet tables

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
| delay A->COUT (ps) | 559.6 | 940.1 | +-15 % |
| delay A->SUM (ps) | 678.3 | 1136.5 | +-15 % |
| delay B->COUT (ps) | 699.0 | 1254.8 | +-15 % |
| delay B->SUM (ps) | 559.4 | 931.8 | +-15 % |
| delay CIN->COUT (ps) | 612.1 | 1074.2 | +-15 % |
| delay CIN->SUM (ps) | 307.4 | 505.1 | +-15 % |

## Liberty arcs
Worst delay over conditions (`when`) at input slew 0.122 ns, load 8.8 fF:

| arc | tt_025C_1v80 rise / fall (ps) | ss_100C_1v60 rise / fall (ps) |
|---|---|---|
| A -> COUT | 539 / 508 | 876 / 793 |
| B -> COUT | 493 / 503 | 792 / 798 |
| CIN -> COUT | 340 / 332 | 533 / 531 |
| A -> SUM | 524 / 604 | 852 / 983 |
| B -> SUM | 478 / 561 | 768 / 902 |
| CIN -> SUM | 307 / 297 | 471 / 457 |
