// etlow cells build wrote this file: functional model of etlow_nor3_1
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module etlow_nor3_1 (
    Y,
    A,
    B,
    C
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
    input  C;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif

    assign Y = (~((A|B)|C));

    specify
        (A => Y) = (0.7294:0.7294:0.7294, 1.028:1.028:1.028);
        (B => Y) = (1.25:1.25:1.25, 1.373:1.373:1.373);
        (C => Y) = (1.486:1.486:1.486, 1.575:1.575:1.575);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
