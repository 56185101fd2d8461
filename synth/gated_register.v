// Register of active-low reset flip-flops that load only while enabled, for clock gating.
module gated_register (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       en,
  input  wire [1:0] d,
  output reg  [1:0] q
);

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) q <= 2'b0;
    else if (en) q <= d;
  end

endmodule
