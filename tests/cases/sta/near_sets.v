// Four stages of our cells between two inputs and one output, for timing over a sign-off set.
module near_sets (
    input  wire a, b,
    output wire y
);

    wire [2:0] n;

    etlow_inv_1   first  (.A(a), .Y(n[0]));
    etlow_nor3_1  second (.A(n[0]), .B(b), .C(b), .Y(n[1]));
    etlow_nand2_1 third  (.A(n[1]), .B(a), .Y(n[2]));
    etlow_inv_4   last   (.A(n[2]), .Y(y));

endmodule
