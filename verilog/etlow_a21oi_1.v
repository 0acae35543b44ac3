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

    specify
        (A1 => Y) = (1.07:1.07:1.07, 1.113:1.113:1.113);
        (A2 => Y) = (1.193:1.193:1.193, 1.204:1.204:1.204);
        (B1 => Y) = (0.8559:0.8559:0.8559, 0.8347:0.8347:0.8347);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
