# Timing and function of the phase generator alone

source [file join [file dirname [info script]] measure.tcl]

set table [measure::record phase_generator.txt $argv]
set times [measure::column $table time]
set supply [lindex [measure::column $table supply] 0]
set lines {p1 p1b p1d p1db p2 p2b p2d p2db cha chab chb chbb rsts rstsb}
foreach name [concat {clk rst chop} $lines] {
    set wave($name) [measure::column $table v($name)]
}
set half [expr {0.5 * $supply}]
set low [expr {0.1 * $supply}]
set high [expr {0.9 * $supply}]

# Crossings at half the supply, and the first one after a time
proc edges {name direction} {
    global times wave half
    return [measure::crossings $times $wave($name) $half $direction]
}

proc next_after {edges time} {
    foreach edge $edges {
        if {$edge > $time} {
            return $edge
        }
    }
    return ""
}

proc last_before {edges time} {
    set found ""
    foreach edge $edges {
        if {$edge >= $time} {
            break
        }
        set found $edge
    }
    return $found
}

proc level {name time} {
    global times wave
    return [measure::value_at $times $wave($name) $time]
}

# Take the two releases of reset and the chopper's test window, after the supply ramp
set rst_falls [edges rst fall]
set rst_rises [lrange [edges rst rise] 1 end]
set rsts_falls [edges rsts fall]
set rsts_rises [edges rsts rise]
if {[llength $rst_falls] != 2 || [llength $rst_rises] != 1} {
    error "the reset pin does not show two releases"
}
set releases {}
foreach fall $rst_falls {
    set release [next_after $rsts_falls $fall]
    if {$release eq ""} {
        error "the synchronised reset never ends after [format %.4g $fall] s"
    }
    lappend releases $release
}
set chop_fall [lindex [edges chop fall] 0]
set chop_rise [lindex [edges chop rise] 1]
set start [lindex $releases 0]
set stop [lindex $times end]
set period [expr {[lindex [edges clk rise] end] - [lindex [edges clk rise] end-1]}]
puts "period [format %.4g $period] s, reset released at [format %.4g [lindex $releases 0]] s and [format %.4g [lindex $releases 1]] s"

# Check every whole clock period after the first release: one rise and one fall of each phase line,
# every line at its level a quarter period into each phase, complements opposite
set clock_rises [lmap edge [edges clk rise] {expr {$edge > $start ? $edge : [continue]}}]
set phase_errors 0
foreach begin [lrange $clock_rises 0 end-1] end [lrange $clock_rises 1 end] {
    foreach name {p1 p1b p1d p1db p2 p2b p2d p2db} {
        foreach direction {rise fall} {
            set count 0
            foreach edge [edges $name $direction] {
                if {$edge >= $begin && $edge < $end} {
                    incr count
                }
            }
            if {$count != 1} {
                incr phase_errors
                puts "error: $name has $count ${direction}s in the period from [format %.4g $begin] s"
            }
        }
    }
    foreach {offset expected} [list 0.25 {p1 1 p1d 1 p2 0 p2d 0} 0.75 {p1 0 p1d 0 p2 1 p2d 1}] {
        set time [expr {$begin + $offset * $period}]
        foreach {name state} $expected {
            set true [level $name $time]
            set complement [level ${name}b $time]
            set good [expr {$state ? $true > $high && $complement < $low : $true < $low && $complement > $high}]
            if {!$good} {
                incr phase_errors
                puts "error: $name or ${name}b off its level at [format %.4g $time] s"
            }
        }
        foreach name {cha chb rsts} {
            set true [level $name $time]
            set complement [level ${name}b $time]
            if {!(($true > $high && $complement < $low) || ($true < $low && $complement > $high))} {
                incr phase_errors
                puts "error: $name and ${name}b are not complements at [format %.4g $time] s"
            }
        }
    }
}

# Non-overlap from the fall of one phase to the rise of the other, and lag of each delayed phase
set nonoverlap {}
set lag {}
foreach {first second} {p1 p2 p2 p1} {
    foreach fall [edges $first fall] {
        if {$fall > $start} {
            set rise [next_after [edges $second rise] $fall]
            if {$rise ne ""} {
                lappend nonoverlap [expr {$rise - $fall}]
            }
        }
    }
}
foreach name {p1 p2} {
    foreach direction {rise fall} {
        foreach edge [edges $name $direction] {
            if {$edge > $start} {
                set delayed [next_after [edges ${name}d $direction] $edge]
                if {$delayed ne ""} {
                    lappend lag [expr {$delayed - $edge}]
                }
            }
        }
    }
}

# Order: both halves of the delayed phase's switches off before either half of the other phase's switches turns on
set order {}
foreach {delayed next} {p1d p2 p2d p1} {
    foreach fall [edges $delayed fall] {
        if {$fall > $start} {
            set complement [next_after [edges ${delayed}b rise] [expr {$fall - 2e-9}]]
            set on [next_after [edges $next rise] [expr {$fall - $period / 4}]]
            set on_complement [next_after [edges ${next}b fall] [expr {$fall - $period / 4}]]
            if {$complement ne "" && $on ne "" && $on_complement ne ""} {
                lappend order [expr {min($on, $on_complement) - max($fall, $complement)}]
            }
        }
    }
}

# Chopper: at each start of p1 outside reset and the test window the state must flip,
# breaking after p2d has fallen and before the new state makes
set windows [list $start $chop_fall $chop_rise [lindex $rst_rises 0] [lindex $releases 1] $stop]
set chopper_errors 0
set chopper_margin {}
set break_before_make {}
set gate_break_before_make {}
set settle {}
proc state {time} {
    global high low
    set a [level cha $time]
    set b [level chb $time]
    if {$a > $high && [level chab $time] < $low && $b < $low && [level chbb $time] > $high} {
        return A
    }
    if {$b > $high && [level chbb $time] < $low && $a < $low && [level chab $time] > $high} {
        return B
    }
    return none
}
foreach {from to} $windows {
    foreach rise [edges p1 rise] {
        if {$rise - $period / 4 < $from || $rise + $period / 4 > $to} {
            continue
        }
        set before [state [expr {$rise - $period / 4}]]
        set after [state [expr {$rise + $period / 4}]]
        if {$before eq "none" || $after eq "none" || $before eq $after} {
            incr chopper_errors
            puts "error: the chopper goes from state $before to state $after at [format %.4g $rise] s"
            continue
        }
        set old [string tolower $before]
        set new [string tolower $after]
        set window_start [expr {$rise - $period / 4}]
        set break [next_after [edges ch$old fall] $window_start]
        set break_complement [next_after [edges ch${old}b rise] $window_start]
        set make [next_after [edges ch$new rise] $window_start]
        set make_complement [next_after [edges ch${new}b fall] $window_start]
        set p2d_fall [last_before [edges p2d fall] $rise]
        lappend chopper_margin [expr {$break - $p2d_fall}]
        lappend break_before_make [expr {$make - $break}]
        lappend gate_break_before_make [expr {min($make, $make_complement) - max($break, $break_complement)}]
        set last 0
        foreach {name direction limit} [list ch$old fall $low ch${old}b rise $high ch$new rise $high ch${new}b fall $low] {
            set crossing [next_after [measure::crossings $times $wave($name) $limit $direction] $window_start]
            set last [expr {max($last, $crossing)}]
        }
        lappend settle [expr {$last - $rise}]
    }
}

# CHOP low must hold state A from one period after its fall until its rise
foreach time [lmap edge $times {expr {$edge > $chop_fall + $period && $edge < $chop_rise ? $edge : [continue]}}] {
    if {[state $time] ne "A"} {
        incr chopper_errors
        puts "error: the chopper is not held in state A at [format %.4g $time] s with CHOP low"
        break
    }
}

# The first state after each reset must be the same
set first {}
foreach release $releases {
    set rise [next_after [edges p1 rise] $release]
    lappend first [state [expr {$rise + $period / 4}]]
}
if {[lindex $first 0] ne [lindex $first 1]} {
    incr chopper_errors
    puts "error: the first chopper states after the two resets differ: $first"
}
puts "first chopper state after reset: [lindex $first 0]"

# Reset: asserted with the pin, released on the first falling clock edge after the pin falls
set release_delays {}
foreach fall $rst_falls release $releases {
    set clock [next_after [edges clk fall] $fall]
    lappend release_delays [expr {$release - $clock}]
}
set assert [expr {[next_after $rsts_rises [lindex $rst_rises 0]] - [lindex $rst_rises 0]}]

# Slowest 10 to 90 % edge of any line after the first release
set slowest 0
set slowest_line ""
foreach name $lines {
    set rising_low [measure::crossings $times $wave($name) $low rise]
    set rising_high [measure::crossings $times $wave($name) $high rise]
    set falling_high [measure::crossings $times $wave($name) $high fall]
    set falling_low [measure::crossings $times $wave($name) $low fall]
    foreach edge [edges $name rise] {
        if {$edge > $start} {
            set span [expr {[next_after $rising_high $edge] - [last_before $rising_low $edge]}]
            if {$span > $slowest} {
                set slowest $span
                set slowest_line $name
            }
        }
    }
    foreach edge [edges $name fall] {
        if {$edge > $start} {
            set span [expr {[next_after $falling_low $edge] - [last_before $falling_high $edge]}]
            if {$span > $slowest} {
                set slowest $span
                set slowest_line $name
            }
        }
    }
}
puts "slowest edge on $slowest_line"

foreach list {nonoverlap lag order chopper_margin break_before_make gate_break_before_make settle} {
    if {[llength [set $list]] == 0} {
        error "no $list measured"
    }
}
measure::report nonoverlap_min_ns [expr {1e9 * [tcl::mathfunc::min {*}$nonoverlap]}]
measure::report nonoverlap_max_ns [expr {1e9 * [tcl::mathfunc::max {*}$nonoverlap]}]
measure::report lag_min_ns [expr {1e9 * [tcl::mathfunc::min {*}$lag]}]
measure::report lag_max_ns [expr {1e9 * [tcl::mathfunc::max {*}$lag]}]
measure::report order_margin_ns [expr {1e9 * [tcl::mathfunc::min {*}$order]}]
measure::report chopper_margin_ns [expr {1e9 * [tcl::mathfunc::min {*}$chopper_margin]}]
measure::report break_before_make_ns [expr {1e9 * [tcl::mathfunc::min {*}$break_before_make]}]
measure::report gate_break_before_make_ns [expr {1e9 * [tcl::mathfunc::min {*}$gate_break_before_make]}]
measure::report chopper_settle_ns [expr {1e9 * [tcl::mathfunc::max {*}$settle]}]
measure::report edge_ns [expr {1e9 * $slowest}]
measure::report release_ns [expr {1e9 * [lindex $release_delays 0]}]
measure::report release_again_ns [expr {1e9 * [lindex $release_delays 1]}]
measure::report assert_ns [expr {1e9 * $assert}]
measure::report chopper_after_reset [expr {[lindex $first 0] eq "A" ? 1 : 0}]
measure::report chopper_errors $chopper_errors
measure::report phase_errors $phase_errors
