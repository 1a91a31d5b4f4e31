# Real-number model runs in Icarus

namespace eval modelsim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable names {w_in1 w_dac1 w_in2 w_dac2 leak1 leak2 swing1 swing2 settle1 settle2 slew1 slew2
        comp_offset comp_hyst noise1 noise2}
}

# Read the block parameters, NAME VALUE SOURCE a line, failing on a missing or garbled one
proc modelsim::read_params {path {needed {}}} {
    if {![file readable $path]} {
        error "no parameter file $path"
    }
    set handle [open $path]
    set params [dict create]
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 1]]} {
            close $handle
            error "garbled parameter line in $path: $line"
        }
        lassign $line name value source
        dict set params $name [list $value $source]
    }
    close $handle
    foreach name $needed {
        if {![dict exists $params $name]} {
            error "$path has no parameter $name"
        }
    }
    return $params
}

# Turn parameters into the model's plusargs, leaving out the noise when asked
proc modelsim::plusargs {params fs {noise 1}} {
    variable names
    set arguments [list +fs=$fs]
    foreach name $names {
        if {![dict exists $params $name]} {
            continue
        }
        if {!$noise && $name in {noise1 noise2}} {
            continue
        }
        lappend arguments +$name=[lindex [dict get $params $name] 0]
    }
    return $arguments
}

# Compile the model and its testbench into a folder
proc modelsim::compile {folder} {
    variable root
    if {[auto_execok iverilog] eq ""} {
        error "iverilog is missing"
    }
    set binary [file join $folder model.vvp]
    exec iverilog -g2012 -o $binary [file join $root model modulator.sv] [file join $root benches model_tb.sv] 2>@1
    return $binary
}

# Run one record and return what the testbench printed
proc modelsim::run {binary arguments} {
    set output [exec vvp -n $binary {*}$arguments 2>@1]
    if {![regexp -line {^done: (\d+) bits} $output -> count]} {
        error "the model run ended early:\n$output"
    }
    return $output
}

# Mean of a bit file, as +1 and -1, over its first count bits
proc modelsim::bit_mean {path count} {
    set handle [open $path]
    set bits [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $bits] < $count} {
        error "$path holds [llength $bits] bits, fewer than $count"
    }
    set sum 0
    foreach bit [lrange $bits 0 [expr {$count - 1}]] {
        if {$bit ni {0 1}} {
            error "$path holds a bit that is neither 0 nor 1: $bit"
        }
        incr sum [expr {2 * $bit - 1}]
    }
    return [expr {double($sum) / $count}]
}

# Read the state extremes of a record line, "NAME: v1 LOW to HIGH, v2 LOW to HIGH"
proc modelsim::extremes {output name} {
    if {![regexp -line "^$name: v1 (\\S+) to (\\S+), v2 (\\S+) to (\\S+)\$" $output -> low1 high1 low2 high2]} {
        error "no $name extremes in the model's output"
    }
    return [list $low1 $high1 $low2 $high2]
}

# Least-squares fit of y = a x1 + b x2
proc modelsim::fit2 {x1 x2 y} {
    if {[llength $x1] != [llength $y] || [llength $x2] != [llength $y]} {
        error "the weight fit needs lists of equal length"
    }
    set s11 0.0; set s12 0.0; set s22 0.0; set t1 0.0; set t2 0.0
    foreach a $x1 b $x2 c $y {
        set s11 [expr {$s11 + $a * $a}]
        set s12 [expr {$s12 + $a * $b}]
        set s22 [expr {$s22 + $b * $b}]
        set t1 [expr {$t1 + $a * $c}]
        set t2 [expr {$t2 + $b * $c}]
    }
    set det [expr {$s11 * $s22 - $s12 * $s12}]
    if {abs($det) < 1e-12} {
        error "the weight fit is singular"
    }
    return [list [expr {($t1 * $s22 - $t2 * $s12) / $det}] [expr {($t2 * $s11 - $t1 * $s12) / $det}]]
}
