# INPUT TRANSITION AND OUTPUT LOAD
set input_transition 0.075
set output_load 0.0105

set_input_transition $input_transition [all_inputs]
set_load $output_load [all_outputs]
