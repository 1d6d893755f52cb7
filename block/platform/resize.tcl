# Stand-in for the resize step
read_db $env(RESULTS_DIR)/3_3_place_gp.odb
write_db $env(RESULTS_DIR)/3_4_place_resized.odb
