// etlow cells build wrote this file: functional model of etlow_nand2_1
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module etlow_nand2_1 (
    Y,
    A,
    B
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif

    assign Y = (~(A&B));

    specify
        (A => Y) = (0.6086:0.6086:0.6086, 0.6289:0.6289:0.6289);
        (B => Y) = (0.7252:0.7252:0.7252, 0.7518:0.7518:0.7518);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
