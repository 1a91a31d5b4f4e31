# Bit means and power of the modulator bench

source [file join [file dirname [info script]] measure.tcl]

set table [measure::record modulator.txt $argv]
set times [measure::column $table time]
set dout [measure::column $table v(dout)]
set dclk [measure::column $table v(dclk)]
set reset [measure::column $table v(xdut.rsts)]
set supply [measure::column $table v(avdd)]
set current [measure::column $table i(vavdd)]
set period [lindex [measure::column $table period] 0]
set logic [lindex [measure::column $table vddl] 0]
set bits 128

# Find the two releases of the synchronised reset
set reset_level [expr {0.5 * [tcl::mathfunc::max {*}$reset]}]
set releases [measure::crossings $times $reset $reset_level fall]
if {[llength $releases] != 2} {
    error "expected two releases of the synchronised reset, found [llength $releases]"
}

# Read 128 bits after each release, skipping the one that was decided during reset
set clock_edges [measure::crossings $times $dclk [expr {0.5 * $logic}] rise]
set power [measure::product $supply [lmap value $current {expr {-$value}}]]
set energy 0.0
set span 0.0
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

    # Average power over whole cycles from the first counted bit
    set start [expr {[llength $counted] ? [lindex $counted 0] : $release + $period}]
    set stop [expr {$start + $bits * $period}]
    set energy [expr {$energy + [measure::average $times $power $start $stop] * ($stop - $start)}]
    set span [expr {$span + $stop - $start}]
}
measure::report power_mw [expr {1e3 * $energy / $span}]
