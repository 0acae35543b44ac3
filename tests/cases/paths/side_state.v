// An A21OI B1 stage whose side inputs come from ports.
module side_state (
    input  wire a, a1, a2,
    output wire y
);

    etlow_a21oi_1 aoi (.A1(a1), .A2(a2), .B1(a), .Y(y));

endmodule
