// D flip-flop model test

`timescale 1ns / 1ps

`ifdef USE_POWER_PINS
`define POWER_PINS , .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd)
`else
`define POWER_PINS
`endif

module dfxtp_model_tb;

    reg     clock;
    reg     data;
    wire    q;
    wire    qn;
    supply1 vpwr;
    supply0 vgnd;

    integer checks;
    integer failures;
    integer mismatches;
    integer index;

    icdot_dfxtp_1 dut (
        .CLK(clock),
        .D(data),
        .Q(q),
        .QN(qn)
        `POWER_PINS
    );

    task check;
        input [8*48-1:0] name;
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

    // QN against Q
    // Every change of either output is compared after the time step settles.
    always @(q or qn)
        #0 if (qn !== ~q) begin
            mismatches = mismatches + 1;
            $display("MISMATCH  %0t  Q=%b QN=%b", $realtime, q, qn);
        end

    initial begin
        $timeformat(-9, 0, " ns", 0);
        checks = 0;
        failures = 0;
        mismatches = 0;
        clock = 1'b0;
        data = 1'b0;
        #10;

        // Power-up state
        check("unknown before the first rising CLK", 1'bx);

        // Capture on the rising edge
        rise;
        check("D=0 captured on rising CLK", 1'b0);
        fall;
        data = 1'b1;
        rise;
        check("D=1 captured on rising CLK", 1'b1);
        fall;
        data = 1'b0;
        rise;
        check("D=0 captured on rising CLK", 1'b0);

        // No change on the falling edge
        data = 1'b1;
        fall;
        check("falling CLK with D=1 keeps Q=0", 1'b0);
        rise;
        check("D=1 captured on rising CLK", 1'b1);
        data = 1'b0;
        fall;
        check("falling CLK with D=0 keeps Q=1", 1'b1);

        // No change while CLK is steady
        for (index = 0; index < 4; index = index + 1) begin
            data = ~data;
            #3 check("D toggling while CLK is low", 1'b1);
        end
        data = 1'b0;
        rise;
        check("D=0 captured on rising CLK", 1'b0);
        for (index = 0; index < 4; index = index + 1) begin
            data = ~data;
            #3 check("D toggling while CLK is high", 1'b0);
        end
        fall;

        // Pattern of captures
        for (index = 0; index < 8; index = index + 1) begin
            data = (8'b1011_0010 >> index) & 1'b1;
            rise;
            check("pattern bit captured on rising CLK", (8'b1011_0010 >> index) & 1'b1);
            data = ~data;
            fall;
            check("pattern bit held after falling CLK", (8'b1011_0010 >> index) & 1'b1);
        end

        // Unknown D at the edge
        data = 1'b1;
        rise;
        fall;
        data = 1'bx;
        rise;
        check("D unknown at rising CLK", 1'bx);
        data = 1'b0;
        #3 check("D known again while CLK is high", 1'bx);
        fall;
        check("falling CLK after unknown D", 1'bx);
        rise;
        check("D=0 captured after unknown D", 1'b0);
        fall;
        data = 1'bz;
        rise;
        check("D floating at rising CLK", 1'bx);
        fall;
        data = 1'b1;
        rise;
        check("D=1 captured after floating D", 1'b1);

        // Unknown D away from the edge
        data = 1'bx;
        fall;
        check("D unknown while CLK falls", 1'b1);
        data = 1'b0;
        rise;
        check("D=0 captured after unknown D was gone", 1'b0);
        fall;

        // Unknown CLK
        data = 1'b1;
        #5 clock = 1'bx;
        #1 check("CLK unknown", 1'bx);
        clock = 1'b0;
        #1 check("CLK low after unknown", 1'bx);
        rise;
        check("D=1 captured after unknown CLK", 1'b1);
        fall;
        data = 1'b0;
        #5 clock = 1'bz;
        #1 check("CLK floating", 1'bx);
        clock = 1'b1;
        #1 check("CLK high straight from floating", 1'bx);
        fall;
        rise;
        check("D=0 captured after floating CLK", 1'b0);
        data = 1'b1;
        #5 clock = 1'bx;
        #1 check("CLK unknown while high", 1'bx);
        clock = 1'b1;
        #1 check("CLK high again from unknown", 1'bx);
        fall;
        rise;
        check("D=1 captured after unknown CLK", 1'b1);
        fall;

        // QN always the inverse
        checks = checks + 1;
        if (mismatches == 0)
            $display("PASS  %0t  QN was the inverse of Q after every output change", $realtime);
        else begin
            failures = failures + 1;
            $display("FAIL  %0t  QN differed from the inverse of Q %0d times", $realtime, mismatches);
        end

        $display("DONE  %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
