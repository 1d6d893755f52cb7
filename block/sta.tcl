# Block slack at one corner
set block $env(BLOCK)
set corner $env(CORNER)
set results $env(RESULTS)

read_liberty build/lib/gorse_$corner.lib
read_verilog $results/6_final.v
link_design $block
read_sdc block/$block/$block.sdc
read_spef $results/6_final.spef

set setup [worst_slack -max]
set hold [worst_slack -min]
puts [format "%s %s setup %.3f ns hold %.3f ns" $block $corner $setup $hold]

# Paths into register data pins
set endpoints [all_registers -data_pins]
foreach {delay name} {max setup min hold} {
    set paths [find_timing_paths -path_delay $delay -to $endpoints -group_path_count 1]
    if {[llength $paths] == 0} {
        puts "$block $corner: no path ends at a register"
        exit 1
    }
    set register($name) [get_property [lindex $paths 0] slack]
}
puts [format "%s %s register setup %.3f ns hold %.3f ns" $block $corner $register(setup) $register(hold)]
