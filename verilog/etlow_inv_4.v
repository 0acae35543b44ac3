// etlow cells build wrote this file: functional model of etlow_inv_4
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module etlow_inv_4 (
    Y,
    A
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
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif

    assign Y = (~A);

    specify
        (A => Y) = (0.4736:0.4736:0.4736, 0.5668:0.5668:0.5668);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
