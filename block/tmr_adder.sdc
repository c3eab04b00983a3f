# the adder is combinational: a virtual clock of 10 ns bounds the paths from the inputs to the outputs, with no
# input or output delay, so a path's arrival is its delay
create_clock -name vclk -period 10.0
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
