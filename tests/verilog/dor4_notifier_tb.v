// DOR4 notifier test

`timescale 1ns / 1ps

`ifdef USE_POWER_PINS
`define POWER_PINS , .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd)
`else
`define POWER_PINS
`endif

module dor4_notifier_tb;

    reg        clock;
    reg  [3:0] inputs;
    wire       z;
    supply1    vpwr;
    supply0    vgnd;

    integer checks;
    integer failures;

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

    task check;
        input [8*56-1:0] name;
        input            expected;
        begin
            checks = checks + 1;
            if (z === expected)
                $display("PASS  %0t  CLK=%b ABCD=%b  %0s: %b", $realtime, clock, inputs, name, z);
            else begin
                failures = failures + 1;
                $display("FAIL  %0t  CLK=%b ABCD=%b  %0s: %b, expected %b",
                         $realtime, clock, inputs, name, z, expected);
            end
        end
    endtask

    // Icarus runs no timing check, so the testbench toggles the notifier
    // as a simulator that does would: x to 0, 0 to 1, 1 to 0.
    task violate;
        dut.notifier = (dut.notifier === 1'b0) ? 1'b1 : 1'b0;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        checks = 0;
        failures = 0;
        clock = 1'b0;
        inputs = 4'b0000;
        #10;

        // Violation with Z high
        inputs = 4'b1000;
        #5 clock = 1'b1;
        #5 check("A high at rising CLK", 1'b1);
        violate;
        #1 check("violation with Z high", 1'bx);
        #10 check("Z stays unknown while CLK is high", 1'bx);
        clock = 1'b0;
        #1 check("precharge after the violation", 1'b0);
        inputs = 4'b0000;
        #5;

        // Violation with Z low
        clock = 1'b1;
        #5 check("all inputs low", 1'b0);
        violate;
        #1 check("violation with Z low", 1'bx);
        inputs = 4'b0010;
        #1 check("C rising after the violation", 1'bx);
        clock = 1'b0;
        #1 check("precharge after the violation", 1'b0);
        inputs = 4'b0000;

        // Evaluation after a clean precharge
        #5 inputs = 4'b0001;
        #5 clock = 1'b1;
        #5 check("D high at rising CLK", 1'b1);
        clock = 1'b0;
        #5 check("precharge", 1'b0);
        inputs = 4'b0000;

        // Violation at the falling edge
        #5 clock = 1'b1;
        #5 clock = 1'b0;
        violate;
        #1 check("violation in the time step of the falling edge", 1'bx);
        inputs = 4'b0100;
        #5 clock = 1'b1;
        #5 check("Z unknown through the next evaluation", 1'bx);
        clock = 1'b0;
        #1 check("the next precharge clears the violation", 1'b0);
        inputs = 4'b0000;
        #5 clock = 1'b1;
        #5 check("all inputs low after the violations", 1'b0);
        clock = 1'b0;
        #5;

        $display("DONE  %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
