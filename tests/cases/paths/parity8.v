// Parity of an eight-bit word.
module parity8 (
    input  wire [7:0] d,
    output wire       odd
);

    assign odd = ^d;

endmodule
