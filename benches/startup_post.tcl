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
set biases [lmap node {ib1a ib1b ib2a ib2b} {measure::column $table v(xdut.$node)}]

# Sample every state just before each rising clock edge
set level [expr {0.5 * [tcl::mathfunc::max {*}$clock]}]
set edges [lrange [measure::crossings $times $clock $level rise] 1 end]
if {[llength $edges] < 2} {
    error "the clock ran for fewer than two cycles"
}
set samples [lmap edge $edges {expr {$edge - 5e-9}}]

# Ready once both output common modes sit within 20 mV of VCM and the bias nodes within 10 mV of their end values
set ready 1
set cycle 0
foreach sample $samples {
    incr cycle
    set good 1
    set reference [measure::value_at $times $common $sample]
    foreach output $outputs {
        if {abs([measure::value_at $times $output $sample] - $reference) > 0.02} {
            set good 0
        }
    }
    foreach bias $biases {
        if {abs([measure::value_at $times $bias $sample] - [lindex $bias end]) > 0.01} {
            set good 0
        }
    }
    if {!$good} {
        set ready [expr {$cycle + 1}]
    }
}
puts "[llength $samples] cycles simulated after the ramp"
measure::report ready_cycles $ready
