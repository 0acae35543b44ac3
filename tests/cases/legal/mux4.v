// Four-to-one multiplexer of four-bit words, whose select lines fan out to sixteen gates.
module mux4 (
  input      [3:0] a,
  input      [3:0] b,
  input      [3:0] c,
  input      [3:0] d,
  input      [1:0] s,
  output reg [3:0] y
);

  always @* begin
    case (s)
      2'd0:    y = a;
      2'd1:    y = b;
      2'd2:    y = c;
      default: y = d;
    endcase
  end

endmodule
