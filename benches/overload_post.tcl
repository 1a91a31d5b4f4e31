# Bit means and integrator two's swing at 0.9 FS

source [file join [file dirname [info script]] measure.tcl]

set table [measure::record overload.txt $argv]
set times [measure::column $table time]
set dout [measure::column $table v(dout)]
set dclk [measure::column $table v(dclk)]
set reset [measure::column $table v(xdut.rsts)]
set plus [measure::column $table v(xdut.v2p)]
set minus [measure::column $table v(xdut.v2n)]
set period [lindex [measure::column $table period] 0]
set logic [lindex [measure::column $table vddl] 0]
set v2 [measure::difference $plus $minus]
set bits 128

# Find the two releases of the synchronised reset
set reset_level [expr {0.5 * [tcl::mathfunc::max {*}$reset]}]
set releases [measure::crossings $times $reset $reset_level fall]
if {[llength $releases] != 2} {
    error "expected two releases of the synchronised reset, found [llength $releases]"
}

# Read 128 bits after each release, skipping the one that was decided during reset
set clock_edges [measure::crossings $times $dclk [expr {0.5 * $logic}] rise]
set side_low Inf
set side_high -Inf
set difference_low Inf
set difference_high -Inf
foreach release $releases name {mean_pos mean_neg} {
    set counted {}
    foreach edge $clock_edges {
        if {$edge > $release + 0.5 * $period && $edge < $release + ($bits + 1) * $period && [llength $counted] < $bits} {
            lappend counted $edge
        }
    }
    # Count a missing bit as zero, so a dead clock pulls the mean to 0
    set mean [expr {[llength $counted] ? [measure::bit_mean $times $dout $counted [expr {0.5 * $logic}]] * [llength $counted] / double($bits) : 0.0}]
    measure::report $name $mean
    puts "$name: [llength $counted] bits after the release at [format %.4g $release] s"

    # Take integrator two's extremes over the same 128 cycles
    set stop [expr {min($release + ($bits + 1) * $period, [lindex $times end])}]
    foreach wave [list $plus $minus] {
        lassign [measure::extremes $times $wave $release $stop] low high
        set side_low [expr {min($side_low, $low)}]
        set side_high [expr {max($side_high, $high)}]
    }
    lassign [measure::extremes $times $v2 $release $stop] low high
    set difference_low [expr {min($difference_low, $low)}]
    set difference_high [expr {max($difference_high, $high)}]
}
measure::report v2_min $difference_low
measure::report v2_max $difference_high
measure::report v2_side_min $side_low
measure::report v2_side_max $side_high
