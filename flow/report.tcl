# Routed decimator at one corner

set results $::env(DECIMATOR_RESULTS)
set corner $::env(DECIMATOR_CORNER)

# Load the routed block with this corner's Liberty alone
read_db [file join $results 6_final.odb]
read_liberty $::env(DECIMATOR_LIB)
set ::clock_tree_built 1
read_sdc $::env(DECIMATOR_SDC)
read_spef [file join $results 6_final.spef]

# Fail on paths that the constraints leave untimed
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        puts "flow: error: no timed path at the $corner corner"
        exit 1
    }
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts [format "corner %s setup_slack %.3f hold_slack %.3f" $corner $setup $hold]

# Count antenna violations and nets left without wires
set antennas [check_antennas]
set unrouted 0
set block [ord::get_db_block]
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals >= 2 && [$net getWire] eq "NULL"} {
        puts "flow: unrouted net [$net getName]"
        incr unrouted
    }
}
puts "corner $corner antennas $antennas unrouted $unrouted"

# Count cells and their area, fill aside
set cells 0
set area 0.0
set unit [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $unit / $unit}]
}
puts [format "corner %s cells %d area %.1f" $corner $cells $area]
