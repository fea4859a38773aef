// Footed domino AND-OR model

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module icdot_dao21_1 (
    CLK,
    A1,
    A2,
    B1,
    Z
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);

    input  CLK;
    input  A1;
    input  A2;
    input  B1;
    output Z;

`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire pulled_down = (A1 & A2) | B1;
    reg  discharged;

    // Dynamic node
    // Once discharged during evaluation, the node stays low until the next
    // precharge, so the OR with the previous state only ever adds ones.
    always @(CLK or pulled_down) begin
        if (CLK === 1'b0)
            discharged = 1'b0;
        else if (CLK === 1'b1)
            discharged = discharged | pulled_down;
        else
            discharged = 1'bx;
    end

    assign Z = discharged;

    // Falling inputs during evaluation
    // A fall that turns the pull-down off may come before or after it has
    // taken the node low, so the node is unknown until the next precharge
    // unless the other inputs still pull it down, and a path that turns on
    // later still takes it low. A fall that finds the pull-down already off,
    // as A1 falling with A2 low, changes nothing. An input that falls in the
    // same time step as CLK may or may not warn, depending on the order in
    // which the simulator schedules the two events.
    task fell;
        input was_pulled;
        if (was_pulled !== 1'b0 && ((A1 & A2) | B1) !== 1'b1)
            discharged = 1'bx;
    endtask

    always @(negedge A1)
        if (CLK === 1'b1) begin
            $display("WARNING: %m: input A1 fell at %0t while CLK is high", $realtime);
            fell(A2 | B1);
        end

    always @(negedge A2)
        if (CLK === 1'b1) begin
            $display("WARNING: %m: input A2 fell at %0t while CLK is high", $realtime);
            fell(A1 | B1);
        end

    always @(negedge B1)
        if (CLK === 1'b1) begin
            $display("WARNING: %m: input B1 fell at %0t while CLK is high", $realtime);
            fell(1'b1);
        end

    // Timing violations
    // A timing check of the generated view toggles the notifier, and Z is
    // unknown until CLK next falls. A second driver on Z does this, since x
    // against either level of the dynamic node resolves to x, and so the
    // dynamic node above is left as it is in icdot_dor4_1. The set is
    // nonblocking, so that a violation found as CLK falls outlasts the
    // clear in the same time step.
    reg notifier;
    reg violated = 1'b0;

    always @(notifier)
        violated <= 1'b1;

    always @(negedge CLK)
        violated = 1'b0;

    assign Z = violated ? 1'bx : 1'bz;

endmodule
`endcelldefine

`default_nettype wire
