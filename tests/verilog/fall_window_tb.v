// Domino model with an input falling just after CLK rises

`timescale 1ns / 1ps

// The run defines OFFSET, the time in ns from CLK's rise to the fall of
// the first input, and DAO21 for icdot_dao21_1 instead of icdot_dor4_1.
// The testbench prints Z just before CLK falls.
module fall_window_tb;

    reg  clock;
    reg  first;
    wire z;

`ifdef DAO21
    icdot_dao21_1 dut (.CLK(clock), .A1(first), .A2(1'b1), .B1(1'b0), .Z(z));
`else
    icdot_dor4_1 dut (.CLK(clock), .A(first), .B(1'b0), .C(1'b0), .D(1'b0), .Z(z));
`endif

    initial begin
        $timeformat(-9, 3, " ns", 0);
        clock = 1'b0;
        first = 1'b0;
        #1 clock = 1'b1;
        #2 clock = 1'b0;
        #1 first = 1'b1;
        #2 clock = 1'b1;
        #(`OFFSET) first = 1'b0;
        #(3 - `OFFSET - 0.01);
        $display("ZEND %b", z);
        #0.01 clock = 1'b0;
        #1 $display("DONE");
        $finish;
    end

endmodule
