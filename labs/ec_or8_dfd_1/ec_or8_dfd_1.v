// Functional model of the ec_or8_dfd_1 diode-footed domino eight-input OR (supply pins left out).
// CLK low: precharge, X is 0.  CLK high: evaluate; X rises when any of A..H is 1 and then holds 1
// until CLK falls, whatever the inputs do (the dynamic node cannot recharge during evaluate).
`timescale 1ns / 1ps
`celldefine
module ec_or8_dfd_1 (X, CLK, A, B, C, D, E, F, G, H);
    output X;
    input CLK, A, B, C, D, E, F, G, H;
    reg x_q;

    wire any = A | B | C | D | E | F | G | H;
    always @(CLK or any)
        if (!CLK)
            x_q = 1'b0;
        else if (any)
            x_q = 1'b1;
    assign X = x_q;

    specify
        if ((!A&!B&!C&!D&!E&!F&!G&H)) (posedge CLK => (X : 1'b1)) = (0, 0);
        if ((!A&!B&!C&!D&!E&!F&!G&H)) (negedge CLK => (X : 1'b0)) = (0, 0);
        if ((!A&!B&!C&!D&!E&!F&G&!H)) (posedge CLK => (X : 1'b1)) = (0, 0);
        if ((!A&!B&!C&!D&!E&!F&G&!H)) (negedge CLK => (X : 1'b0)) = (0, 0);
        if ((!A&!B&!C&!D&!E&F&!G&!H)) (posedge CLK => (X : 1'b1)) = (0, 0);
        if ((!A&!B&!C&!D&!E&F&!G&!H)) (negedge CLK => (X : 1'b0)) = (0, 0);
        if ((!A&!B&!C&!D&E&!F&!G&!H)) (posedge CLK => (X : 1'b1)) = (0, 0);
        if ((!A&!B&!C&!D&E&!F&!G&!H)) (negedge CLK => (X : 1'b0)) = (0, 0);
        if ((!A&!B&!C&D&!E&!F&!G&!H)) (posedge CLK => (X : 1'b1)) = (0, 0);
        if ((!A&!B&!C&D&!E&!F&!G&!H)) (negedge CLK => (X : 1'b0)) = (0, 0);
        if ((!A&!B&C&!D&!E&!F&!G&!H)) (posedge CLK => (X : 1'b1)) = (0, 0);
        if ((!A&!B&C&!D&!E&!F&!G&!H)) (negedge CLK => (X : 1'b0)) = (0, 0);
        if ((!A&B&!C&!D&!E&!F&!G&!H)) (posedge CLK => (X : 1'b1)) = (0, 0);
        if ((!A&B&!C&!D&!E&!F&!G&!H)) (negedge CLK => (X : 1'b0)) = (0, 0);
        if ((A&!B&!C&!D&!E&!F&!G&!H)) (posedge CLK => (X : 1'b1)) = (0, 0);
        if ((A&!B&!C&!D&!E&!F&!G&!H)) (negedge CLK => (X : 1'b0)) = (0, 0);
        if ((A&B&C&D&E&F&G&H)) (posedge CLK => (X : 1'b1)) = (0, 0);
        if ((A&B&C&D&E&F&G&H)) (negedge CLK => (X : 1'b0)) = (0, 0);
        if ((CLK&!B&!C&!D&!E&!F&!G&!H)) (A +=> X) = (0, 0);
        if ((CLK&!A&!C&!D&!E&!F&!G&!H)) (B +=> X) = (0, 0);
        if ((CLK&!A&!B&!D&!E&!F&!G&!H)) (C +=> X) = (0, 0);
        if ((CLK&!A&!B&!C&!E&!F&!G&!H)) (D +=> X) = (0, 0);
        if ((CLK&!A&!B&!C&!D&!F&!G&!H)) (E +=> X) = (0, 0);
        if ((CLK&!A&!B&!C&!D&!E&!G&!H)) (F +=> X) = (0, 0);
        if ((CLK&!A&!B&!C&!D&!E&!F&!H)) (G +=> X) = (0, 0);
        if ((CLK&!A&!B&!C&!D&!E&!F&!G)) (H +=> X) = (0, 0);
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
        $setup(negedge E, posedge CLK, 0);
        $hold(posedge CLK, negedge E, 0);
        $setup(posedge E, negedge CLK, 0);
        $setup(negedge F, posedge CLK, 0);
        $hold(posedge CLK, negedge F, 0);
        $setup(posedge F, negedge CLK, 0);
        $setup(negedge G, posedge CLK, 0);
        $hold(posedge CLK, negedge G, 0);
        $setup(posedge G, negedge CLK, 0);
        $setup(negedge H, posedge CLK, 0);
        $hold(posedge CLK, negedge H, 0);
        $setup(posedge H, negedge CLK, 0);
    endspecify
endmodule
`endcelldefine
