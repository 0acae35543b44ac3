// One select into eight multiplexers, whose select inputs are the largest of the library at nom and mid,
// and into sixteen AND gates.
module fanout (
    input  wire        s,
    input  wire [7:0]  a, b,
    input  wire [15:0] c,
    output wire [7:0]  y,
    output wire [15:0] z
);

    assign y = s ? b : a;
    assign z = {16{s}} & c;

endmodule
