# Settling of integrator one in both chopper states, and the chopper's break after each phase

source [file join [file dirname [info script]] measure.tcl]

set table [measure::record int1_step.txt $argv]
set times [measure::column $table time]
set v1 [measure::difference [measure::column $table v(v1p)] [measure::column $table v(v1n)]]
set input [measure::difference [measure::column $table v(inp)] [measure::column $table v(inn)]]
set reference [measure::difference [measure::column $table v(vrefp)] [measure::column $table v(vrefn)]]
set decision [measure::column $table v(d)]
set supply [measure::column $table v(avdd)]
set reset [measure::column $table v(rsts)]
set p2 [measure::column $table v(p2)]
set period [lindex [measure::column $table period] 0]
set weight 0.25
set high [tcl::mathfunc::max {*}$supply]

# Take the two integration phases that follow the release of reset
set release [lindex [measure::crossings $times $reset [expr {0.5 * $high}] fall] end]
if {$release eq ""} {
    error "the synchronised reset never ends"
}
set starts [measure::edges_after [measure::crossings $times $p2 [expr {0.5 * $high}] rise] $release 2]
set befores [measure::edges_after [measure::crossings $times $p2 [expr {0.1 * $high}] rise] $release 2]

# Gates of integrator one's p2-phase switches: NMOS gates turn off falling, PMOS gates rising
set p2_gates {v(p2) fall v(p2b) rise v(p2d) fall v(p2db) rise v(xdut.pos_refp_b) rise v(xdut.neg_refp_b) rise v(xdut.pos_refn) fall v(xdut.neg_refn) fall}
set chopper_gates {v(cha) fall v(chb) fall v(chab) rise v(chbb) rise}

set settles {}
set slews {}
set margins {}
set lows {}
set highs {}
foreach state {a b} start $starts before $befores {
    # The phase ends 1 ns before P2 starts to fall, so the switches' own glitch stays out of the end value
    set stop [expr {[lindex [measure::edges_after [measure::crossings $times $p2 [expr {0.9 * $high}] fall] $start 1] 0] - 1e-9}]
    puts "state $state: integration phase from [format %.4g $start] s to [format %.4g $stop] s"

    # Ideal step from the input sampled in the p1 before and the decision used in this phase
    set u [measure::value_at $times $input [expr {$before - 5e-9}]]
    set d [expr {[measure::value_at $times $decision [expr {0.5 * ($start + $stop)}]] > 0.5 * $high ? 1 : -1}]
    set vref [measure::value_at $times $reference [expr {0.5 * ($start + $stop)}]]
    set ideal [expr {$weight * ($u - $d * $vref)}]

    # Settle to 0.1 % of the step; an end value 5 % away from the ideal step never settled.
    # The step starts from v1 late in the p1 before, ahead of the kick of the p1 switches opening.
    set begin [measure::value_at $times $v1 [expr {$before - 0.05 * $period}]]
    set settle [measure::settle_time $times $v1 $start $stop [expr {$begin + $ideal}] [expr {1e-3 * abs($ideal)}] [expr {0.05 * abs($ideal)}]]
    lappend settles $settle
    lappend slews [measure::slew_time $times $v1 $start $stop]
    lassign [measure::extremes $times $v1 $start $stop] low peak
    lappend lows $low
    lappend highs $peak
    measure::report u_${state}_v $u
    measure::report d_$state $d
    measure::report ideal_${state}_v $ideal
    measure::report step_${state}_v [expr {[measure::value_at $times $v1 $stop] - $begin}]
    measure::report settle_${state}_ns [expr {1e9 * $settle}]
    measure::report cha_in_$state [expr {[measure::value_at $times [measure::column $table v(cha)] [expr {0.5 * ($start + $stop)}]] > 0.5 * $high ? 1 : 0}]

    # Margin from the last p2-phase switch turning off to the first chopper switch breaking, within the next half period
    set window_end [expr {$stop + 0.5 * $period}]
    set last_off ""
    foreach {node direction} $p2_gates {
        set edges [measure::crossings $times [measure::column $table $node] [expr {0.5 * $high}] $direction]
        foreach edge $edges {
            if {$edge > $stop - 10e-9 && $edge < $window_end && ($last_off eq "" || $edge > $last_off)} {
                set last_off $edge
            }
        }
    }
    set break ""
    foreach {node direction} $chopper_gates {
        set edges [measure::crossings $times [measure::column $table $node] [expr {0.5 * $high}] $direction]
        foreach edge $edges {
            if {$edge > $stop - 10e-9 && $edge < $window_end && ($break eq "" || $edge < $break)} {
                set break $edge
            }
        }
    }
    if {$last_off eq ""} {
        error "no p2-phase switch of integrator one turns off after the state $state phase"
    }
    # A chopper that never breaks within the half period gets the whole half period as a negative margin
    set margin [expr {$break eq "" ? -0.5 * $period : $break - $last_off}]
    measure::report chopper_margin_${state}_ns [expr {1e9 * $margin}]
    lappend margins $margin
}

measure::report settle_ns [expr {1e9 * [tcl::mathfunc::max {*}$settles]}]
measure::report slew_ns [expr {1e9 * [tcl::mathfunc::max {*}$slews]}]
measure::report chopper_margin_ns [expr {1e9 * [tcl::mathfunc::min {*}$margins]}]
measure::report v1_min [tcl::mathfunc::min {*}$lows]
measure::report v1_max [tcl::mathfunc::max {*}$highs]
