// Launch, domino and capture chain

module chain (clk, dclk, d, q);
    input  clk;
    input  dclk;
    input  d;
    output q;

    wire a;
    wire z;
    wire launch_qn;
    wire capture_qn;

    icdot_dfxtp_1 launch (.CLK(clk), .D(d), .Q(a), .QN(launch_qn));
    icdot_dor4_1 gate (.CLK(dclk), .A(a), .B(1'b0), .C(1'b0), .D(1'b0), .Z(z));
    icdot_dfxtp_1 capture (.CLK(clk), .D(z), .Q(q), .QN(capture_qn));
endmodule
