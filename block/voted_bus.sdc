# the bus is combinational: a virtual clock bounds the paths from inputs to outputs
create_clock -name vclk -period 10.0
set_input_delay 2.0 -clock vclk [all_inputs]
set_output_delay 2.0 -clock vclk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell BUF_X2 -pin X [all_inputs]
