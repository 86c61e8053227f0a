// Functional model of the ec_mux2_gdi_1 2:1 multiplexer (supply pins left out).
`timescale 1ns / 1ps
`celldefine
module ec_mux2_gdi_1 (X, A0, A1, S);
    output X;
    input A0, A1, S;

    assign X = S ? A1 : A0;

    specify
        if ((!A1&!S)) (A0 +=> X) = (0, 0);
        if ((A1&!S)) (A0 +=> X) = (0, 0);
        if ((!A0&S)) (A1 +=> X) = (0, 0);
        if ((A0&S)) (A1 +=> X) = (0, 0);
        if ((!A0&A1)) (S +=> X) = (0, 0);
        if ((A0&!A1)) (S -=> X) = (0, 0);
    endspecify
endmodule
`endcelldefine
