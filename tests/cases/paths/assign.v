// A hand-made netlist whose output repeats its input through an assign, which no deck carries.
module assign_through (
    input  wire a,
    output wire y, z
);

    etlow_inv_1 u1 (.A(a), .Y(z));
    assign y = a;

endmodule
