# ec_maj3_dom_1: datasheet tables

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
| delay A->X (ps) | 455.3 | 863.5 | +-15 % |
| delay B->X (ps) | 456.5 | 864.1 | +-15 % |
| delay CLK->X (ps) | 436.1 | 811.3 | +-15 % |

## Liberty arcs
Worst delay over conditions (`when`) at input slew 0.122 ns, load 8.8 fF:

| arc | tt_025C_1v80 rise / fall (ps) | ss_100C_1v60 rise / fall (ps) |
|---|---|---|
| CLK -> X | 544 / 345 | 1014 / 529 |
| A -> X | 518 / - | 949 / - |
| B -> X | 525 / - | 957 / - |
| CIN -> X | 521 / - | 952 / - |

## Liberty constraints
Clocked: CLK -> output rise is the evaluate edge, fall the precharge edge; a data input -> output
has the evaluate edge only. Constraints against CLK (ps; see the Liberty header for how they are
measured):

| input | tt_025C_1v80 setup_rising (fall) | tt_025C_1v80 hold_rising (fall) | tt_025C_1v80 setup_falling (rise) | ss_100C_1v60 setup_rising (fall) | ss_100C_1v60 hold_rising (fall) | ss_100C_1v60 setup_falling (rise) |
|---|---|---|---|---|---|---|
| A | -331 | 431 | 588 | -638 | 844 | 1053 |
| B | -316 | 438 | 597 | -616 | 838 | 1066 |
| CIN | -366 | 462 | 591 | -703 | 884 | 1056 |
