// etlow cells build wrote this file: functional model of etlow_mux2_1
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module etlow_mux2_1 (
    X,
    A0,
    A1,
    S
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output X;
    input  A0;
    input  A1;
    input  S;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif

    assign X = ((A0&~S)|(A1&S));

    specify
        (A0 => X) = (1.701:1.701:1.701, 1.991:1.991:1.991);
        (A1 => X) = (1.604:1.604:1.604, 2.043:2.043:2.043);
        (S => X) = (2.098:2.098:2.098, 2.352:2.352:2.352);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
