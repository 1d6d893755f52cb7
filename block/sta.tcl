# Worst setup and hold slack of a routed block at one corner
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
