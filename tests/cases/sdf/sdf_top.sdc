# VIRTUAL CLOCK
create_clock -name launch -period 10

# PORT TIMING
set_input_delay 0 -clock launch [get_ports a]
set_output_delay 0 -clock launch [get_ports y]
