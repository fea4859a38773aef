// DOR4 and clock inverter model test

`timescale 1ns / 1ps

`ifdef USE_POWER_PINS
`define POWER_PINS , .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd)
`else
`define POWER_PINS
`endif

module dor4_model_tb;

    reg        clock;
    reg  [3:0] inputs;
    wire       z;
    reg        inverter_in;
    wire       inverter_out;
    supply1    vpwr;
    supply0    vgnd;

    integer checks;
    integer failures;
    integer index;

    // inputs is {A, B, C, D}
    icdot_dor4_1 dut (
        .CLK(clock),
        .A(inputs[3]),
        .B(inputs[2]),
        .C(inputs[1]),
        .D(inputs[0]),
        .Z(z)
        `POWER_PINS
    );

    icdot_clkinv_2 inverter (
        .A(inverter_in),
        .Y(inverter_out)
        `POWER_PINS
    );

    task check;
        input [8*48-1:0] name;
        input            actual;
        input            expected;
        begin
            checks = checks + 1;
            if (actual === expected)
                $display("PASS  %0t  CLK=%b ABCD=%b  %0s: %b", $realtime, clock, inputs, name, actual);
            else begin
                failures = failures + 1;
                $display("FAIL  %0t  CLK=%b ABCD=%b  %0s: %b, expected %b",
                         $realtime, clock, inputs, name, actual, expected);
            end
        end
    endtask

    task expect_warning;
        input [7:0] name;
        $display("EXPECT  input %s fell at %0t", name, $realtime);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        checks = 0;
        failures = 0;
        clock = 1'b0;
        inputs = 4'b0000;
        inverter_in = 1'b0;
        #10;

        // Clock inverter
        #1 check("clock inverter Y for A=0", inverter_out, 1'b1);
        inverter_in = 1'b1;
        #1 check("clock inverter Y for A=1", inverter_out, 1'b0);

        // Precharge
        for (index = 0; index < 16; index = index + 1) begin
            inputs = index;
            #5 check("precharge holds Z low", z, 1'b0);
        end
        inputs = 4'b0000;
        #5;

        // Single input high at rising CLK
        for (index = 0; index < 4; index = index + 1) begin
            inputs = 4'b1000 >> index;
            #5 clock = 1'b1;
            #5 check("single input high at rising CLK", z, 1'b1);
            clock = 1'b0;
            #5 check("CLK falling", z, 1'b0);
            inputs = 4'b0000;
            #5;
        end

        // All inputs low
        clock = 1'b1;
        #5 check("all inputs low", z, 1'b0);
        #20 check("all inputs low, later", z, 1'b0);

        // Input rising during evaluation
        inputs[1] = 1'b1;
        #1 check("C rising during evaluation", z, 1'b1);
        clock = 1'b0;
        #5 check("CLK falling", z, 1'b0);
        inputs = 4'b0000;
        #5;

        // Input falling after Z went high
        inputs[2] = 1'b1;
        #5 clock = 1'b1;
        #5 check("B high at rising CLK", z, 1'b1);
        expect_warning("B");
        inputs[2] = 1'b0;
        #1 check("B fell, Z unknown", z, 1'bx);
        #20 check("B fell, Z still unknown", z, 1'bx);
        inputs[0] = 1'b1;
        #1 check("D rising after B fell", z, 1'b1);
        clock = 1'b0;
        #5 check("CLK falling", z, 1'b0);
        inputs = 4'b0000;
        #5;

        // Unknown input
        inputs[3] = 1'bx;
        #5 check("precharge with A unknown", z, 1'b0);
        clock = 1'b1;
        #5 check("A unknown at rising CLK", z, 1'bx);
        expect_warning("A");
        inputs[3] = 1'b0;
        #5 check("A fell from unknown, no effect", z, 1'bx);
        inputs[2] = 1'b1;
        #5 check("B rising after unknown A", z, 1'b1);
        clock = 1'b0;
        #5 check("CLK falling", z, 1'b0);
        inputs = 4'b0000;
        #5;

        // Unknown CLK
        inputs = 4'b0100;
        clock = 1'bx;
        #5 check("CLK unknown", z, 1'bx);
        clock = 1'bz;
        #5 check("CLK floating", z, 1'bx);
        clock = 1'b0;
        #5 check("CLK low again", z, 1'b0);
        inputs = 4'b0000;
        #5;

        $display("DONE  %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
