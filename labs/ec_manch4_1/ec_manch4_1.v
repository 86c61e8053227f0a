// Functional model of the ec_manch4_1 four-bit Manchester carry chain in footed domino
// (supply pins left out). CLK low: precharge, C1..C4 are 0. CLK high: evaluate; Ck rises when
// its carry node conducts to a footer through the chain (CIN at the start, Gk-1 at its own
// node, propagates Pj in between), and holds 1 until CLK falls (the carry nodes cannot
// recharge during evaluate). On valid codes (Pk and Gk never both 1) Ck+1 = Gk | Pk & Ck, C0 = CIN.
`timescale 1ns / 1ps
`celldefine
module ec_manch4_1 (C1, C2, C3, C4, CLK, CIN, P0, G0, P1, G1, P2, G2, P3, G3);
    output C1, C2, C3, C4;
    input CLK, CIN, P0, G0, P1, G1, P2, G2, P3, G3;
    reg c1_q, c2_q, c3_q, c4_q;

    wire k1 = G0 | (CIN & P0) | (G1 & P1) | (G2 & P1 & P2) | (G3 & P1 & P2 & P3);
    wire k2 = G1 | (G0 & P1) | (G2 & P2) | (CIN & P0 & P1) | (G3 & P2 & P3);
    wire k3 = G2 | (G1 & P2) | (G3 & P3) | (G0 & P1 & P2) | (CIN & P0 & P1 & P2);
    wire k4 = G3 | (G2 & P3) | (G1 & P2 & P3) | (G0 & P1 & P2 & P3) | (CIN & P0 & P1 & P2 & P3);
    always @(CLK or k1 or k2 or k3 or k4)
        if (!CLK) begin
            c1_q = 1'b0; c2_q = 1'b0; c3_q = 1'b0; c4_q = 1'b0;
        end else begin
            if (k1) c1_q = 1'b1;
            if (k2) c2_q = 1'b1;
            if (k3) c3_q = 1'b1;
            if (k4) c4_q = 1'b1;
        end
    assign C1 = c1_q;
    assign C2 = c2_q;
    assign C3 = c3_q;
    assign C4 = c4_q;

    specify
        (CLK => C1) = 0; (CIN => C1) = 0; (P0 => C1) = 0; (G0 => C1) = 0; (P1 => C1) = 0; (G1 => C1) = 0;
        (P2 => C1) = 0; (G2 => C1) = 0; (P3 => C1) = 0; (G3 => C1) = 0;
        (CLK => C2) = 0; (CIN => C2) = 0; (P0 => C2) = 0; (G0 => C2) = 0; (P1 => C2) = 0; (G1 => C2) = 0;
        (P2 => C2) = 0; (G2 => C2) = 0; (P3 => C2) = 0; (G3 => C2) = 0;
        (CLK => C3) = 0; (CIN => C3) = 0; (P0 => C3) = 0; (G0 => C3) = 0; (P1 => C3) = 0; (G1 => C3) = 0;
        (P2 => C3) = 0; (G2 => C3) = 0; (P3 => C3) = 0; (G3 => C3) = 0;
        (CLK => C4) = 0; (CIN => C4) = 0; (P0 => C4) = 0; (G0 => C4) = 0; (P1 => C4) = 0; (G1 => C4) = 0;
        (P2 => C4) = 0; (G2 => C4) = 0; (P3 => C4) = 0; (G3 => C4) = 0;
    endspecify
endmodule
`endcelldefine
