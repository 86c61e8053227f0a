# ec_maj3_dom_2: datasheet tables

The tables of [datasheet.md](datasheet.md) in full, generated with it by `ecdora datasheets`; do not
edit by hand.

## Truth table
| CLK | A | B | CIN | X |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 0 | 1 | 0 |
| 0 | 0 | 1 | 0 | 0 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 0 | 0 |
| 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 | 0 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 0 |
| 1 | 0 | 1 | 1 | 1 |
| 1 | 1 | 0 | 0 | 0 |
| 1 | 1 | 0 | 1 | 1 |
| 1 | 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

## Bench arcs
Cascaded bench (sign-off), the delay of each arc:

| figure | tt | ss | band (must stay in) |
|---|---|---|---|
| delay A->X (ps) | 405.9 | 827.1 | +-15 % |
| delay B->X (ps) | 416.5 | 853.3 | +-15 % |
| delay CLK->X (ps) | 420.8 | 838.1 | +-15 % |

## Liberty arcs
Worst delay over conditions (`when`) at input slew 0.122 ns, load 8.8 fF:

| arc | tt_025C_1v80 rise / fall (ps) | ss_100C_1v60 rise / fall (ps) |
|---|---|---|
| CLK -> X | 486 / 294 | 959 / 412 |
| A -> X | 451 / - | 888 / - |
| B -> X | 467 / - | 921 / - |
| CIN -> X | 451 / - | 882 / - |

## Liberty constraints
Clocked: CLK -> output rise is the evaluate edge, fall the precharge edge; a data input -> output
has the evaluate edge only. Constraints against CLK (ps; see the Liberty header for how they are
measured):

| input | tt_025C_1v80 setup_rising (fall) | tt_025C_1v80 hold_rising (fall) | tt_025C_1v80 setup_falling (rise) | ss_100C_1v60 setup_rising (fall) | ss_100C_1v60 hold_rising (fall) | ss_100C_1v60 setup_falling (rise) |
|---|---|---|---|---|---|---|
| A | -369 | 431 | 456 | -728 | 856 | 903 |
| B | -356 | 444 | 469 | -706 | 875 | 934 |
| CIN | -403 | 469 | 456 | -784 | 909 | 897 |
