// Two scan flip-flops with set and reset in a scan chain, scan enable tied low.
module sdfbbp_scan (
  input  wire clk,
  input  wire rst_n,
  input  wire set_n,
  input  wire d,
  input  wire scan_in,
  output wire q
);

  wire stage;

  // dfflibmap takes no cell whose next state is a multiplexer, so the scan cells are placed here
  sg13g2_sdfbbp_1 first (
    .CLK(clk), .D(d), .SCD(scan_in), .SCE(1'b0), .RESET_B(rst_n), .SET_B(set_n), .Q(stage), .Q_N()
  );
  sg13g2_sdfbbp_1 second (
    .CLK(clk), .D(stage), .SCD(stage), .SCE(1'b0), .RESET_B(rst_n), .SET_B(set_n), .Q(q), .Q_N()
  );

endmodule
