create_clock -name virtual -period 5.0
set_input_delay 0.5 -clock virtual [all_inputs]
set_output_delay 0.5 -clock virtual [all_outputs]
