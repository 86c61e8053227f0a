# ec_and4_ttn_1: datasheet tables

The tables of [datasheet.md](datasheet.md) in full, generated with it by `ecdora datasheets`; do not
edit by hand.

## Truth table
| CLK | A | B | C | D | X |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 0 | 0 | 1 | 0 |
| 0 | 0 | 0 | 1 | 0 | 0 |
| 0 | 0 | 0 | 1 | 1 | 0 |
| 0 | 0 | 1 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 | 1 | 0 |
| 0 | 0 | 1 | 1 | 0 | 0 |
| 0 | 0 | 1 | 1 | 1 | 0 |
| 0 | 1 | 0 | 0 | 0 | 0 |
| 0 | 1 | 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 | 0 |
| 0 | 1 | 0 | 1 | 1 | 0 |
| 0 | 1 | 1 | 0 | 0 | 0 |
| 0 | 1 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 | 0 | 0 |
| 1 | 0 | 0 | 0 | 1 | 0 |
| 1 | 0 | 0 | 1 | 0 | 0 |
| 1 | 0 | 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 | 1 | 0 |
| 1 | 0 | 1 | 1 | 0 | 0 |
| 1 | 0 | 1 | 1 | 1 | 0 |
| 1 | 1 | 0 | 0 | 0 | 0 |
| 1 | 1 | 0 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 | 0 |
| 1 | 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 1 | 0 | 0 | 0 |
| 1 | 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 1 | 1 | 1 |

## Bench arcs
Cascaded bench (sign-off), the delay of each arc:

| figure | tt | ss | band (must stay in) |
|---|---|---|---|
| delay A->X (ps) | 414.5 | 688.3 | +-15 % |
| delay CLK->X (ps) | 358.1 | 591.9 | +-15 % |

## Liberty arcs
Worst delay over conditions (`when`) at input slew 0.122 ns, load 8.8 fF:

| arc | tt_025C_1v80 rise / fall (ps) | ss_100C_1v60 rise / fall (ps) |
|---|---|---|
| CLK -> X | 507 / 386 | 834 / 604 |
| A -> X | 500 / - | 778 / - |
| B -> X | 480 / - | 776 / - |
| C -> X | 492 / - | 803 / - |
| D -> X | 500 / - | 821 / - |

## Liberty constraints
Clocked: CLK -> output rise is the evaluate edge, fall the precharge edge; a data input -> output
has the evaluate edge only. Constraints against CLK (ps; see the Liberty header for how they are
measured):

| input | tt_025C_1v80 setup_rising (fall) | tt_025C_1v80 hold_rising (fall) | tt_025C_1v80 setup_falling (rise) | ss_100C_1v60 setup_rising (fall) | ss_100C_1v60 hold_rising (fall) | ss_100C_1v60 setup_falling (rise) |
|---|---|---|---|---|---|---|
| A | -319 | 388 | 578 | -525 | 650 | 894 |
| B | -300 | 366 | 559 | -497 | 622 | 891 |
| C | -284 | 350 | 572 | -478 | 603 | 919 |
| D | -272 | 338 | 581 | -459 | 588 | 934 |
