// Functional model of the ec_fa_tga_1 transmission-gate full adder (supply pins left out).
// It follows the cell's structure: H = A xor B selects the sum and carry multiplexers.
`timescale 1ns / 1ps
`celldefine
module ec_fa_tga_1 (COUT, SUM, A, B, CIN);
    output COUT, SUM;
    input A, B, CIN;
    wire H;

    assign H = A ^ B;
    assign SUM = H ^ CIN;
    assign COUT = H ? CIN : A;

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
