// A flip-flop whose data input needs an inverter that the sequential libraries lack.
module inverted_register (
  input  wire clk,
  input  wire rst_n,
  input  wire d,
  output reg  q
);

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) q <= 1'b0;
    else q <= ~d;
  end

endmodule
