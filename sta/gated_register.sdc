# CLOCK
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]

# PORT TIMING
set_input_delay 0.5 -clock clk [get_ports {d* en rst_n}]
set_output_delay 0 -clock clk [get_ports q*]
