# Comparator and overload measurements

package require tcltest 2
namespace import -force tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]
set cases [file join $root tests cases]

# Write columns given as breakpoints (time value ...) on the union of their times
proc write_breakpoints {name columns} {
    set grid {}
    dict for {column points} $columns {
        foreach {time value} $points {
            lappend grid $time
        }
    }
    set grid [lsort -real -unique $grid]
    set path [file join [tcltest::temporaryDirectory] $name]
    set handle [open $path w]
    puts $handle [join [concat time [dict keys $columns]] "  "]
    set waves {}
    dict for {column points} $columns {
        set times {}
        set values {}
        foreach {time value} $points {
            lappend times $time
            lappend values $value
        }
        lappend waves [list $times $values]
    }
    foreach time $grid {
        set row [list [format %.12e $time]]
        foreach wave $waves {
            lassign $wave times values
            if {$time <= [lindex $times 0]} {
                lappend row [format %.9e [lindex $values 0]]
            } elseif {$time >= [lindex $times end]} {
                lappend row [format %.9e [lindex $values end]]
            } else {
                lappend row [format %.9e [measure::value_at $times $values $time]]
            }
        }
        puts $handle [join $row "  "]
    }
    close $handle
    return $path
}

proc run_post {script path} {
    global root
    set output [exec tclsh [file join $root benches $script] $path]
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Inputs of the comparator bench's decisions: five to start, +/-1 mV, +/-1.4 V, +/-1 mV,
# then a ramp in 1 mV steps from -10 to +10 mV and back
proc decision_levels {} {
    set levels {0.001 0.001 0.001 0.001 0.001}
    foreach level {-0.001 0.001 -0.001 0.001 -0.001 0.001 -0.001 0.001 -1.4 1.4 -1.4 1.4 -0.001 0.001 -0.001 0.001} {
        lappend levels $level
    }
    for {set step -10} {$step <= 10} {incr step} {
        lappend levels [expr {1e-3 * $step}]
    }
    for {set step 9} {$step >= -10} {incr step -1} {
        lappend levels [expr {1e-3 * $step}]
    }
    return $levels
}

# A comparator record, 1 us a decision, p1 rising 10 ns into each period.
# Options: offset and hysteresis (V), sign (-1 inverts every bit), latch and latch_bar (D and DB delays, s),
# dout_edge and dclk_edge (0 to 100 % edge times, s), kick_plus and kick_minus (spikes on INP in decision 8
# and on INN in decision 30, V), clock (0 for a DCLK that never moves)
proc comparator_record {name args} {
    set options [dict merge {offset 0.2e-3 hysteresis 0 sign 1 latch 20e-9 latch_bar 12e-9 dout_edge 5e-9 dclk_edge 2.5e-9
        kick_plus 3e-3 kick_minus -5e-3 clock 1} $args]
    dict with options {}
    set period 1e-6
    set supply 3.3
    set logic 1.2
    set levels [decision_levels]
    set count [llength $levels]
    foreach column {plus_s minus_s plus minus p1 d db dout dclk} {
        set $column {}
    }
    set bit 0
    set previous 0.0
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$k * $period}]
        set rise [expr {$start + 10e-9}]
        set level [lindex $levels $k]

        # Step the input in the middle of the p2 before the decision
        set change [expr {$start - 0.25 * $period}]
        set points [expr {$k ? [list $change $previous [expr {$change + 2e-9}] $level] : [list 0 $level]}]
        foreach {time value} $points {
            lappend plus_s $time [expr {1.5 + 0.5 * $value}]
            lappend minus_s $time [expr {1.5 - 0.5 * $value}]
        }
        set previous $level

        # Decide with an offset and hysteresis
        set threshold [expr {$offset + ($bit ? -0.5 : 0.5) * $hysteresis}]
        set new [expr {($level > $threshold) == ($sign > 0)}]
        lappend p1 [expr {$rise - 0.5e-9}] 0 [expr {$rise + 0.5e-9}] $supply \
            [expr {$start + 0.5 * $period}] $supply [expr {$start + 0.5 * $period + 1e-9}] 0
        if {$clock} {
            lappend dclk [expr {$start + 0.51 * $period}] 0 [expr {$start + 0.51 * $period + $dclk_edge}] $logic \
                [expr {$start + 0.99 * $period - $dclk_edge}] $logic [expr {$start + 0.99 * $period}] 0
        }
        if {$new != $bit} {
            set from [expr {$bit ? $supply : 0}]
            set to [expr {$new ? $supply : 0}]
            lappend d [expr {$rise + $latch - 0.5e-9}] $from [expr {$rise + $latch + 0.5e-9}] $to
            lappend db [expr {$rise + $latch_bar - 0.5e-9}] [expr {$supply - $from}] [expr {$rise + $latch_bar + 0.5e-9}] [expr {$supply - $to}]
            set begin [expr {$rise + max($latch, $latch_bar) + 1e-9}]
            lappend dout $begin [expr {$bit ? $logic : 0}] [expr {$begin + $dout_edge}] [expr {$new ? $logic : 0}]
        }
        set bit $new
    }

    set end [expr {$count * $period}]
    if {!$clock} {
        set dclk [list 0 0 $end 0]
    }
    set ramp_start [expr {20.75 * $period}]
    set columns [dict create \
        v(inp_s) [sorted $plus_s] v(inn_s) [sorted $minus_s] v(inp) [sorted [spiked $plus_s 8 $kick_plus]] \
        v(inn) [sorted [spiked $minus_s 30 $kick_minus]] v(p1) $p1 v(d) [concat {0 0} $d] v(db) [concat [list 0 $supply] $db] \
        v(dout) [concat {0 0} $dout] v(dclk) [concat {0 0} $dclk] v(avdd) [list 0 $supply $end $supply] \
        period [list 0 $period] logic_level [list 0 $logic] sign_start [list 0 [expr {4.75 * $period}]] ramp_start [list 0 $ramp_start]]
    write_breakpoints $name $columns
}

# Sort breakpoints by time
proc sorted {points} {
    set pairs {}
    foreach {time value} $points {
        lappend pairs [list $time $value]
    }
    return [concat {*}[lsort -real -index 0 $pairs]]
}

# Add a 2 ns spike of a height to a source waveform 1 ns after p1 rises in a decision,
# and one of 50 mV where the input steps before decision 40, which no window may see
proc spiked {points decision height} {
    set times {}
    set values {}
    foreach {time value} [sorted $points] {
        lappend times $time
        lappend values $value
    }
    set extra {}
    foreach {at size} [list [expr {$decision * 1e-6 + 11e-9}] $height [expr {39.75e-6 + 1e-9}] 0.05] {
        foreach offset {-1e-9 0 1e-9} scale {0 1 0} {
            set time [expr {$at + $offset}]
            lappend extra $time [expr {[measure::value_at $times $values $time] + $scale * $size}]
        }
    }
    return [concat $points $extra]
}

set names_needed {offset_mv hysteresis_mv resolve_ns kickback_mv kickback_dm_mv dout_edge_ns wrong_pos wrong_neg}

test edge-times-slowest {the slowest 10 to 90 % edge is found, rising or falling} -body {
    set slow_fall [measure::edge_times {0 10e-9 20e-9 30e-9 50e-9 60e-9} {0 0 1 1 0 0} 0.1 0.9 0]
    set slow_rise [measure::edge_times {0 10e-9 30e-9 40e-9 50e-9 60e-9} {0 0 1 1 0 0} 0.1 0.9 0]
    list [near [tcl::mathfunc::max {*}$slow_fall] 16e-9 1e-15] [near [tcl::mathfunc::max {*}$slow_rise] 16e-9 1e-15] \
        [near [tcl::mathfunc::min {*}$slow_fall] 8e-9 1e-15] [near [tcl::mathfunc::min {*}$slow_rise] 8e-9 1e-15]
} -result {1 1 1 1}

test edge-times-runt {a runt that turns back before 90 % is no edge, and edges before the start are left out} -body {
    set times {0 1 2 3 4 5 6 7}
    set values {0 0.5 0 1 1 1 0 0}
    lmap duration [measure::edge_times $times $values 0.1 0.9 1.5] {near $duration 0.8 1e-12}
} -result {1 1}

test switch-point-sign {the threshold of a sweep keeps its sign} -body {
    set levels {-3 -2 -1 0 1 2 3}
    list [measure::switch_point $levels {0 0 0 0 0 1 1}] [measure::switch_point $levels {0 1 1 1 1 1 1}] \
        [measure::switch_point [lreverse $levels] {1 1 1 1 1 0 0}]
} -result {1.5 -2.5 -1.5}

test switch-point-never {a sweep that never switches reads as its far end} -body {
    list [measure::switch_point {-3 0 3} {1 1 1}] [measure::switch_point {3 0 -3} {1 1 1}] [measure::switch_point {-3 0 3} {0 0 0}]
} -result {-3 -3 3}

test switch-point-short {a sweep with one decision or a bit missing fails} -body {
    measure::switch_point {-3 0 3} {0 1}
} -returnCodes error -match glob -result {*at least two decisions*}

test comparator-offset {an offset of +3 and -3 mV with 1 mV of hysteresis reads with its sign} -body {
    set positive [run_post comparator_post.tcl [comparator_record positive.txt offset 3.3e-3 hysteresis 1e-3]]
    set negative [run_post comparator_post.tcl [comparator_record negative.txt offset -3.3e-3 hysteresis 1e-3]]
    list [near [dict get $positive offset_mv] 3.0 1e-6] [near [dict get $positive hysteresis_mv] 1.0 1e-6] \
        [near [dict get $negative offset_mv] -3.0 1e-6] [near [dict get $negative hysteresis_mv] 1.0 1e-6]
} -result {1 1 1 1}

test comparator-figures {a known record gives every figure} -body {
    set figures [run_post comparator_post.tcl [comparator_record known.txt]]
    list [lsort [dict keys $figures]] [near [dict get $figures resolve_ns] 20 1e-3] [near [dict get $figures kickback_mv] 5 1e-3] \
        [near [dict get $figures dout_edge_ns] 4 1e-3] [dict get $figures wrong_pos] [dict get $figures wrong_neg]
} -result [list [lsort $names_needed] 1 1 1 0 0]

test comparator-worst-either-order {the slower latch side, the larger kick and the slower output win in either order} -body {
    set figures [run_post comparator_post.tcl [comparator_record swapped.txt latch 12e-9 latch_bar 20e-9 \
        kick_plus -5e-3 kick_minus 3e-3 dout_edge 2.5e-9 dclk_edge 5e-9]]
    list [near [dict get $figures resolve_ns] 20 1e-3] [near [dict get $figures kickback_mv] 5 1e-3] [near [dict get $figures dout_edge_ns] 4 1e-3]
} -result {1 1 1}

test comparator-sign {a comparator of the wrong sign is wrong at every input before the ramp} -body {
    set figures [run_post comparator_post.tcl [comparator_record inverted.txt sign -1]]
    list [dict get $figures wrong_pos] [dict get $figures wrong_neg]
} -result {8 8}

test comparator-dead-clock {a DCLK that never rises makes every decision before the ramp wrong} -body {
    set figures [run_post comparator_post.tcl [comparator_record dead.txt clock 0]]
    list [dict get $figures wrong_pos] [dict get $figures wrong_neg]
} -result {8 8}

test comparator-missing {a record without DCLK fails} -body {
    set path [write_breakpoints short.txt [dict create v(inp_s) {0 1.5 1e-6 1.5} v(inn_s) {0 1.5 1e-6 1.5}]]
    run_post comparator_post.tcl $path
} -returnCodes error -match glob -result {*no column 'v(inp)'*}

test comparator-garbled {a record with a value that is no number fails} -body {
    run_post comparator_post.tcl [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*is not a number*}

# An overload record as the overload deck writes it: reset to 8.25 us, 128 bits of overload with one bit
# in eight against the sign, the overload's end at 136.75 us, then 20 bits of the overload's sign and
# alternating bits to 210 us; the states peak once during the overload and once, further, after it
proc overload_record {name sign peak1 peak2} {
    set period 1e-6
    set rows {}
    set previous 0.0
    for {set cycle 0} {$cycle < 210} {incr cycle} {
        set start [expr {$cycle * $period}]
        if {$cycle < 157} {
            set bit [expr {$sign > 0 ? $cycle % 8 != 3 : $cycle % 8 == 3}]
        } else {
            set bit [expr {$cycle % 2 == 0}]
        }
        foreach fraction {0.0 0.1 0.25 0.5 0.75} clock {0 0 0 1.2 1.2} {
            set time [expr {$start + $fraction * $period}]
            set reset [expr {$time < 8.25e-6 ? 3.3 : 0.0}]
            set data [expr {$fraction >= 0.1 ? ($bit ? 1.2 : 0.0) : $previous}]
            set v1 [expr {0.3 * $sign}]
            set v2 [expr {0.5 * $sign}]
            if {$cycle == 60 && $fraction == 0.25} {
                set v1 $peak1
                set v2 $peak2
            }
            if {$cycle == 180 && $fraction == 0.25} {
                set v1 [expr {2.0 * $peak1}]
                set v2 [expr {2.0 * $peak2}]
            }
            lappend rows [list $time $data $clock $reset [expr {1.5 + 0.5 * $v1}] [expr {1.5 - 0.5 * $v1}] \
                [expr {1.5 + 0.5 * $v2}] [expr {1.5 - 0.5 * $v2}] $period 1.2 136.75e-6]
        }
        set previous [expr {$bit ? 1.2 : 0.0}]
    }
    set path [file join [tcltest::temporaryDirectory] $name]
    set handle [open $path w]
    puts $handle [join {time v(dout) v(dclk) v(xdut.rsts) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) period vddl overload_end} "  "]
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.9e $value}] "  "]
    }
    close $handle
    return $path
}

test overload-means {one bit in eight against the input gives a mean of +0.75 or -0.75 over the 128 bits} -body {
    set positive [run_post overload_post.tcl [overload_record positive.txt 1 0.8 1.3]]
    set negative [run_post overload_post.tcl [overload_record negative.txt -1 -0.8 -1.3]]
    list [dict get $positive mean] [dict get $negative mean]
} -result {0.75 -0.75}

test overload-extremes {both states' extremes are taken during the overload alone, differential and a side} -body {
    set positive [run_post overload_post.tcl [overload_record positive.txt 1 0.8 1.3]]
    set negative [run_post overload_post.tcl [overload_record negative.txt -1 -0.8 -1.3]]
    list [dict get $positive v1_max] [dict get $positive v1_min] [dict get $positive v2_max] [dict get $positive v2_min] \
        [dict get $positive v2_side_max] [dict get $positive v2_side_min] [dict get $negative v2_min] [dict get $negative v1_min]
} -result {0.8 0.3 1.3 0.5 2.15 0.85 -1.3 -0.8}

# After the overload's end the bits keep the overload's pattern for 20 bits (zeros at bits 2, 10 and 18), then
# alternate from a zero: the window from bit 13 holds bits 13 to 19 (a sum of +5) and nine alternating bits
# (-1), so a mean of 4/16 = 0.25; the window from bit 12 sums to +6
test overload-recovery {the recovery is the first bit from which every 16-bit window has a mean within +/-0.25} -body {
    dict get [run_post overload_post.tcl [overload_record positive.txt 1 0.8 1.3]] recovery_cycles
} -result 13

test overload-missing {a record without integrator one's outputs fails} -body {
    set path [file join [tcltest::temporaryDirectory] bare.txt]
    set handle [open $path w]
    puts $handle "time  v(dout)  v(dclk)  v(xdut.rsts)  v(xdut.v2p)  v(xdut.v2n)  period  vddl  overload_end"
    puts $handle "0  0  0  0  1.5  1.5  1e-6  1.2  1e-4"
    puts $handle "1e-9  0  0  0  1.5  1.5  1e-6  1.2  1e-4"
    close $handle
    run_post overload_post.tcl $path
} -returnCodes error -match glob -result {*no column 'v(xdut.v1p)'*}
