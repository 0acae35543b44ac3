// Weak drivers into the largest inputs: etlow_buf_1 into etlow_inv_4 three times, then etlow_inv_1 into a MUX2 select.
module weak (
    input  wire a,
    input  wire mux_a0, mux_a1,
    output wire y
);

    wire [5:0] n;

    etlow_buf_1  buf_1 (.A(a),    .X(n[0]));
    etlow_inv_4  inv_1 (.A(n[0]), .Y(n[1]));
    etlow_buf_1  buf_2 (.A(n[1]), .X(n[2]));
    etlow_inv_4  inv_2 (.A(n[2]), .Y(n[3]));
    etlow_buf_1  buf_3 (.A(n[3]), .X(n[4]));
    etlow_inv_4  inv_3 (.A(n[4]), .Y(n[5]));
    etlow_mux2_1 mux   (.A0(mux_a0), .A1(mux_a1), .S(n[5]), .X(y));

endmodule
