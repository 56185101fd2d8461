// Two transparent-high latches in series, opened by separate phases.
module dlhq_chain (
  input  wire g1,
  input  wire g2,
  input  wire d,
  output reg  q
);

  reg stage;

  always @* begin
    if (g1) stage = d;
  end

  always @* begin
    if (g2) q = stage;
  end

endmodule
