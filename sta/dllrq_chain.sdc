# TWO-PHASE CLOCK
# The latches open while their gate is low. g1_n is low from 0 to 4 ns and g2_n from 5 to 9 ns, so a
# value moves one latch per phase.
create_clock -name g1_n -period 10 -waveform {4 10} [get_ports g1_n]
create_clock -name g2_n -period 10 -waveform {9 15} [get_ports g2_n]
set_propagated_clock [all_clocks]

# PORT TIMING
# d arrives while latch 1 is open, so its path borrows through to latch 2
set_input_delay 1 -clock g1_n -clock_fall [get_ports d]
set_input_delay 0.5 -clock g1_n -clock_fall [get_ports rst_n]
set_output_delay 0 -clock g2_n -clock_fall [get_ports q]

# FALSE PATH
# rst_n clears both latches, so when it is released the second latch's D is still low and its preset arc
# (RESET_B rising to Q rising) can't fire. q rises only after the first latch passes d through, which
# STA times from the second latch's D.
set_false_path -rise_from [get_ports rst_n] -rise_to [get_ports q]
