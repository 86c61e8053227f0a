// Functional model of the ec_fa_gdimux_1 full adder (supply pins left out).
`timescale 1ns / 1ps
`celldefine
module ec_fa_gdimux_1 (COUT, SUM, A, B, CIN);
    output COUT, SUM;
    input A, B, CIN;

    assign SUM = A ^ B ^ CIN;
    assign COUT = (A & B) | (CIN & (A | B));

    specify
        (A *> SUM) = 0;
        (B *> SUM) = 0;
        (CIN *> SUM) = 0;
        (A *> COUT) = 0;
        (B *> COUT) = 0;
        (CIN *> COUT) = 0;
    endspecify
endmodule
`endcelldefine
