// One etlow_buf_1 into three etlow_inv_4 inputs, past its max_capacitance at every supply.
module overloaded (
    input  wire a,
    output wire y0, y1, y2
);

    wire n;

    etlow_buf_1 drive (.A(a), .X(n));
    etlow_inv_4 load0 (.A(n), .Y(y0));
    etlow_inv_4 load1 (.A(n), .Y(y1));
    etlow_inv_4 load2 (.A(n), .Y(y2));

endmodule
