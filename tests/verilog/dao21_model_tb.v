// DAO21 model test

`timescale 1ns / 1ps

`ifdef USE_POWER_PINS
`define POWER_PINS , .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd)
`else
`define POWER_PINS
`endif

module dao21_model_tb;

    reg        clock;
    reg  [2:0] inputs;
    wire       z;
    supply1    vpwr;
    supply0    vgnd;

    integer checks;
    integer failures;
    integer index;

    // inputs is {A1, A2, B1}
    icdot_dao21_1 dut (
        .CLK(clock),
        .A1(inputs[2]),
        .A2(inputs[1]),
        .B1(inputs[0]),
        .Z(z)
        `POWER_PINS
    );

    task check;
        input [8*48-1:0] name;
        input            actual;
        input            expected;
        begin
            checks = checks + 1;
            if (actual === expected)
                $display("PASS  %0t  CLK=%b A1A2B1=%b  %0s: %b", $realtime, clock, inputs, name, actual);
            else begin
                failures = failures + 1;
                $display("FAIL  %0t  CLK=%b A1A2B1=%b  %0s: %b, expected %b",
                         $realtime, clock, inputs, name, actual, expected);
            end
        end
    endtask

    task expect_warning;
        input [8*2-1:0] name;
        $display("EXPECT  input %0s fell at %0t", name, $realtime);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        checks = 0;
        failures = 0;
        clock = 1'b0;
        inputs = 3'b000;
        #10;

        // Precharge
        for (index = 0; index < 8; index = index + 1) begin
            inputs = index;
            #5 check("precharge holds Z low", z, 1'b0);
        end
        inputs = 3'b000;
        #5;

        // Every input state at rising CLK
        for (index = 0; index < 8; index = index + 1) begin
            inputs = index;
            #5 clock = 1'b1;
            #5 check("inputs set at rising CLK", z, (inputs[2] & inputs[1]) | inputs[0]);
            clock = 1'b0;
            #5 check("CLK falling", z, 1'b0);
            inputs = 3'b000;
            #5;
        end

        // All inputs low
        clock = 1'b1;
        #5 check("all inputs low", z, 1'b0);
        #20 check("all inputs low, later", z, 1'b0);

        // B1 rising during evaluation
        inputs[0] = 1'b1;
        #1 check("B1 rising during evaluation", z, 1'b1);
        clock = 1'b0;
        #5 check("CLK falling", z, 1'b0);
        inputs = 3'b000;
        #5;

        // A1 and A2 rising one after the other during evaluation
        clock = 1'b1;
        #5 inputs[2] = 1'b1;
        #1 check("A1 alone rising during evaluation", z, 1'b0);
        #5 inputs[1] = 1'b1;
        #1 check("A2 rising after A1", z, 1'b1);
        clock = 1'b0;
        #5 check("CLK falling", z, 1'b0);
        inputs = 3'b000;
        #5;

        // A2 high at rising CLK, then A1 rising
        inputs[1] = 1'b1;
        #5 clock = 1'b1;
        #5 check("A2 alone high at rising CLK", z, 1'b0);
        inputs[2] = 1'b1;
        #1 check("A1 rising with A2 high", z, 1'b1);
        clock = 1'b0;
        #5 check("CLK falling", z, 1'b0);
        inputs = 3'b000;
        #5;

        // Input falling after Z went high
        inputs[0] = 1'b1;
        #5 clock = 1'b1;
        #5 check("B1 high at rising CLK", z, 1'b1);
        expect_warning("B1");
        inputs[0] = 1'b0;
        #1 check("B1 fell, Z unknown", z, 1'bx);
        #20 check("B1 fell, Z still unknown", z, 1'bx);
        clock = 1'b0;
        #5 check("CLK falling", z, 1'b0);
        #5;
        inputs = 3'b110;
        #5 clock = 1'b1;
        #5 check("A1 and A2 high at rising CLK", z, 1'b1);
        expect_warning("A2");
        inputs[1] = 1'b0;
        #1 check("A2 fell, Z unknown", z, 1'bx);
        inputs[0] = 1'b1;
        #1 check("B1 rising after A2 fell", z, 1'b1);
        clock = 1'b0;
        #5 check("CLK falling", z, 1'b0);
        inputs = 3'b000;
        #5;

        // Input falling while Z is low
        inputs[2] = 1'b1;
        #5 clock = 1'b1;
        #5 check("A1 alone high at rising CLK", z, 1'b0);
        expect_warning("A1");
        inputs[2] = 1'b0;
        #1 check("A1 fell, Z stays low", z, 1'b0);
        clock = 1'b0;
        #5;

        // Unknown input
        inputs = 3'bx00;
        #5 check("precharge with A1 unknown", z, 1'b0);
        clock = 1'b1;
        #5 check("A1 unknown and A2 low at rising CLK", z, 1'b0);
        clock = 1'b0;
        #5 inputs[1] = 1'b1;
        #5 clock = 1'b1;
        #5 check("A1 unknown and A2 high at rising CLK", z, 1'bx);
        inputs[0] = 1'b1;
        #5 check("B1 rising after unknown A1", z, 1'b1);
        clock = 1'b0;
        #5 check("CLK falling", z, 1'b0);
        inputs = 3'b000;
        #5;

        // Unknown CLK
        inputs = 3'b001;
        clock = 1'bx;
        #5 check("CLK unknown", z, 1'bx);
        clock = 1'bz;
        #5 check("CLK floating", z, 1'bx);
        clock = 1'b0;
        #5 check("CLK low again", z, 1'b0);
        inputs = 3'b000;
        #5;

        $display("DONE  %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
