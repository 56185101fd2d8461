# TWO-PHASE CLOCK
# g1 and g2 are never high together, so a value moves one latch per phase
create_clock -name g1 -period 10 -waveform {0 4} [get_ports g1]
create_clock -name g2 -period 10 -waveform {5 9} [get_ports g2]
set_propagated_clock [all_clocks]

# PORT TIMING
# d arrives while latch 1 is open, so its path borrows through to latch 2
set_input_delay 1 -clock g1 [get_ports d]
set_output_delay 0 -clock g2 [get_ports q]
