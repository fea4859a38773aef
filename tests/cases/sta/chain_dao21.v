// Launch, domino AND-OR and capture chain

module chain (clk, dclk, d, q);
    input  clk;
    input  dclk;
    input  d;
    output q;

    wire a1;
    wire z;
    wire launch_qn;
    wire capture_qn;

    icdot_dfxtp_1 launch (.CLK(clk), .D(d), .Q(a1), .QN(launch_qn));
    icdot_dao21_1 gate (.CLK(dclk), .A1(a1), .A2(1'b1), .B1(1'b0), .Z(z));
    icdot_dfxtp_1 capture (.CLK(clk), .D(z), .Q(q), .QN(capture_qn));
endmodule
