// Functional model of the ec_or8_dom_1 footed domino eight-input OR (supply pins left out).
// CLK low: precharge, X is 0.  CLK high: evaluate; X rises when any of A..H is 1 and then holds 1
// until CLK falls, whatever the inputs do (the dynamic node cannot recharge during evaluate).
`timescale 1ns / 1ps
`celldefine
module ec_or8_dom_1 (X, CLK, A, B, C, D, E, F, G, H);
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
        (CLK => X) = 0;
        (A => X) = 0;
        (B => X) = 0;
        (C => X) = 0;
        (D => X) = 0;
        (E => X) = 0;
        (F => X) = 0;
        (G => X) = 0;
        (H => X) = 0;
    endspecify
endmodule
`endcelldefine
