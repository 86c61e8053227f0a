// Functional model of the ec_maj3_dom_2 footed domino majority gate, drive 2
// (two-finger output inverter; supply pins left out).
// CLK low: precharge, X is 0.  CLK high: evaluate; X rises when the majority of A, B, CIN is 1
// and then holds 1 until CLK falls, whatever the inputs do (the dynamic node cannot recharge
// during evaluate).
`timescale 1ns / 1ps
`celldefine
module ec_maj3_dom_2 (X, CLK, A, B, CIN);
    output X;
    input CLK, A, B, CIN;
    reg x_q;

    wire maj = (A & B) | (CIN & (A | B));
    always @(CLK or maj)
        if (!CLK)
            x_q = 1'b0;
        else if (maj)
            x_q = 1'b1;
    assign X = x_q;

    specify
        if ((!A&B&CIN)) (posedge CLK => (X : 1'b1)) = (0, 0);
        if ((!A&B&CIN)) (negedge CLK => (X : 1'b0)) = (0, 0);
        if ((A&!B&CIN)) (posedge CLK => (X : 1'b1)) = (0, 0);
        if ((A&!B&CIN)) (negedge CLK => (X : 1'b0)) = (0, 0);
        if ((A&B&!CIN)) (posedge CLK => (X : 1'b1)) = (0, 0);
        if ((A&B&!CIN)) (negedge CLK => (X : 1'b0)) = (0, 0);
        if ((A&B&CIN)) (posedge CLK => (X : 1'b1)) = (0, 0);
        if ((A&B&CIN)) (negedge CLK => (X : 1'b0)) = (0, 0);
        if ((CLK&!B&CIN)) (A +=> X) = (0, 0);
        if ((CLK&B&!CIN)) (A +=> X) = (0, 0);
        if ((CLK&!A&CIN)) (B +=> X) = (0, 0);
        if ((CLK&A&!CIN)) (B +=> X) = (0, 0);
        if ((CLK&!A&B)) (CIN +=> X) = (0, 0);
        if ((CLK&A&!B)) (CIN +=> X) = (0, 0);
        $setup(negedge A, posedge CLK, 0);
        $hold(posedge CLK, negedge A, 0);
        $setup(posedge A, negedge CLK, 0);
        $setup(negedge B, posedge CLK, 0);
        $hold(posedge CLK, negedge B, 0);
        $setup(posedge B, negedge CLK, 0);
        $setup(negedge CIN, posedge CLK, 0);
        $hold(posedge CLK, negedge CIN, 0);
        $setup(posedge CIN, negedge CLK, 0);
    endspecify
endmodule
`endcelldefine
