# Fixed placement of the bank
read_db $env(RESULTS_DIR)/2_floorplan.odb
set block [ord::get_db_block]

# Rows from bottom to top
set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
if {[llength $rows] != 10} {
    error "place.tcl: the floorplan has [llength $rows] rows, the bank is laid out for 10"
}
set site [[lindex $rows 0] getSpacing]

# Place an instance at a site of a row, creating it if the netlist lacks it, and return its width in sites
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
    return [expr {[[$inst getMaster] getWidth] / $site}]
}

# Branches in row 0
set at 1
foreach branch {0 1 2} {
    if {$branch > 0} {
        incr at [put $block [lindex $rows 0] $site wellbreak$branch gorse_wellbreak_9 $at]
    }
    foreach {name master} [list strobe${branch}_inv0 gorse_inv_1 strobe${branch}_inv1 gorse_inv_1 \
                                voter$branch gorse_maj3_1 strobe${branch}_lo gorse_inv_1 \
                                strobe${branch}_hi gorse_inv_1 reset${branch}_inv0 gorse_inv_1 \
                                reset${branch}_inv1 gorse_inv_1] {
        incr at [put $block [lindex $rows 0] $site $name $master $at]
    }
}

# Shared cells after the branches
foreach {name master} {strobe_join gorse_cel2_1 written_reg gorse_dfrq_1} {
    incr at [put $block [lindex $rows 0] $site $name $master $at]
}

# Bits, rows 2 to 9
for {set bit 0} {$bit < 16} {incr bit} {
    set row [lindex $rows [expr {2 + $bit / 2}]]
    if {$bit % 2 == 0} {
        set at [expr {1 + [put $block $row $site bit$bit gorse_tmrdfrq_1 1]}]
    } else {
        put $block $row $site bit$bit gorse_tmrdfrq_1 $at
    }
}

write_db $env(RESULTS_DIR)/2_floorplan.odb
