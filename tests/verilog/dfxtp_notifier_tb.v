// D flip-flop notifier test

`timescale 1ns / 1ps

`ifdef USE_POWER_PINS
`define POWER_PINS , .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd)
`else
`define POWER_PINS
`endif

module dfxtp_notifier_tb;

    reg     clock;
    reg     data;
    wire    q;
    wire    qn;
    supply1 vpwr;
    supply0 vgnd;

    integer checks;
    integer failures;

    icdot_dfxtp_1 dut (
        .CLK(clock),
        .D(data),
        .Q(q),
        .QN(qn)
        `POWER_PINS
    );

    task check;
        input [8*56-1:0] name;
        input            expected;
        begin
            checks = checks + 1;
            if (q === expected && qn === ~expected)
                $display("PASS  %0t  CLK=%b D=%b  %0s: Q=%b QN=%b", $realtime, clock, data, name, q, qn);
            else begin
                failures = failures + 1;
                $display("FAIL  %0t  CLK=%b D=%b  %0s: Q=%b QN=%b, expected Q=%b QN=%b",
                         $realtime, clock, data, name, q, qn, expected, ~expected);
            end
        end
    endtask

    // Icarus runs no timing check, so the testbench toggles the notifier
    // as a simulator that does would: x to 0, 0 to 1, 1 to 0.
    task violate;
        dut.notifier = (dut.notifier === 1'b0) ? 1'b1 : 1'b0;
    endtask

    task rise;
        begin
            #5 clock = 1'b1;
            #1;
        end
    endtask

    task fall;
        begin
            #5 clock = 1'b0;
            #1;
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        checks = 0;
        failures = 0;
        clock = 1'b0;
        data = 1'b1;
        #10;

        // Violation while CLK is high
        rise;
        check("D=1 captured on rising CLK", 1'b1);
        violate;
        #1 check("violation while CLK is high", 1'bx);
        fall;
        check("falling CLK keeps the unknown state", 1'bx);
        data = 1'b0;
        rise;
        check("D=0 captured after the violation", 1'b0);

        // Violation while CLK is low
        fall;
        violate;
        #1 check("violation while CLK is low", 1'bx);
        data = 1'b1;
        rise;
        check("D=1 captured after the violation", 1'b1);

        // Violation at the rising edge
        fall;
        data = 1'b0;
        #5 clock = 1'b1;
        violate;
        #1 check("violation in the time step of the rising edge", 1'bx);
        fall;
        data = 1'b1;
        #5 violate;
        clock = 1'b1;
        #1 check("violation just before the rising edge", 1'bx);
        fall;
        rise;
        check("D=1 captured after the violations", 1'b1);

        // No violation, no change
        fall;
        #20 check("no violation keeps the state", 1'b1);

        $display("DONE  %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
