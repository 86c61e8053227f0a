// Functional model of the ec_xor3_ddom_1 dual-rail footed domino XOR3/XNOR3 (supply pins left out).
// Inputs are dual-rail: A/AN, B/BN, CIN/CINN; both rails are 0 while CLK is low and one of them
// rises during evaluate. CLK low: precharge, X = XN = 0. CLK high: evaluate; X rises when its
// nfet network conducts, XN when its own does, and each holds 1 until CLK falls whatever the inputs
// do (a dynamic node cannot recharge during evaluate). The networks' functions are given on every
// rail combination; on dual-rail codes they are A ^ B ^ CIN and its complement.
`timescale 1ns / 1ps
`celldefine
module ec_xor3_ddom_1 (X, XN, CLK, A, AN, B, BN, CIN, CINN);
    output X, XN;
    input CLK, A, AN, B, BN, CIN, CINN;
    reg x_q, xn_q;

    wire ns0 = (B & CIN) | (BN & CINN);      // node NS0 grounded: B == CIN
    wire ns1 = (B & CINN) | (BN & CIN);      // node NS1 grounded: B != CIN
    wire x_on = (A & ns0) | (AN & ns1);
    wire xn_on = (A & ns1) | (AN & ns0);
    always @(CLK or x_on or xn_on)
        if (!CLK) begin
            x_q = 1'b0;
            xn_q = 1'b0;
        end else begin
            if (x_on) x_q = 1'b1;
            if (xn_on) xn_q = 1'b1;
        end
    assign X = x_q;
    assign XN = xn_q;

    specify
        (CLK => X) = 0;
        (A => X) = 0;
        (AN => X) = 0;
        (B => X) = 0;
        (BN => X) = 0;
        (CIN => X) = 0;
        (CINN => X) = 0;
        (CLK => XN) = 0;
        (A => XN) = 0;
        (AN => XN) = 0;
        (B => XN) = 0;
        (BN => XN) = 0;
        (CIN => XN) = 0;
        (CINN => XN) = 0;
    endspecify
endmodule
`endcelldefine
