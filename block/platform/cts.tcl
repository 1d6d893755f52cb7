# Stands in for the flow's CTS step. The clock is virtual, so there is no tree to
# build, and clock_tree_synthesis stops with RSZ-0110 when no clock buffer exists.
read_db $env(RESULTS_DIR)/3_place.odb
write_db $env(RESULTS_DIR)/4_1_cts.odb
file copy -force $env(RESULTS_DIR)/3_place.sdc $env(RESULTS_DIR)/4_cts.sdc
