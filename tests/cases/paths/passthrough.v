// Outputs that pass an input straight through, repeat another output and hold a constant.
module passthrough (
    input  wire a, b, c,
    output wire y, z, w, k
);

    assign y = a;
    assign z = ~(b & c);
    assign w = z;
    assign k = 1'b0;

endmodule
