// Two-stage register with an asynchronous active-low reset.
module dfrbp_register (
  input  wire clk,
  input  wire rst_n,
  input  wire d,
  output reg  q
);

  reg stage;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage <= 1'b0;
      q     <= 1'b0;
    end else begin
      stage <= d;
      q     <= stage;
    end
  end

endmodule
