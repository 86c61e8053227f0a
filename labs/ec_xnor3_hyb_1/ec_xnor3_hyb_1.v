// Functional model of the ec_xnor3_hyb_1 three-input XNOR (supply pins left out).
`timescale 1ns / 1ps
`celldefine
module ec_xnor3_hyb_1 (X, A, B, C);
    output X;
    input A, B, C;

    assign X = ~(A ^ B ^ C);

    specify
        if ((!B&!C)) (A -=> X) = (0, 0);
        if ((!B&C)) (A +=> X) = (0, 0);
        if ((B&!C)) (A +=> X) = (0, 0);
        if ((B&C)) (A -=> X) = (0, 0);
        if ((!A&!C)) (B -=> X) = (0, 0);
        if ((!A&C)) (B +=> X) = (0, 0);
        if ((A&!C)) (B +=> X) = (0, 0);
        if ((A&C)) (B -=> X) = (0, 0);
        if ((!A&!B)) (C -=> X) = (0, 0);
        if ((!A&B)) (C +=> X) = (0, 0);
        if ((A&!B)) (C +=> X) = (0, 0);
        if ((A&B)) (C -=> X) = (0, 0);
    endspecify
endmodule
`endcelldefine
