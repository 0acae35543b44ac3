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
        (A => Y) = (0.6677:0.6677:0.6677, 0.8118:0.8118:0.8118);
        (B => Y) = (1.169:1.169:1.169, 1.223:1.223:1.223);
        (C => Y) = (1.356:1.356:1.356, 1.42:1.42:1.42);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
