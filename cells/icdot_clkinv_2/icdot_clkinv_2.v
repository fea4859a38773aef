// Clock inverter model

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module icdot_clkinv_2 (
    A,
    Y
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);

    input  A;
    output Y;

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

    assign Y = ~A;

endmodule
`endcelldefine

`default_nettype wire
