# ec_xor3_ddom_1: datasheet tables

The tables of [datasheet.md](datasheet.md) in full, generated with it by `ecdora datasheets`; do not
edit by hand.

## Truth table
| CLK | A | AN | B | BN | CIN | CINN | X | XN |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 1 | 0 | 1 | 0 | 1 | 0 | 0 |
| 0 | 0 | 1 | 0 | 1 | 1 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 | 0 | 0 | 1 | 0 | 0 |
| 0 | 0 | 1 | 1 | 0 | 1 | 0 | 0 | 0 |
| 0 | 1 | 0 | 0 | 1 | 0 | 1 | 0 | 0 |
| 0 | 1 | 0 | 0 | 1 | 1 | 0 | 0 | 0 |
| 0 | 1 | 0 | 1 | 0 | 0 | 1 | 0 | 0 |
| 0 | 1 | 0 | 1 | 0 | 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 | 1 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 0 | 1 | 1 | 0 | 1 | 0 |
| 1 | 0 | 1 | 1 | 0 | 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 1 | 0 | 1 | 0 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 0 | 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 0 | 1 | 0 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 1 | 0 | 1 | 0 | 1 | 0 |

## Bench arcs
Cascaded bench (sign-off), the delay of each arc:

| figure | tt | ss | band (must stay in) |
|---|---|---|---|
| delay B->X (ps) | 413.7 | 679.2 | +-15 % |
| delay B->XN (ps) | 428.3 | 696.4 | +-15 % |
| delay BN->X (ps) | 428.1 | 696.0 | +-15 % |
| delay BN->XN (ps) | 430.1 | 700.0 | +-15 % |
| delay CLK->X (ps) | 418.9 | 678.2 | +-15 % |
| delay CLK->XN (ps) | 415.1 | 665.4 | +-15 % |

## Liberty arcs
Worst delay over conditions (`when`) at input slew 0.122 ns, load 8.8 fF:

| arc | tt_025C_1v80 rise / fall (ps) | ss_100C_1v60 rise / fall (ps) |
|---|---|---|
| CLK -> X | 498 / 333 | 797 / 527 |
| A -> X | 382 / - | 591 / - |
| AN -> X | 379 / - | 587 / - |
| B -> X | 439 / - | 693 / - |
| BN -> X | 456 / - | 712 / - |
| CIN -> X | 480 / - | 766 / - |
| CINN -> X | 495 / - | 786 / - |
| CLK -> XN | 495 / 342 | 796 / 542 |
| A -> XN | 388 / - | 600 / - |
| AN -> XN | 386 / - | 597 / - |
| B -> XN | 457 / - | 717 / - |
| BN -> XN | 460 / - | 722 / - |
| CIN -> XN | 488 / - | 779 / - |
| CINN -> XN | 491 / - | 786 / - |

## Liberty constraints
Clocked: CLK -> output rise is the evaluate edge, fall the precharge edge; a data input -> output
has the evaluate edge only. Constraints against CLK (ps; see the Liberty header for how they are
measured):

| input | tt_025C_1v80 setup_rising (fall) | tt_025C_1v80 hold_rising (fall) | tt_025C_1v80 setup_falling (rise) | ss_100C_1v60 setup_rising (fall) | ss_100C_1v60 hold_rising (fall) | ss_100C_1v60 setup_falling (rise) |
|---|---|---|---|---|---|---|
| A | -341 | 409 | 406 | -550 | 656 | 606 |
| AN | -350 | 406 | 406 | -562 | 656 | 606 |
| B | -312 | 369 | 484 | -506 | 609 | 759 |
| BN | -322 | 378 | 488 | -516 | 612 | 762 |
| CIN | -291 | 350 | 516 | -475 | 578 | 819 |
| CINN | -294 | 347 | 525 | -478 | 572 | 831 |
