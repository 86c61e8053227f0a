// Functional model of the ec_and4_ttn_1 noise-tolerant footed domino AND4 (supply pins left out).
// CLK low: precharge, X is 0.  CLK high: evaluate; X rises when A, B, C and D are all 1 and then
// holds 1 until CLK falls, whatever the inputs do (the dynamic node cannot recharge during
// evaluate).  The noise-tolerance device changes no logic value.
`timescale 1ns / 1ps
`celldefine
module ec_and4_ttn_1 (X, CLK, A, B, C, D);
    output X;
    input CLK, A, B, C, D;
    reg x_q;

    wire all4 = A & B & C & D;
    always @(CLK or all4)
        if (!CLK)
            x_q = 1'b0;
        else if (all4)
            x_q = 1'b1;
    assign X = x_q;

    specify
        (CLK => X) = 0;
        (A => X) = 0;
        (B => X) = 0;
        (C => X) = 0;
        (D => X) = 0;
    endspecify
endmodule
`endcelldefine
