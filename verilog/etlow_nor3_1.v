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
        (A => Y) = (0.7219:0.7219:0.7219, 1.001:1.001:1.001);
        (B => Y) = (1.251:1.251:1.251, 1.383:1.383:1.383);
        (C => Y) = (1.485:1.485:1.485, 1.558:1.558:1.558);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
