# Stands in for the flow's resize step, whose repair_design stops with RSZ-0022
# when the library has no buffer. Placement goes on as global placement left it.
read_db $env(RESULTS_DIR)/3_3_place_gp.odb
write_db $env(RESULTS_DIR)/3_4_place_resized.odb
