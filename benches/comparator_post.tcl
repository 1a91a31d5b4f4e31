# Offset, decision time, kickback and output edges of the comparator

source [file join [file dirname [info script]] measure.tcl]

set table [measure::record comparator.txt $argv]
set times [measure::column $table time]
set plus_source [measure::column $table v(inp_s)]
set minus_source [measure::column $table v(inn_s)]
set plus [measure::column $table v(inp)]
set minus [measure::column $table v(inn)]
set p1 [measure::column $table v(p1)]
set latch [measure::column $table v(d)]
set latch_bar [measure::column $table v(db)]
set dout [measure::column $table v(dout)]
set dclk [measure::column $table v(dclk)]
set supply [tcl::mathfunc::max {*}[measure::column $table v(avdd)]]
set period [lindex [measure::column $table period] 0]
set logic [lindex [measure::column $table logic_level] 0]
set sign_start [lindex [measure::column $table sign_start] 0]
set ramp_start [lindex [measure::column $table ramp_start] 0]
set input [measure::difference $plus_source $minus_source]

# Take every decision that the record holds to the middle of the following p2
set rises {}
foreach rise [measure::crossings $times $p1 [expr {0.5 * $supply}] rise] {
    if {$rise > $sign_start && $rise + 0.75 * $period < [lindex $times end]} {
        lappend rises $rise
    }
}
set clocks [measure::crossings $times $dclk [expr {0.5 * $logic}] rise]
puts "[llength $rises] decisions, [llength $clocks] rising edges of DCLK"
if {[llength $rises] == 0} {
    error "p1 never rises after [format %.4g $sign_start] s"
}

# Read each bit from DOUT at the next rise of DCLK, or in the middle of p2 when DCLK has none
set levels {}
set bits {}
set clocked {}
foreach rise $rises {
    set clock ""
    foreach edge $clocks {
        if {$edge > $rise && $edge < $rise + $period} {
            set clock $edge
            break
        }
    }
    set sample [expr {$clock eq "" ? $rise + 0.75 * $period : $clock}]
    lappend levels [measure::value_at $times $input $rise]
    lappend bits [expr {[measure::value_at $times $dout $sample] > 0.5 * $logic}]
    lappend clocked [expr {$clock ne ""}]
}

# Count wrong or unclocked decisions before the ramp, by the sign of the input
set changes {}
foreach wave [list $latch $latch_bar] {
    foreach direction {rise fall} {
        lappend changes {*}[measure::crossings $times $wave [expr {0.5 * $supply}] $direction]
    }
}
set wrong_pos 0
set wrong_neg 0
set small 0
set resolve 0.0
foreach rise $rises level $levels bit $bits clock $clocked {
    if {$rise >= $ramp_start} {
        continue
    }
    if {$level > 0 && (!$bit || !$clock)} {
        incr wrong_pos
    }
    if {$level < 0 && ($bit || !$clock)} {
        incr wrong_neg
    }

    # Time the SR latch at 1 mV: p1's rise to the later of D and DB crossing mid-supply
    if {abs($level) < 0.01} {
        incr small
        foreach edge $changes {
            if {$edge > $rise && $edge < $rise + $period} {
                set resolve [expr {max($resolve, $edge - $rise)}]
            }
        }
    }
}
puts "$small decisions at 1 mV, $wrong_pos wrong at positive and $wrong_neg at negative inputs"

# A latch that never changed at 1 mV is charged the whole of p1
if {$resolve == 0.0} {
    set resolve [expr {0.5 * $period}]
}

# Find the thresholds of the rising and the falling ramp
set ramp_levels {}
set ramp_bits {}
foreach rise $rises level $levels bit $bits {
    if {$rise >= $ramp_start} {
        lappend ramp_levels $level
        lappend ramp_bits $bit
    }
}
if {[llength $ramp_levels] < 4} {
    error "only [llength $ramp_levels] decisions on the ramp"
}
set top [lsearch -exact $ramp_levels [tcl::mathfunc::max {*}$ramp_levels]]
set up [measure::switch_point [lrange $ramp_levels 0 $top] [lrange $ramp_bits 0 $top]]
set down [measure::switch_point [lrange $ramp_levels $top end] [lrange $ramp_bits $top end]]
puts "thresholds [format %.3f [expr {1e3 * $up}]] mV rising and [format %.3f [expr {1e3 * $down}]] mV falling"

# Take the kickback in each decision's window, from just before p1 to past its end, clear of the input's steps
set kickback 0.0
set kickback_dm 0.0
set window 0
foreach time $times a $plus b $minus a_source $plus_source b_source $minus_source {
    while {$window < [llength $rises] && $time > [lindex $rises $window] + 0.6 * $period} {
        incr window
    }
    if {$window == [llength $rises]} {
        break
    }
    if {$time >= [lindex $rises $window] - 0.1 * $period} {
        set kickback [expr {max($kickback, abs($a - $a_source), abs($b - $b_source))}]
        set kickback_dm [expr {max($kickback_dm, abs($a - $b - $a_source + $b_source))}]
    }
}

# Take the slowest 10 to 90 % edge of DOUT and DCLK
set edges [concat \
    [measure::edge_times $times $dout [expr {0.1 * $logic}] [expr {0.9 * $logic}] $sign_start] \
    [measure::edge_times $times $dclk [expr {0.1 * $logic}] [expr {0.9 * $logic}] $sign_start]]
if {[llength $edges] == 0} {
    error "DOUT and DCLK have no whole edge after [format %.4g $sign_start] s"
}
puts "[llength $edges] edges of DOUT and DCLK"

measure::report offset_mv [expr {1e3 * 0.5 * ($up + $down)}]
measure::report hysteresis_mv [expr {1e3 * ($up - $down)}]
measure::report resolve_ns [expr {1e9 * $resolve}]
measure::report kickback_mv [expr {1e3 * $kickback}]
measure::report kickback_dm_mv [expr {1e3 * $kickback_dm}]
measure::report dout_edge_ns [expr {1e9 * [tcl::mathfunc::max {*}$edges]}]
measure::report wrong_pos $wrong_pos
measure::report wrong_neg $wrong_neg
