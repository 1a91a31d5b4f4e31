# Cycles from the end of the supply ramp until the modulator is ready

source [file join [file dirname [info script]] measure.tcl]

set table [measure::record startup.txt $argv]
set times [measure::column $table time]
set clock [measure::column $table v(clk)]
set common [measure::column $table v(vcm)]
set outputs {}
foreach {plus minus} {v1p v1n v2p v2n} {
    set sum [measure::column $table v(xdut.$plus)]
    set other [measure::column $table v(xdut.$minus)]
    lappend outputs [lmap a $sum b $other {expr {0.5 * ($a + $b)}}]
}
set legs [lmap name {leg1a leg1b leg2a leg2b} {lmap value [measure::column $table $name] {expr {abs($value)}}}]

# Each output common mode settles within 10 mV of its own end value, and that end value lies within 50 mV of VCM.
# Each bias leg settles within 2 % of its own end value, which lies within 20 % of 5 uA (mode 0) or 10 uA (mode 1).
set cm_tolerance 0.01
set cm_band 0.05
set leg_tolerance 0.02
set leg_band 0.2

# Sample every state just before each rising clock edge
set level [expr {0.5 * [tcl::mathfunc::max {*}$clock]}]
set edges [lrange [measure::crossings $times $clock $level rise] 1 end]
if {[llength $edges] < 2} {
    error "the clock ran for fewer than two cycles"
}

# The clock tells the mode: 1.024 MHz in mode 0, 2.048 MHz in mode 1
set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
set leg_nominal [expr {$period < 0.75e-6 ? 10e-6 : 5e-6}]
set samples [lmap edge $edges {expr {$edge - 5e-9}}]
set window [llength $samples]
set end [lindex $samples end]

# End values and their absolute bands; a state outside its band never started, so no cycle of the window is ready
set started 1
set reference [measure::value_at $times $common $end]
foreach output $outputs name {cm1_error_mv cm2_error_mv} {
    set error [expr {[measure::value_at $times $output $end] - $reference}]
    measure::report $name [expr {1e3 * $error}]
    if {abs($error) > $cm_band} {
        set started 0
    }
}
foreach leg $legs name {leg1a_ua leg1b_ua leg2a_ua leg2b_ua} {
    set current [measure::value_at $times $leg $end]
    measure::report $name [expr {1e6 * $current}]
    if {abs($current - $leg_nominal) > $leg_band * $leg_nominal} {
        set started 0
    }
}

# Ready from the cycle after the last one in which any state was still away from its end value
set ready 1
set cycle 0
foreach sample $samples {
    incr cycle
    set good 1
    foreach output $outputs {
        if {abs([measure::value_at $times $output $sample] - [measure::value_at $times $output $end]) > $cm_tolerance} {
            set good 0
        }
    }
    foreach leg $legs {
        set final [measure::value_at $times $leg $end]
        if {abs([measure::value_at $times $leg $sample] - $final) > $leg_tolerance * abs($final)} {
            set good 0
        }
    }
    if {!$good} {
        set ready [expr {$cycle + 1}]
    }
}
if {!$started || $ready > $window} {
    set ready $window
}
puts "$window cycles simulated after the ramp"
measure::report ready_cycles $ready
