// Functional model of the ec_fa_mirror_2 full adder (supply pins left out).
`timescale 1ns / 1ps
`celldefine
module ec_fa_mirror_2 (COUT, SUM, A, B, CIN);
    output COUT, SUM;
    input A, B, CIN;

    assign SUM = A ^ B ^ CIN;
    assign COUT = (A & B) | (CIN & (A | B));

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
