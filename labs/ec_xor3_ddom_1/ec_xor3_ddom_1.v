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
        if ((!A&AN&!B&BN&CIN&!CINN)) (posedge CLK => (X : 1'b1)) = (0, 0);
        if ((!A&AN&!B&BN&CIN&!CINN)) (negedge CLK => (X : 1'b0)) = (0, 0);
        if ((!A&AN&B&!BN&!CIN&CINN)) (posedge CLK => (X : 1'b1)) = (0, 0);
        if ((!A&AN&B&!BN&!CIN&CINN)) (negedge CLK => (X : 1'b0)) = (0, 0);
        if ((A&!AN&!B&BN&!CIN&CINN)) (posedge CLK => (X : 1'b1)) = (0, 0);
        if ((A&!AN&!B&BN&!CIN&CINN)) (negedge CLK => (X : 1'b0)) = (0, 0);
        if ((A&!AN&B&!BN&CIN&!CINN)) (posedge CLK => (X : 1'b1)) = (0, 0);
        if ((A&!AN&B&!BN&CIN&!CINN)) (negedge CLK => (X : 1'b0)) = (0, 0);
        if ((CLK&!AN&!B&BN&!CIN&CINN)) (A +=> X) = (0, 0);
        if ((CLK&!AN&B&!BN&CIN&!CINN)) (A +=> X) = (0, 0);
        if ((CLK&!A&!B&BN&CIN&!CINN)) (AN +=> X) = (0, 0);
        if ((CLK&!A&B&!BN&!CIN&CINN)) (AN +=> X) = (0, 0);
        if ((CLK&!A&AN&!BN&!CIN&CINN)) (B +=> X) = (0, 0);
        if ((CLK&A&!AN&!BN&CIN&!CINN)) (B +=> X) = (0, 0);
        if ((CLK&!A&AN&!B&CIN&!CINN)) (BN +=> X) = (0, 0);
        if ((CLK&A&!AN&!B&!CIN&CINN)) (BN +=> X) = (0, 0);
        if ((CLK&!A&AN&!B&BN&!CINN)) (CIN +=> X) = (0, 0);
        if ((CLK&A&!AN&B&!BN&!CINN)) (CIN +=> X) = (0, 0);
        if ((CLK&!A&AN&B&!BN&!CIN)) (CINN +=> X) = (0, 0);
        if ((CLK&A&!AN&!B&BN&!CIN)) (CINN +=> X) = (0, 0);
        if ((!A&AN&!B&BN&!CIN&CINN)) (posedge CLK => (XN : 1'b1)) = (0, 0);
        if ((!A&AN&!B&BN&!CIN&CINN)) (negedge CLK => (XN : 1'b0)) = (0, 0);
        if ((!A&AN&B&!BN&CIN&!CINN)) (posedge CLK => (XN : 1'b1)) = (0, 0);
        if ((!A&AN&B&!BN&CIN&!CINN)) (negedge CLK => (XN : 1'b0)) = (0, 0);
        if ((A&!AN&!B&BN&CIN&!CINN)) (posedge CLK => (XN : 1'b1)) = (0, 0);
        if ((A&!AN&!B&BN&CIN&!CINN)) (negedge CLK => (XN : 1'b0)) = (0, 0);
        if ((A&!AN&B&!BN&!CIN&CINN)) (posedge CLK => (XN : 1'b1)) = (0, 0);
        if ((A&!AN&B&!BN&!CIN&CINN)) (negedge CLK => (XN : 1'b0)) = (0, 0);
        if ((CLK&!AN&!B&BN&CIN&!CINN)) (A +=> XN) = (0, 0);
        if ((CLK&!AN&B&!BN&!CIN&CINN)) (A +=> XN) = (0, 0);
        if ((CLK&!A&!B&BN&!CIN&CINN)) (AN +=> XN) = (0, 0);
        if ((CLK&!A&B&!BN&CIN&!CINN)) (AN +=> XN) = (0, 0);
        if ((CLK&!A&AN&!BN&CIN&!CINN)) (B +=> XN) = (0, 0);
        if ((CLK&A&!AN&!BN&!CIN&CINN)) (B +=> XN) = (0, 0);
        if ((CLK&!A&AN&!B&!CIN&CINN)) (BN +=> XN) = (0, 0);
        if ((CLK&A&!AN&!B&CIN&!CINN)) (BN +=> XN) = (0, 0);
        if ((CLK&!A&AN&B&!BN&!CINN)) (CIN +=> XN) = (0, 0);
        if ((CLK&A&!AN&!B&BN&!CINN)) (CIN +=> XN) = (0, 0);
        if ((CLK&!A&AN&!B&BN&!CIN)) (CINN +=> XN) = (0, 0);
        if ((CLK&A&!AN&B&!BN&!CIN)) (CINN +=> XN) = (0, 0);
        $setup(negedge A, posedge CLK, 0);
        $hold(posedge CLK, negedge A, 0);
        $setup(posedge A, negedge CLK, 0);
        $setup(negedge AN, posedge CLK, 0);
        $hold(posedge CLK, negedge AN, 0);
        $setup(posedge AN, negedge CLK, 0);
        $setup(negedge B, posedge CLK, 0);
        $hold(posedge CLK, negedge B, 0);
        $setup(posedge B, negedge CLK, 0);
        $setup(negedge BN, posedge CLK, 0);
        $hold(posedge CLK, negedge BN, 0);
        $setup(posedge BN, negedge CLK, 0);
        $setup(negedge CIN, posedge CLK, 0);
        $hold(posedge CLK, negedge CIN, 0);
        $setup(posedge CIN, negedge CLK, 0);
        $setup(negedge CINN, posedge CLK, 0);
        $hold(posedge CLK, negedge CINN, 0);
        $setup(posedge CINN, negedge CLK, 0);
    endspecify
endmodule
`endcelldefine
