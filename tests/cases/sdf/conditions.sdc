# INPUT TRANSITION AND OUTPUT LOAD
# Both sit between grid points of delay_3x3, so STA has to interpolate on both axes.
set input_transition 0.07
set output_load 0.013

set_input_transition $input_transition [all_inputs]
set_load $output_load [all_outputs]
