# 20 MHz slow-control clock, virtual until the bank has flip-flops
create_clock -name vclk -period 50

# The strobe and reset sources are flip-flops on this clock. Their outputs may
# change from the edge up to 20 ns after it, and the register copies behind
# the outputs need 20 ns of the period for their own enable and reset trees.
set inputs [all_inputs]
set outputs [all_outputs]
set_input_delay -clock vclk -max 20 $inputs
set_input_delay -clock vclk -min 0 $inputs
set_output_delay -clock vclk -max 20 $outputs
set_output_delay -clock vclk -min 0 $outputs

# Port drive and load
set_driving_cell -lib_cell gorse_inv_1 -pin Y $inputs
set_load 0.02 $outputs
