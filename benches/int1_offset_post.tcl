# Input-referred offset of integrator one from its drift over 128 cycles

source [file join [file dirname [info script]] measure.tcl]

set table [measure::record int1_offset.txt $argv]
set times [measure::column $table time]
set v1 [measure::difference [measure::column $table v(v1p)] [measure::column $table v(v1n)]]
set p1 [measure::column $table v(p1)]
set reset [measure::column $table v(rsts)]
set cycles 128
set weight 0.25

# Read v1 a quarter period into p1, in the second cycle after reset and 128 cycles later
set level [expr {0.5 * [tcl::mathfunc::max {*}$p1]}]
set release [lindex [measure::crossings $times $reset $level fall] end]
if {$release eq ""} {
    error "the synchronised reset never ends"
}
set edges [measure::edges_after [measure::crossings $times $p1 $level rise] $release [expr {$cycles + 2}]]
set period [expr {([lindex $edges end] - [lindex $edges 1]) / $cycles}]
set first [expr {[lindex $edges 1] + 0.25 * $period}]
set last [expr {[lindex $edges end] + 0.25 * $period}]
set drift [expr {[measure::value_at $times $v1 $last] - [measure::value_at $times $v1 $first]}]
puts "v1 drifts by [format %.4g $drift] V from [format %.4g $first] s to [format %.4g $last] s"

# Refer the drift to the input through Cs1/Ci1
measure::report offset_uv [expr {1e6 * $drift / ($cycles * $weight)}]
measure::report drift_mv [expr {1e3 * $drift}]
