# 20 MHz slow-control clock
create_clock -name clk -period 50 [get_ports clk]

# The strobe and reset sources are flip-flops on this clock. Their outputs may
# change from the edge up to 20 ns after it, and the register copies behind
# the outputs need 20 ns of the period for their own enable and reset trees.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set outputs [all_outputs]
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 20 $outputs
set_output_delay -clock clk -min 0 $outputs

# Port drive and load
set_driving_cell -lib_cell gorse_inv_1 -pin Y [all_inputs]
set_load 0.02 $outputs
