# Overload at the deck's level: the bit mean over 128 bits, both states' extremes,
# and the cycles from the overload's end to a normal bit pattern at 0 V

source [file join [file dirname [info script]] measure.tcl]

set table [measure::record overload.txt $argv]
set times [measure::column $table time]
set dout [measure::column $table v(dout)]
set dclk [measure::column $table v(dclk)]
set reset [measure::column $table v(xdut.rsts)]
set v1 [measure::difference [measure::column $table v(xdut.v1p)] [measure::column $table v(xdut.v1n)]]
set period [lindex [measure::column $table period] 0]
set logic [lindex [measure::column $table vddl] 0]
set overload_end [lindex [measure::column $table overload_end] 0]
set plus [measure::column $table v(xdut.v2p)]
set minus [measure::column $table v(xdut.v2n)]
set v2 [measure::difference $plus $minus]
set bits 128
# a normal pattern at 0 V: every 16-bit window from there on holds 8 +/- 2 ones (a mean of 0 +/- 0.25)
set window 16
set window_limit 0.25

# The one release of the synchronised reset
set reset_level [expr {0.5 * [tcl::mathfunc::max {*}$reset]}]
set releases [measure::crossings $times $reset $reset_level fall]
if {[llength $releases] != 1} {
    error "expected one release of the synchronised reset, found [llength $releases]"
}
set release [lindex $releases 0]

# Bits: the first clock edge half a period after the release is the first counted bit
set clock_edges [measure::crossings $times $dclk [expr {0.5 * $logic}] rise]
set overload_edges {}
set after_edges {}
foreach edge $clock_edges {
    if {$edge > $release + 0.5 * $period && $edge < $overload_end} {
        lappend overload_edges $edge
    } elseif {$edge > $overload_end} {
        lappend after_edges $edge
    }
}
if {[llength $overload_edges] < $bits} {
    error "only [llength $overload_edges] bits between the release and the overload's end, $bits needed"
}
set overload_edges [lrange $overload_edges 0 [expr {$bits - 1}]]
measure::report mean [measure::bit_mean $times $dout $overload_edges [expr {0.5 * $logic}]]

# Both states' extremes during the overload, differential and on either side of integrator two
set overload_stop [lindex $overload_edges end]
lassign [measure::extremes $times $v1 $release $overload_stop] low high
measure::report v1_min $low
measure::report v1_max $high
lassign [measure::extremes $times $v2 $release $overload_stop] low high
measure::report v2_min $low
measure::report v2_max $high
set side_low Inf
set side_high -Inf
foreach wave [list $plus $minus] {
    lassign [measure::extremes $times $wave $release $overload_stop] low high
    set side_low [expr {min($side_low, $low)}]
    set side_high [expr {max($side_high, $high)}]
}
measure::report v2_side_min $side_low
measure::report v2_side_max $side_high

# Recovery: the first bit after the overload's end from which every 16-bit window keeps its mean within the limit
set levels {}
foreach edge $after_edges {
    lappend levels [expr {[measure::value_at $times $dout $edge] > 0.5 * $logic ? 1 : -1}]
}
set count [llength $levels]
if {$count < 4 * $window} {
    error "only $count bits after the overload's end, [expr {4 * $window}] needed"
}
set recovered -1
for {set start [expr {$count - $window}]} {$start >= 0} {incr start -1} {
    set sum 0
    foreach level [lrange $levels $start [expr {$start + $window - 1}]] {
        incr sum $level
    }
    if {abs(double($sum) / $window) > $window_limit} {
        set recovered [expr {$start + 1}]
        break
    }
    set recovered $start
}
# a recovery needs two whole windows of normal bits after it to be judged
if {$recovered > $count - 2 * $window} {
    error "no normal bit pattern over the last [expr {2 * $window}] of the $count bits after the overload's end"
}
measure::report recovery_cycles $recovered
puts "recovery: every $window-bit window from bit $recovered of $count after the overload's end holds a mean within +/-$window_limit"
