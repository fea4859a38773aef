// Rising-edge D flip-flop model

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module icdot_dfxtp_1 (
    CLK,
    D,
    Q,
    QN
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);

    input  CLK;
    input  D;
    output Q;
    output QN;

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

    reg state;
    reg previous_clock;
    reg notifier;

    // Slave state
    // Only a clean 0 to 1 step captures D. An unknown or floating CLK makes
    // the state unknown, and it stays so until the next clean rising edge.
    always @(CLK) begin
        if (previous_clock === 1'b0 && CLK === 1'b1)
            state = (D === 1'b0 || D === 1'b1) ? D : 1'bx;
        else if (CLK !== 1'b0 && CLK !== 1'b1)
            state = 1'bx;
        previous_clock = CLK;
    end

    // Timing violations
    // A timing check of the generated view toggles the notifier, and the
    // state is unknown until the next clean rising edge. The assignment is
    // nonblocking, so that a violation found at a rising edge outlasts the
    // capture in the same time step.
    always @(notifier)
        state <= 1'bx;

    assign Q  = state;
    assign QN = ~state;

endmodule
`endcelldefine

`default_nettype wire
