// etlow cells build wrote this file: functional model of etlow_buf_1
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module etlow_buf_1 (
    X,
    A
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output X;
    input  A;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif

    assign X = (A);

    specify
        (A => X) = (1.045:1.045:1.045, 1.083:1.083:1.083);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
