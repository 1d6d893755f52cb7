# Supplies before dont_touch
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Voters, strobe join, reset trees
set_dont_touch [get_cells {voter* strobe_join reset*_inv*}]
