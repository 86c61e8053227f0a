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
        if ((CIN&!P0&G0&!P1&!G1&P2&!G2&P3&!G3)) (posedge CLK => (C1 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&!P1&!G1&P2&!G2&P3&!G3)) (negedge CLK => (C1 : 1'b0)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&!G2&P3&!G3)) (posedge CLK => (C1 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&!G2&P3&!G3)) (negedge CLK => (C1 : 1'b0)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&!P3&!G3)) (posedge CLK => (C1 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&!P3&!G3)) (negedge CLK => (C1 : 1'b0)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&!P3&G3)) (posedge CLK => (C1 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&!P3&G3)) (negedge CLK => (C1 : 1'b0)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&P3&!G3)) (posedge CLK => (C1 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&P3&!G3)) (negedge CLK => (C1 : 1'b0)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&P2&!G2&P3&!G3)) (posedge CLK => (C1 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&P2&!G2&P3&!G3)) (negedge CLK => (C1 : 1'b0)) = (0, 0);
        if ((CIN&!P0&G0&P1&!G1&P2&!G2&P3&!G3)) (posedge CLK => (C1 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&P1&!G1&P2&!G2&P3&!G3)) (negedge CLK => (C1 : 1'b0)) = (0, 0);
        if ((CIN&P0&!G0&P1&!G1&P2&!G2&P3&!G3)) (posedge CLK => (C1 : 1'b1)) = (0, 0);
        if ((CIN&P0&!G0&P1&!G1&P2&!G2&P3&!G3)) (negedge CLK => (C1 : 1'b0)) = (0, 0);
        if ((CLK&P0&!G0&P1&!G1&P2&!G2&P3&!G3)) (CIN +=> C1) = (0, 0);
        if ((CLK&CIN&!G0&P1&!G1&P2&!G2&P3&!G3)) (P0 +=> C1) = (0, 0);
        if ((CLK&CIN&!P0&P1&!G1&P2&!G2&P3&!G3)) (G0 +=> C1) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&!G2&P3&!G3)) (posedge CLK => (C2 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&!G2&P3&!G3)) (negedge CLK => (C2 : 1'b0)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&!P3&!G3)) (posedge CLK => (C2 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&!P3&!G3)) (negedge CLK => (C2 : 1'b0)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&!P3&G3)) (posedge CLK => (C2 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&!P3&G3)) (negedge CLK => (C2 : 1'b0)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&P3&!G3)) (posedge CLK => (C2 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&P3&!G3)) (negedge CLK => (C2 : 1'b0)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&P2&!G2&P3&!G3)) (posedge CLK => (C2 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&P2&!G2&P3&!G3)) (negedge CLK => (C2 : 1'b0)) = (0, 0);
        if ((CIN&!P0&G0&P1&!G1&P2&!G2&P3&!G3)) (posedge CLK => (C2 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&P1&!G1&P2&!G2&P3&!G3)) (negedge CLK => (C2 : 1'b0)) = (0, 0);
        if ((CIN&P0&!G0&P1&!G1&P2&!G2&P3&!G3)) (posedge CLK => (C2 : 1'b1)) = (0, 0);
        if ((CIN&P0&!G0&P1&!G1&P2&!G2&P3&!G3)) (negedge CLK => (C2 : 1'b0)) = (0, 0);
        if ((CLK&P0&!G0&P1&!G1&P2&!G2&P3&!G3)) (CIN +=> C2) = (0, 0);
        if ((CLK&CIN&!G0&P1&!G1&P2&!G2&P3&!G3)) (P0 +=> C2) = (0, 0);
        if ((CLK&CIN&!P0&P1&!G1&P2&!G2&P3&!G3)) (G0 +=> C2) = (0, 0);
        if ((CLK&CIN&!P0&G0&!G1&P2&!G2&P3&!G3)) (P1 +=> C2) = (0, 0);
        if ((CLK&CIN&!P0&G0&!P1&P2&!G2&P3&!G3)) (G1 +=> C2) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&!P3&!G3)) (posedge CLK => (C3 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&!P3&!G3)) (negedge CLK => (C3 : 1'b0)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&!P3&G3)) (posedge CLK => (C3 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&!P3&G3)) (negedge CLK => (C3 : 1'b0)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&P3&!G3)) (posedge CLK => (C3 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&P3&!G3)) (negedge CLK => (C3 : 1'b0)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&P2&!G2&P3&!G3)) (posedge CLK => (C3 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&P2&!G2&P3&!G3)) (negedge CLK => (C3 : 1'b0)) = (0, 0);
        if ((CIN&!P0&G0&P1&!G1&P2&!G2&P3&!G3)) (posedge CLK => (C3 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&P1&!G1&P2&!G2&P3&!G3)) (negedge CLK => (C3 : 1'b0)) = (0, 0);
        if ((CIN&P0&!G0&P1&!G1&P2&!G2&P3&!G3)) (posedge CLK => (C3 : 1'b1)) = (0, 0);
        if ((CIN&P0&!G0&P1&!G1&P2&!G2&P3&!G3)) (negedge CLK => (C3 : 1'b0)) = (0, 0);
        if ((CLK&P0&!G0&P1&!G1&P2&!G2&P3&!G3)) (CIN +=> C3) = (0, 0);
        if ((CLK&CIN&!G0&P1&!G1&P2&!G2&P3&!G3)) (P0 +=> C3) = (0, 0);
        if ((CLK&CIN&!P0&P1&!G1&P2&!G2&P3&!G3)) (G0 +=> C3) = (0, 0);
        if ((CLK&CIN&!P0&G0&!G1&P2&!G2&P3&!G3)) (P1 +=> C3) = (0, 0);
        if ((CLK&CIN&!P0&G0&!P1&P2&!G2&P3&!G3)) (G1 +=> C3) = (0, 0);
        if ((CLK&CIN&!P0&G0&!P1&G1&!G2&P3&!G3)) (P2 +=> C3) = (0, 0);
        if ((CLK&CIN&!P0&G0&!P1&G1&!P2&P3&!G3)) (G2 +=> C3) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&!P3&G3)) (posedge CLK => (C4 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&!P3&G3)) (negedge CLK => (C4 : 1'b0)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&P3&!G3)) (posedge CLK => (C4 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&!P2&G2&P3&!G3)) (negedge CLK => (C4 : 1'b0)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&P2&!G2&P3&!G3)) (posedge CLK => (C4 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&!P1&G1&P2&!G2&P3&!G3)) (negedge CLK => (C4 : 1'b0)) = (0, 0);
        if ((CIN&!P0&G0&P1&!G1&P2&!G2&P3&!G3)) (posedge CLK => (C4 : 1'b1)) = (0, 0);
        if ((CIN&!P0&G0&P1&!G1&P2&!G2&P3&!G3)) (negedge CLK => (C4 : 1'b0)) = (0, 0);
        if ((CIN&P0&!G0&P1&!G1&P2&!G2&P3&!G3)) (posedge CLK => (C4 : 1'b1)) = (0, 0);
        if ((CIN&P0&!G0&P1&!G1&P2&!G2&P3&!G3)) (negedge CLK => (C4 : 1'b0)) = (0, 0);
        if ((CLK&P0&!G0&P1&!G1&P2&!G2&P3&!G3)) (CIN +=> C4) = (0, 0);
        if ((CLK&CIN&!G0&P1&!G1&P2&!G2&P3&!G3)) (P0 +=> C4) = (0, 0);
        if ((CLK&CIN&!P0&P1&!G1&P2&!G2&P3&!G3)) (G0 +=> C4) = (0, 0);
        if ((CLK&CIN&!P0&G0&!G1&P2&!G2&P3&!G3)) (P1 +=> C4) = (0, 0);
        if ((CLK&CIN&!P0&G0&!P1&P2&!G2&P3&!G3)) (G1 +=> C4) = (0, 0);
        if ((CLK&CIN&!P0&G0&!P1&G1&!G2&P3&!G3)) (P2 +=> C4) = (0, 0);
        if ((CLK&CIN&!P0&G0&!P1&G1&!P2&P3&!G3)) (G2 +=> C4) = (0, 0);
        if ((CLK&CIN&!P0&G0&!P1&G1&!P2&G2&!G3)) (P3 +=> C4) = (0, 0);
        if ((CLK&CIN&!P0&G0&!P1&G1&!P2&G2&!P3)) (G3 +=> C4) = (0, 0);
        $setup(negedge CIN, posedge CLK, 0);
        $hold(posedge CLK, negedge CIN, 0);
        $setup(posedge CIN, negedge CLK, 0);
        $setup(negedge P0, posedge CLK, 0);
        $hold(posedge CLK, negedge P0, 0);
        $setup(posedge P0, negedge CLK, 0);
        $setup(negedge G0, posedge CLK, 0);
        $hold(posedge CLK, negedge G0, 0);
        $setup(posedge G0, negedge CLK, 0);
        $setup(negedge P1, posedge CLK, 0);
        $hold(posedge CLK, negedge P1, 0);
        $setup(posedge P1, negedge CLK, 0);
        $setup(negedge G1, posedge CLK, 0);
        $hold(posedge CLK, negedge G1, 0);
        $setup(posedge G1, negedge CLK, 0);
        $setup(negedge P2, posedge CLK, 0);
        $hold(posedge CLK, negedge P2, 0);
        $setup(posedge P2, negedge CLK, 0);
        $setup(negedge G2, posedge CLK, 0);
        $hold(posedge CLK, negedge G2, 0);
        $setup(posedge G2, negedge CLK, 0);
        $setup(negedge P3, posedge CLK, 0);
        $hold(posedge CLK, negedge P3, 0);
        $setup(posedge P3, negedge CLK, 0);
        $setup(negedge G3, posedge CLK, 0);
        $hold(posedge CLK, negedge G3, 0);
        $setup(posedge G3, negedge CLK, 0);
    endspecify
endmodule
`endcelldefine
