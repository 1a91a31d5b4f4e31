# Waveform measurements for the benches

namespace eval measure {}

# Read an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set header [gets $handle]
    set names [regsub -all {\s+} [string trim $header] { }]
    set names [split $names { }]
    if {[llength $names] < 2} {
        close $handle
        error "$path has no column names"
    }
    foreach name $names {
        set columns($name) {}
    }
    set row 1
    while {[gets $handle line] >= 0} {
        incr row
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set values [regsub -all {\s+} $line { }]
        set values [split $values { }]
        if {[llength $values] != [llength $names]} {
            close $handle
            error "$path line $row has [llength $values] values, not [llength $names]"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                close $handle
                error "$path line $row: '$value' is not a number"
            }
            lappend columns($name) $value
        }
    }
    close $handle
    if {[llength $columns([lindex $names 0])] < 2} {
        error "$path holds fewer than two samples"
    }
    return [array get columns]
}

# Read a bench's record: the file named on the command line, else the one the deck wrote in its run folder
proc measure::record {name arguments} {
    global env
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set path [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $folder $name]}]
    puts "reading $path"
    return [read_table $path]
}

# Take one column by name, failing when it is absent
proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column '$name' among [lsort [dict keys $table]]"
    }
    return [dict get $table $name]
}

# List the times where a waveform crosses a level, by linear interpolation
proc measure::crossings {times values level direction} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous < $level && $value >= $level}]
        set falling [expr {$previous > $level && $value <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            set fraction [expr {($level - $previous) / double($value - $previous)}]
            lappend found [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# Interpolate a waveform at one time
proc measure::value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Take the first count clock edges later than a time
proc measure::edges_after {edges time count} {
    set chosen {}
    foreach edge $edges {
        if {$edge > $time && [llength $chosen] < $count} {
            lappend chosen $edge
        }
    }
    if {[llength $chosen] < $count} {
        error "only [llength $chosen] clock edges after $time, $count needed"
    }
    return $chosen
}

# Average the bits read at the given edges, a high level counting +1 and a low one -1
proc measure::bit_mean {times data edges threshold} {
    set sum 0
    foreach edge $edges {
        set level [value_at $times $data $edge]
        incr sum [expr {$level > $threshold ? 1 : -1}]
    }
    return [expr {double($sum) / [llength $edges]}]
}

# Average a waveform over a window by the trapezoid rule
proc measure::average {times values start stop} {
    if {$stop <= $start} {
        error "empty window $start to $stop"
    }
    set area 0.0
    set previous_time $start
    set previous [value_at $times $values $start]
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        if {$time >= $stop} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
    }
    set last [value_at $times $values $stop]
    set area [expr {$area + 0.5 * ($last + $previous) * ($stop - $previous_time)}]
    return [expr {$area / ($stop - $start)}]
}

# Time from the start of a phase until a step stays within tolerance of its end value.
# A step that ends farther than reach from its target never settled and gets the whole phase.
proc measure::settle_time {times values start stop target tolerance reach} {
    set final [value_at $times $values $stop]
    if {abs($final - $target) > $reach} {
        return [expr {$stop - $start}]
    }
    set last_out $start
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$time > $stop} {
            break
        }
        if {abs($value - $final) > $tolerance} {
            set last_out $time
        }
    }
    return [expr {$last_out - $start}]
}

# Time a step takes from 10 % to 90 % of its size
proc measure::slew_time {times values start stop} {
    set begin [value_at $times $values $start]
    set final [value_at $times $values $stop]
    set size [expr {$final - $begin}]
    if {$size == 0} {
        return [expr {$stop - $start}]
    }
    set direction [expr {$size > 0 ? "rise" : "fall"}]
    set window_times {}
    set window_values {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    set low [crossings $window_times $window_values [expr {$begin + 0.1 * $size}] $direction]
    set high [crossings $window_times $window_values [expr {$begin + 0.9 * $size}] $direction]
    if {[llength $low] == 0 || [llength $high] == 0} {
        return [expr {$stop - $start}]
    }
    return [expr {[lindex $high 0] - [lindex $low 0]}]
}

# Extremes of a waveform over a window
proc measure::extremes {times values start stop} {
    set low Inf
    set high -Inf
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    if {$low == Inf} {
        error "no samples between $start and $stop"
    }
    return [list $low $high]
}

# Durations of the edges from one level to the other that end after a time, rising and falling alike.
# Each edge starts at the last crossing of its near level before it reaches the far one,
# so a runt that turns back before the far level is no edge.
proc measure::edge_times {times values low high start} {
    set durations {}
    foreach direction {rise fall} {
        set near [crossings $times $values [expr {$direction eq "rise" ? $low : $high}] $direction]
        set far [crossings $times $values [expr {$direction eq "rise" ? $high : $low}] $direction]
        foreach end $far {
            if {$end <= $start} {
                continue
            }
            set begin ""
            foreach time $near {
                if {$time > $end} {
                    break
                }
                set begin $time
            }
            if {$begin ne ""} {
                lappend durations [expr {$end - $begin}]
            }
        }
    }
    return $durations
}

# Input at which a run of decisions over a monotonic sweep changes from one bit to the other,
# taken half-way between the two inputs around the first change. A sweep that never changes
# gives its lowest input when every bit is 1 and its highest when every bit is 0.
proc measure::switch_point {levels bits} {
    if {[llength $levels] < 2 || [llength $levels] != [llength $bits]} {
        error "a sweep needs at least two decisions, each with its input"
    }
    set first [lindex $bits 0]
    for {set index 1} {$index < [llength $bits]} {incr index} {
        if {[lindex $bits $index] != $first} {
            return [expr {0.5 * ([lindex $levels [expr {$index - 1}]] + [lindex $levels $index])}]
        }
    }
    return [expr {$first ? [tcl::mathfunc::min {*}$levels] : [tcl::mathfunc::max {*}$levels]}]
}

# Subtract one waveform from another, sample by sample
proc measure::difference {plus minus} {
    set result {}
    foreach a $plus b $minus {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# Multiply two waveforms, sample by sample
proc measure::product {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a * $b}]
    }
    return $result
}

# Print a figure as signoff reads it
proc measure::report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Phase margin of a loop gain given as real and imaginary parts over rising frequency.
# Returns the margin in degrees and the unity-gain frequency, or 0 and 0 with no crossing.
proc measure::phase_margin {frequencies real imaginary} {
    set unwrapped {}
    set previous ""
    set offset 0.0
    foreach re $real im $imaginary {
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase + $offset - $previous > 180} {
                set offset [expr {$offset - 360}]
            }
            while {$phase + $offset - $previous < -180} {
                set offset [expr {$offset + 360}]
            }
        }
        set previous [expr {$phase + $offset}]
        lappend unwrapped $previous
    }
    set magnitudes [lmap re $real im $imaginary {expr {hypot($re, $im)}}]
    if {[lindex $magnitudes 0] <= 1.0} {
        return {0 0}
    }

    # A loop whose low-frequency gain is not negative feedback has no margin
    if {cos([lindex $unwrapped 0] * acos(-1) / 180.0) < 0} {
        return {0 0}
    }
    for {set index 1} {$index < [llength $magnitudes]} {incr index} {
        set high [lindex $magnitudes [expr {$index - 1}]]
        set low [lindex $magnitudes $index]
        if {$high > 1.0 && $low <= 1.0} {
            set f0 [lindex $frequencies [expr {$index - 1}]]
            set f1 [lindex $frequencies $index]
            set fraction [expr {log($high) / (log($high) - log($low))}]
            set crossing [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
            set p0 [lindex $unwrapped [expr {$index - 1}]]
            set p1 [lindex $unwrapped $index]
            set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
            set start [lindex $unwrapped 0]
            # Refer the phase to the low-frequency phase of a negative-feedback loop, 0 or 360 degrees
            set start_turns [expr {round($start / 360.0)}]
            return [list [expr {180.0 + $phase - 360.0 * $start_turns}] $crossing]
        }
    }
    return {0 0}
}
