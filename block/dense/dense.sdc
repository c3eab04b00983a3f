# the block is combinational and is measured for routing alone: a loose virtual clock leaves the repairs
# nothing to do
create_clock -name vclk -period 100.0
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
