// Footed domino OR4 model

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module icdot_dor4_1 (
    CLK,
    A,
    B,
    C,
    D,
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
    input  A;
    input  B;
    input  C;
    input  D;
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

    wire any_input = A | B | C | D;
    reg  discharged;

    // Dynamic node
    // Once discharged during evaluation, the node stays low until the next
    // precharge, so the OR with the previous state only ever adds ones.
    always @(CLK or any_input) begin
        if (CLK === 1'b0)
            discharged = 1'b0;
        else if (CLK === 1'b1)
            discharged = discharged | any_input;
        else
            discharged = 1'bx;
    end

    assign Z = discharged;

    // Falling inputs during evaluation
    // A fall that leaves no input high may come before or after the
    // pull-down has taken the node low, so the node is unknown until the
    // next precharge, and an input that rises later still takes it low. An
    // input that falls in the same time step as CLK may or may not warn,
    // depending on the order in which the simulator schedules the two events.
    task fell;
        if ((A | B | C | D) !== 1'b1)
            discharged = 1'bx;
    endtask

    always @(negedge A)
        if (CLK === 1'b1) begin
            $display("WARNING: %m: input A fell at %0t while CLK is high", $realtime);
            fell;
        end

    always @(negedge B)
        if (CLK === 1'b1) begin
            $display("WARNING: %m: input B fell at %0t while CLK is high", $realtime);
            fell;
        end

    always @(negedge C)
        if (CLK === 1'b1) begin
            $display("WARNING: %m: input C fell at %0t while CLK is high", $realtime);
            fell;
        end

    always @(negedge D)
        if (CLK === 1'b1) begin
            $display("WARNING: %m: input D fell at %0t while CLK is high", $realtime);
            fell;
        end

    // Timing violations
    // A timing check of the generated view toggles the notifier, and Z is
    // unknown until CLK next falls. A second driver on Z does this, since x
    // against either level of the dynamic node resolves to x, and so the
    // dynamic node above stays as the fault dor4_combinational_model
    // expects it. The set is nonblocking, so that a violation found as CLK
    // falls outlasts the clear in the same time step.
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
