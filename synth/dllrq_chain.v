// Two transparent-low latches with reset in series, opened by separate phases.
module dllrq_chain (
  input  wire g1_n,
  input  wire g2_n,
  input  wire rst_n,
  input  wire d,
  output reg  q
);

  reg stage;

  always @* begin
    if (!rst_n) stage = 1'b0;
    else if (!g1_n) stage = d;
  end

  always @* begin
    if (!rst_n) q = 1'b0;
    else if (!g2_n) q = stage;
  end

endmodule
