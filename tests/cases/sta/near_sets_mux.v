// Four stages of the two cells that every library of both sets at near holds, for timing over a sign-off set.
module near_sets_mux (
    input  wire a, b, s,
    output wire y
);

    wire [2:0] n;

    etlow_buf_1  first  (.A(a), .X(n[0]));
    etlow_mux2_1 second (.A0(n[0]), .A1(b), .S(s), .X(n[1]));
    etlow_mux2_1 third  (.A0(b), .A1(s), .S(n[1]), .X(n[2]));
    etlow_buf_1  last   (.A(n[2]), .X(y));

endmodule
