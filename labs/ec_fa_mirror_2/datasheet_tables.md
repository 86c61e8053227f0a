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
| delay A->COUT (ps) | 351.1 | 555.6 | +-15 % |
| delay A->SUM (ps) | 589.8 | 936.0 | +-15 % |
| delay B->COUT (ps) | 347.8 | 551.8 | +-15 % |
| delay B->SUM (ps) | 520.3 | 845.6 | +-15 % |
| delay CIN->COUT (ps) | 442.2 | 695.6 | +-15 % |
| delay CIN->SUM (ps) | 639.4 | 1003.4 | +-15 % |

## Liberty arcs
Worst delay over conditions (`when`) at input slew 0.122 ns, load 8.8 fF:

| arc | tt_025C_1v80 rise / fall (ps) | ss_100C_1v60 rise / fall (ps) |
|---|---|---|
| A -> COUT | 272 / 418 | 426 / 642 |
| B -> COUT | 274 / 427 | 433 / 651 |
| CIN -> COUT | 270 / 402 | 416 / 613 |
| A -> SUM | 612 / 555 | 955 / 866 |
| B -> SUM | 630 / 572 | 976 / 889 |
| CIN -> SUM | 606 / 588 | 935 / 913 |
