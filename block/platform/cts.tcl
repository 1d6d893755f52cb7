# Stands in for the flow's CTS step. The library has no clock buffer yet, and clock_tree_synthesis stops
# with RSZ-0110 without one, so the clock net stays as placed and the clock is timed as ideal.
read_db $env(RESULTS_DIR)/3_place.odb
write_db $env(RESULTS_DIR)/4_1_cts.odb
file copy -force $env(RESULTS_DIR)/3_place.sdc $env(RESULTS_DIR)/4_cts.sdc
