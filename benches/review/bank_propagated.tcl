# Bank timing, propagated clock
set corner $env(CORNER)
set results build/block/results/gorse/regbank16/base

read_liberty build/lib/gorse_$corner.lib
read_verilog $results/6_final.v
link_design regbank16
read_sdc block/regbank16/regbank16.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts [format "regbank16 %s propagated setup %.3f ns hold %.3f ns" $corner [worst_slack -max] [worst_slack -min]]
report_check_types -max_slew -max_capacitance -violators -digits 3
