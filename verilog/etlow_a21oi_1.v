// etlow cells build wrote this file: functional model of etlow_a21oi_1
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module etlow_a21oi_1 (
    Y,
    A1,
    A2,
    B1
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input  A1;
    input  A2;
    input  B1;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif

    assign Y = (~((A1&A2)|B1));
endmodule
`endcelldefine

`default_nettype wire
