# Supply nets
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# Rails and straps
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
# Followpins as wide as the cell rails, so that no rail comes closer than M1.b to cell Metal1
add_pdn_stripe -grid core -layer Metal1 -width @RAIL_WIDTH@ -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.20 -pitch 13.44 -offset 3.36 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
