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
        if ((A&B&C&D)) (posedge CLK => (X : 1'b1)) = (0, 0);
        if ((A&B&C&D)) (negedge CLK => (X : 1'b0)) = (0, 0);
        if ((CLK&B&C&D)) (A +=> X) = (0, 0);
        if ((CLK&A&C&D)) (B +=> X) = (0, 0);
        if ((CLK&A&B&D)) (C +=> X) = (0, 0);
        if ((CLK&A&B&C)) (D +=> X) = (0, 0);
        $setup(negedge A, posedge CLK, 0);
        $hold(posedge CLK, negedge A, 0);
        $setup(posedge A, negedge CLK, 0);
        $setup(negedge B, posedge CLK, 0);
        $hold(posedge CLK, negedge B, 0);
        $setup(posedge B, negedge CLK, 0);
        $setup(negedge C, posedge CLK, 0);
        $hold(posedge CLK, negedge C, 0);
        $setup(posedge C, negedge CLK, 0);
        $setup(negedge D, posedge CLK, 0);
        $hold(posedge CLK, negedge D, 0);
        $setup(posedge D, negedge CLK, 0);
    endspecify
endmodule
`endcelldefine
