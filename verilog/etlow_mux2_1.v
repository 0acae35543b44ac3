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
        (A0 => X) = (1.512:1.512:1.512, 1.877:1.877:1.877);
        (A1 => X) = (1.401:1.401:1.401, 1.934:1.934:1.934);
        (S => X) = (1.951:1.951:1.951, 2.115:2.115:2.115);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
