# ============================================================================
# corner_timing.tcl  Timing with one corner loaded
# ============================================================================

set corner  $::env(LANE_CORNER)
set stage   $::env(LANE_STAGE)
set results $::env(LANE_RESULTS)

foreach library $::env(LANE_LIBS) {
    read_liberty $library
}

# The routed database carries its SPEF. On the global routes the wires are
# estimated from the guides with the kit's layer RC.
if {$stage eq "route"} {
    read_db $results/6_final.odb
} elseif {$stage eq "global_route"} {
    read_db $results/5_1_grt.odb
} else {
    puts stderr "corner_timing.tcl: unknown stage $stage"
    exit 1
}

# The SDC goes before the SPEF, because a load set after the SPEF is timed
# wrongly until the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(LANE_SDC)
if {$stage eq "route"} {
    read_spef $results/6_final.spef
} else {
    source $::env(LANE_RC)
    estimate_parasitics -global_routing
}

puts "corner $corner"
puts "stage $stage"
report_units

# ----------------------------------------------------------------------------
# Worst slack
# ----------------------------------------------------------------------------

puts "section setup"
report_worst_slack -max -digits 2
puts "section hold"
report_worst_slack -min -digits 2

# ----------------------------------------------------------------------------
# Cells and area
# ----------------------------------------------------------------------------

# Counted as the flow's own metrics count them, fillers left out
set block    [ord::get_db_block]
set microns  [[[ord::get_db] getTech] getDbUnitsPerMicron]
set cells    0
set area     0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master isBlock] || [$master isCover] || [$master isPad]} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
}
set die [$block getDieArea]

puts "section size"
puts "cells $cells"
puts [format "cell_area_um2 %.3f" [expr {$area / $microns / $microns}]]
puts [format "die_area_um2 %.3f" [expr {double([$die dx]) * [$die dy] / $microns / $microns}]]

# ----------------------------------------------------------------------------
# Paths for the record
# ----------------------------------------------------------------------------

puts "section checks"
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 2
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 2
report_clock_skew
