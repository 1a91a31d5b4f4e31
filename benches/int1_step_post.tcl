# Settling of integrator one's first step after reset

source [file join [file dirname [info script]] measure.tcl]

set table [measure::record int1_step.txt $argv]
set times [measure::column $table time]
set v1 [measure::difference [measure::column $table v(v1p)] [measure::column $table v(v1n)]]
set p2 [measure::column $table v(p2)]
set reset [measure::column $table v(rsts)]
set step 0.5

# Take the integration phase that starts as reset ends.
# The phase ends 1 ns before P2 starts to fall, so the switches' own glitch stays out of the end value.
set high [tcl::mathfunc::max {*}$p2]
set release [lindex [measure::crossings $times $reset [expr {0.5 * $high}] fall] end]
if {$release eq ""} {
    error "the synchronised reset never ends"
}
set start [lindex [measure::edges_after [measure::crossings $times $p2 [expr {0.5 * $high}] rise] $release 1] 0]
set before [lindex [measure::edges_after [measure::crossings $times $p2 [expr {0.1 * $high}] rise] $release 1] 0]
set stop [expr {[lindex [measure::edges_after [measure::crossings $times $p2 [expr {0.9 * $high}] fall] $start 1] 0] - 1e-9}]
puts "integration phase from [format %.4g $start] s to [format %.4g $stop] s"

# Settle to 0.1 % of the step; an end value 5 % away from the ideal step never settled
set begin [measure::value_at $times $v1 [expr {$before - 1e-9}]]
set settle [measure::settle_time $times $v1 $start $stop [expr {$begin + $step}] [expr {1e-3 * $step}] [expr {0.05 * $step}]]
lassign [measure::extremes $times $v1 $start $stop] low high
measure::report settle_ns [expr {1e9 * $settle}]
measure::report slew_ns [expr {1e9 * [measure::slew_time $times $v1 $start $stop]}]
measure::report step_v [expr {[measure::value_at $times $v1 $stop] - $begin}]
measure::report v1_min $low
measure::report v1_max $high
