// Functional model of the ec_xor2_gdi_1 two-input XOR (supply pins left out).
`timescale 1ns / 1ps
`celldefine
module ec_xor2_gdi_1 (X, A, B);
    output X;
    input A, B;

    assign X = A ^ B;

    specify
        if ((!B)) (A +=> X) = (0, 0);
        if ((B)) (A -=> X) = (0, 0);
        if ((!A)) (B +=> X) = (0, 0);
        if ((A)) (B -=> X) = (0, 0);
    endspecify
endmodule
`endcelldefine
