# Fixed places of every cell of the bank, after floorplanning and before global placement. Row 0 holds the
# three branches, each in its own region with a well break between neighbours, and then the cells on no
# branch. Row 1 is left to fill, and rows 2 to 9 hold two bits each. The taps sit on the first and last site
# of every row.
read_db $env(RESULTS_DIR)/2_floorplan.odb
set block [ord::get_db_block]
set database [ord::get_db]
set dbu [$block getDbUnitsPerMicron]

set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
if {[llength $rows] != 10} {
    error "place.tcl: the floorplan has [llength $rows] rows, the bank is laid out for 10"
}
set site [[lindex $rows 0] getSpacing]

proc put {block row site name master_name sites} {
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
        set master [[ord::get_db] findMaster $master_name]
        set inst [odb::dbInst_create $block $master $name]
    }
    if {[[$inst getMaster] getName] ne $master_name} {
        error "place.tcl: $name is a [[$inst getMaster] getName], not a $master_name"
    }
    set origin [$row getOrigin]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {[lindex $origin 0] + $sites * $site}] [lindex $origin 1]
    $inst setPlacementStatus FIRM
}

# Branches in row 0, each its strobe inputs, voter, strobe fan-out and reset tree
set at 1
foreach branch {0 1 2} {
    if {$branch > 0} {
        put $block [lindex $rows 0] $site wellbreak$branch gorse_wellbreak_9 $at
        incr at 9
    }
    foreach {name master width} [list strobe${branch}_inv0 gorse_inv_1 5 strobe${branch}_inv1 gorse_inv_1 5 \
                                      voter$branch gorse_maj3_1 13 strobe${branch}_lo gorse_inv_1 5 \
                                      strobe${branch}_hi gorse_inv_1 5 reset${branch}_inv0 gorse_inv_1 5 \
                                      reset${branch}_inv1 gorse_inv_1 5] {
        put $block [lindex $rows 0] $site $name $master $at
        incr at $width
    }
}

# The cells on no branch after them
foreach {name master width} {strobe_join gorse_cel2_1 13 written_reg gorse_dfrq_1 30} {
    put $block [lindex $rows 0] $site $name $master $at
    incr at $width
}

# Two bits in each of rows 2 to 9
for {set bit 0} {$bit < 16} {incr bit} {
    put $block [lindex $rows [expr {2 + $bit / 2}]] $site bit$bit gorse_tmrdfrq_1 [expr {1 + ($bit % 2) * 132}]
}

write_db $env(RESULTS_DIR)/2_floorplan.odb
