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
        if ((!B&CIN)) (A +=> COUT) = (0, 0);
        if ((B&!CIN)) (A +=> COUT) = (0, 0);
        if ((!A&CIN)) (B +=> COUT) = (0, 0);
        if ((A&!CIN)) (B +=> COUT) = (0, 0);
        if ((!A&B)) (CIN +=> COUT) = (0, 0);
        if ((A&!B)) (CIN +=> COUT) = (0, 0);
        if ((!B&!CIN)) (A +=> SUM) = (0, 0);
        if ((!B&CIN)) (A -=> SUM) = (0, 0);
        if ((B&!CIN)) (A -=> SUM) = (0, 0);
        if ((B&CIN)) (A +=> SUM) = (0, 0);
        if ((!A&!CIN)) (B +=> SUM) = (0, 0);
        if ((!A&CIN)) (B -=> SUM) = (0, 0);
        if ((A&!CIN)) (B -=> SUM) = (0, 0);
        if ((A&CIN)) (B +=> SUM) = (0, 0);
        if ((!A&!B)) (CIN +=> SUM) = (0, 0);
        if ((!A&B)) (CIN -=> SUM) = (0, 0);
        if ((A&!B)) (CIN -=> SUM) = (0, 0);
        if ((A&B)) (CIN +=> SUM) = (0, 0);
    endspecify
endmodule
`endcelldefine
