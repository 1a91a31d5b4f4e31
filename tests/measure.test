# Waveform measurements of the benches

package require tcltest 2
namespace import -force tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]
set cases [file join $root tests cases]

# Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames
proc write_table {name names rows} {
    set path [file join [tcltest::temporaryDirectory] $name]
    set handle [open $path w]
    puts $handle [join $names "  "]
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.9e $value}] "  "]
    }
    close $handle
    return $path
}

# Run a bench's post script on a file and collect the figures it prints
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

test read-good {a wrdata file reads by column name} -body {
    set path [write_table good.txt {time v(a)} {{0 1} {1e-9 2} {2e-9 3}}]
    measure::column [measure::read_table $path] v(a)
} -result {1.000000000e+00 2.000000000e+00 3.000000000e+00}

test read-missing {a missing file fails} -body {
    measure::read_table [file join $cases absent.txt]
} -returnCodes error -match glob -result {no waveform file*}

test read-garbled {a value that is no number fails} -body {
    measure::read_table [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*is not a number*}

test read-short-row {a row with a value missing fails} -body {
    measure::read_table [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*has 2 values, not 3*}

test read-no-header {a file with no column names fails} -body {
    measure::read_table [file join $cases no_header.txt]
} -returnCodes error -match glob -result {*no column names*}

test column-absent {asking for a column the bench did not write fails} -body {
    set path [write_table one.txt {time v(a)} {{0 1} {1e-9 2}}]
    measure::column [measure::read_table $path] v(b)
} -returnCodes error -match glob -result {no column 'v(b)'*}

test crossings-direction {rising and falling crossings are told apart} -body {
    set times {0 1 2 3 4}
    set values {0 2 0 2 0}
    list [measure::crossings $times $values 1 rise] [measure::crossings $times $values 1 fall]
} -result {{0.5 2.5} {1.5 3.5}}

# Each bit is valid from three quarters into the period before until three quarters into its own,
# and is read at the rising clock edge half-way through its period
proc bit_waveform {bits} {
    set rows {}
    set period 1e-6
    set index 0
    set previous 0.0
    foreach bit $bits {
        set start [expr {$index * $period}]
        set level [expr {$bit ? 1.2 : 0.0}]
        foreach fraction {0.0 0.5 0.501 0.75 0.751 0.999} clock {0 0 1.2 1.2 1.2 1.2} {
            set data [expr {$fraction <= 0.75 ? $level : ($index + 1 < [llength $bits] ? ([lindex $bits [expr {$index + 1}]] ? 1.2 : 0.0) : $level)}]
            lappend rows [list [expr {$start + $fraction * $period}] $data $clock]
        }
        incr index
    }
    return $rows
}

test bit-mean-coding {bits count as +1 and -1, so three ones in four give +0.5} -body {
    set rows [bit_waveform {1 1 1 0 0}]
    set table [measure::read_table [write_table bits.txt {time v(dout) v(dclk)} $rows]]
    set times [measure::column $table time]
    set edges [lrange [measure::crossings $times [measure::column $table v(dclk)] 0.6 rise] 0 3]
    measure::bit_mean $times [measure::column $table v(dout)] $edges 0.6
} -result 0.5

test bit-mean-edge {bits are read at the rising clock edge, not the falling one} -body {
    set rows [bit_waveform {1 1 1 0 0}]
    set table [measure::read_table [write_table bits.txt {time v(dout) v(dclk)} $rows]]
    set times [measure::column $table time]
    set rising [lrange [measure::crossings $times [measure::column $table v(dclk)] 0.6 rise] 0 3]
    set falling [lrange [measure::crossings $times [measure::column $table v(dclk)] 0.6 fall] 0 3]
    list [measure::bit_mean $times [measure::column $table v(dout)] $rising 0.6] \
        [measure::bit_mean $times [measure::column $table v(dout)] $falling 0.6]
} -result {0.5 0.0}

# A whole modulator record: reset, 128 bits at three in four, reset, 128 bits at one in four
proc modulator_record {polarity} {
    set period 1e-6
    set rows {}
    set previous 0.0
    for {set cycle 0} {$cycle < 280} {incr cycle} {
        set start [expr {$cycle * $period}]
        if {$cycle < 140} {
            set bit [expr {$cycle % 4 != 3}]
            set current -1e-3
        } else {
            set bit [expr {$cycle % 4 == 0}]
            set current -2e-3
        }
        if {!$polarity} {
            set bit [expr {!$bit}]
        }
        foreach fraction {0.0 0.1 0.25 0.5 0.75} clock {0 0 0 1.2 1.2} {
            set time [expr {$start + $fraction * $period}]
            set reset [expr {($time < 8.25e-6 || ($time > 139.25e-6 && $time < 147.25e-6)) ? 3.3 : 0.0}]
            set data [expr {$fraction >= 0.1 ? ($bit ? 1.2 : 0.0) : $previous}]
            lappend rows [list $time $data $clock $reset 3.3 $current $period 1.2]
        }
        set previous [expr {$bit ? 1.2 : 0.0}]
    }
    return $rows
}

test modulator-post {means and power of a known record} -body {
    set path [write_table modulator.txt {time v(dout) v(dclk) v(xdut.rsts) v(avdd) i(vavdd) period vddl} [modulator_record 1]]
    set figures [run_post modulator_post.tcl $path]
    list [dict get $figures mean_pos] [dict get $figures mean_neg] [near [dict get $figures power_mw] 4.95 0.01]
} -result {0.5 -0.5 1}

test modulator-post-sign {an inverted bit stream gives means of the other sign} -body {
    set path [write_table modulator.txt {time v(dout) v(dclk) v(xdut.rsts) v(avdd) i(vavdd) period vddl} [modulator_record 0]]
    set figures [run_post modulator_post.tcl $path]
    list [dict get $figures mean_pos] [dict get $figures mean_neg]
} -result {-0.5 0.5}

test modulator-post-dead-clock {a clock that never runs gives means of 0, never a pass} -body {
    set rows [lmap row [modulator_record 1] {lset row 2 0.0}]
    set path [write_table modulator.txt {time v(dout) v(dclk) v(xdut.rsts) v(avdd) i(vavdd) period vddl} $rows]
    set figures [run_post modulator_post.tcl $path]
    list [dict get $figures mean_pos] [dict get $figures mean_neg]
} -result {0 0}

test modulator-post-missing {a record with no DOUT column fails} -body {
    set path [write_table modulator.txt {time v(dclk) v(xdut.rsts)} {{0 0 0} {1e-9 0 0}}]
    run_post modulator_post.tcl $path
} -returnCodes error -match glob -result {*no column 'v(dout)'*}

# An exponential step of 0.5 V with a 10 ns time constant, from 0 to 400 ns
proc step_rows {tau final} {
    set rows {}
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 1e-10}]
        lappend rows [list $time [expr {$final * (1 - exp(-$time / $tau))}]]
    }
    return $rows
}

test settle-exponential {settling to 0.1 % takes ln(1000) time constants} -body {
    set table [measure::read_table [write_table step.txt {time v(v1)} [step_rows 10e-9 0.5]]]
    set settle [measure::settle_time [measure::column $table time] [measure::column $table v(v1)] 0 400e-9 0.5 5e-4 0.025]
    near $settle [expr {10e-9 * log(1000)}] 0.2e-9
} -result 1

test settle-never {a step that ends at a rail never settled and takes the whole phase} -body {
    set table [measure::read_table [write_table step.txt {time v(v1)} [step_rows 10e-9 2.8]]]
    set settle [measure::settle_time [measure::column $table time] [measure::column $table v(v1)] 0 400e-9 0.5 5e-4 0.025]
    near $settle 400e-9 1e-15
} -result 1

test slew-ramp {a 100 ns ramp takes 80 ns from 10 % to 90 %} -body {
    set rows [list {0 0} {100e-9 0.5} {400e-9 0.5}]
    set table [measure::read_table [write_table ramp.txt {time v(v1)} $rows]]
    near [measure::slew_time [measure::column $table time] [measure::column $table v(v1)] 0 400e-9] 80e-9 1e-12
} -result 1

test extremes-order {the extremes do not depend on the order of the values} -body {
    list [measure::extremes {0 1 2} {1 3 -2} 0 2] [measure::extremes {0 1 2} {-2 3 1} 0 2]
} -result {{-2 3} {-2 3}}

# Integrator one's output drifting by a fixed step each cycle
proc drift_record {step} {
    set rows {}
    set period 1e-6
    for {set cycle 0} {$cycle < 136} {incr cycle} {
        foreach fraction {0.0 0.05 0.5 0.55} clock {0 3.3 3.3 0} {
            set time [expr {($cycle + $fraction) * $period}]
            set reset [expr {$time < 4.75e-6 ? 3.3 : 0.0}]
            set v1 [expr {$cycle * $step}]
            lappend rows [list $time [expr {1.5 + $v1 / 2}] [expr {1.5 - $v1 / 2}] $clock $reset]
        }
    }
    return $rows
}

test offset-post {a drift of 1 mV a cycle is 4 mV at the input, with its sign} -body {
    set up [run_post int1_offset_post.tcl [write_table up.txt {time v(v1p) v(v1n) v(p1) v(rsts)} [drift_record 1e-3]]]
    set down [run_post int1_offset_post.tcl [write_table down.txt {time v(v1p) v(v1n) v(p1) v(rsts)} [drift_record -1e-3]]]
    list [near [dict get $up offset_uv] 4000 1] [near [dict get $down offset_uv] -4000 1]
} -result {1 1}

# Two-pole and three-pole loops with known margins
proc loop_gain {gain poles frequencies} {
    set real {}
    set imaginary {}
    foreach frequency $frequencies {
        set re $gain
        set im 0.0
        foreach pole $poles {
            set a 1.0
            set b [expr {$frequency / $pole}]
            set denominator [expr {$a * $a + $b * $b}]
            set next_re [expr {($re * $a + $im * $b) / $denominator}]
            set im [expr {($im * $a - $re * $b) / $denominator}]
            set re $next_re
        }
        lappend real $re
        lappend imaginary $im
    }
    return [list $real $imaginary]
}

proc expected_margin {gain poles} {
    set low 1.0
    set high 1e12
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude $gain
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1, $middle / $pole)}]
        }
        if {$magnitude > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase - atan($low / $pole) * 180 / acos(-1)}]
    }
    return [expr {180 + $phase}]
}

set frequencies {}
for {set index 0} {$index <= 200} {incr index} {
    lappend frequencies [expr {10 ** ($index / 20.0)}]
}

test margin-two-pole {a two-pole loop gives its analytic margin} -body {
    lassign [loop_gain 1000 {1e3 1.732e6} $frequencies] real imaginary
    lassign [measure::phase_margin $frequencies $real $imaginary] margin crossing
    near $margin [expected_margin 1000 {1e3 1.732e6}] 0.5
} -result 1

test margin-three-pole {a loop whose phase passes -180 degrees before its crossing has a negative margin} -body {
    lassign [loop_gain 1e4 {1e2 1e4 3e4} $frequencies] real imaginary
    lassign [measure::phase_margin $frequencies $real $imaginary] margin crossing
    list [expr {$margin < 0}] [near $margin [expected_margin 1e4 {1e2 1e4 3e4}] 1.0]
} -result {1 1}

test margin-positive-feedback {a loop with positive feedback at low frequency has no margin} -body {
    lassign [loop_gain -1000 {1e3 1e7} $frequencies] real imaginary
    lindex [measure::phase_margin $frequencies $real $imaginary] 0
} -result 0

test margin-no-crossing {a loop gain under one everywhere has no margin} -body {
    lassign [loop_gain 0.5 {1e3} $frequencies] real imaginary
    lindex [measure::phase_margin $frequencies $real $imaginary] 0
} -result 0

# Start-up record whose output common mode is 30 mV off until a given cycle, with settled bias legs
proc startup_record {late {stuck ""} {leg 5e-6} {period 1e-6}} {
    set rows {}
    for {set cycle 0} {$cycle < 30} {incr cycle} {
        foreach fraction {0.0 0.5 0.9} clock {0 3.3 0} {
            set time [expr {($cycle + $fraction) * $period}]
            set error [expr {$cycle < $late ? 0.03 : 0.0}]
            set v1 [expr {$stuck eq "" ? 1.5 + $error : $stuck}]
            lappend rows [list $time $clock 1.5 $v1 $v1 1.5 1.5 $leg $leg [expr {-$leg}] $leg]
        }
    }
    return $rows
}
set startup_names {time v(clk) v(vcm) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) leg1a leg1b leg2a leg2b}

test startup-post {the first cycle from which every state stays settled is counted} -body {
    set early [run_post startup_post.tcl [write_table early.txt $startup_names [startup_record 3]]]
    set late [run_post startup_post.tcl [write_table late.txt $startup_names [startup_record 8]]]
    list [dict get $early ready_cycles] [dict get $late ready_cycles]
} -result {3 8}

test startup-post-stuck {outputs stuck at a rail from the first cycle never started and read the whole window} -body {
    set figures [run_post startup_post.tcl [write_table stuck.txt $startup_names [startup_record 0 3.3]]]
    list [dict get $figures ready_cycles] [format %.0f [dict get $figures cm1_error_mv]]
} -result {29 1800}

test startup-post-leg-off {a bias leg that carries no current never started} -body {
    set figures [run_post startup_post.tcl [write_table off.txt $startup_names [startup_record 0 "" 0.0]]]
    dict get $figures ready_cycles
} -result 29

test startup-post-mode {at 2.048 MHz the legs must carry 10 uA, so 5 uA there never started} -body {
    set fast [run_post startup_post.tcl [write_table fast.txt $startup_names [startup_record 3 "" 10e-6 0.48828125e-6]]]
    set half [run_post startup_post.tcl [write_table half.txt $startup_names [startup_record 3 "" 5e-6 0.48828125e-6]]]
    list [dict get $fast ready_cycles] [dict get $half ready_cycles]
} -result {3 29}

test startup-post-offset {a common mode that settles 30 mV from VCM is ready, and its error is printed with its sign} -body {
    set figures [run_post startup_post.tcl [write_table offset.txt $startup_names [startup_record 40]]]
    list [dict get $figures ready_cycles] [format %.0f [dict get $figures cm1_error_mv]]
} -result {1 30}

# Two integration phases after reset, states A and B: exponential steps of +0.5 V and -0.5 V,
# a switch glitch after each phase, and the chopper breaking a given time after the last p2-phase gate turns off
proc step_record {tau_a tau_b final_a margin_ns {d_in_a 0}} {
    set rows {}
    set margin [expr {$margin_ns * 1e-9}]
    for {set index 0} {$index <= 9000} {incr index} {
        set time [expr {1.4e-6 + $index * 2e-10}]
        set reset [expr {$time < 1.502e-6 ? 3.3 : 0.0}]
        set p2 [expr {($time > 1.505e-6 && $time < 1.995e-6) || ($time > 2.505e-6 && $time < 2.995e-6) ? 3.3 : 0.0}]
        set p2d [expr {($time > 1.508e-6 && $time < 1.998e-6) || ($time > 2.508e-6 && $time < 2.998e-6) ? 3.3 : 0.0}]
        set d [expr {$time > 2.2e-6 || $d_in_a ? 3.3 : 0.0}]
        set u [expr {$time < 1.7e-6 ? 1.0 : -1.0}]
        set high_d [expr {$d > 1.65}]
        set pos_refp_b [expr {$p2d > 1.65 && $high_d ? 0.0 : 3.3}]
        set pos_refn [expr {$p2d > 1.65 && !$high_d ? 3.3 : 0.0}]
        set neg_refp_b [expr {$p2d > 1.65 && !$high_d ? 0.0 : 3.3}]
        set neg_refn [expr {$p2d > 1.65 && $high_d ? 3.3 : 0.0}]
        set in_b [expr {($time >= 1.998e-6 + $margin && $time < 2.998e-6 + $margin)}]
        set cha [expr {$in_b ? 0.0 : 3.3}]
        set chb [expr {($time >= 2.0e-6 + $margin && $time < 2.998e-6 + $margin) ? 3.3 : 0.0}]
        if {$time < 1.505e-6} {
            set v1 0.0
        } elseif {$time < 1.995e-6} {
            set v1 [expr {$final_a * (1 - exp(-($time - 1.505e-6) / $tau_a))}]
        } elseif {$time < 2.505e-6} {
            set v1 [expr {$final_a + 0.01}]
        } elseif {$time < 2.995e-6} {
            set v1 [expr {$final_a + 0.01 - 0.5 * (1 - exp(-($time - 2.505e-6) / $tau_b))}]
        } else {
            set v1 [expr {$final_a - 0.49}]
        }
        lappend rows [list $time [expr {1.5 + $v1 / 2}] [expr {1.5 - $v1 / 2}] [expr {1.5 + $u / 2}] [expr {1.5 - $u / 2}] 2.0 1.0 $d 3.3 $reset \
            $p2 [expr {3.3 - $p2}] $p2d [expr {3.3 - $p2d}] $pos_refp_b $pos_refn $neg_refp_b $neg_refn $cha [expr {3.3 - $cha}] $chb [expr {3.3 - $chb}] 1e-6]
    }
    return $rows
}

set step_names {time v(v1p) v(v1n) v(inp) v(inn) v(vrefp) v(vrefn) v(d) v(avdd) v(rsts) v(p2) v(p2b) v(p2d) v(p2db)
    v(xdut.pos_refp_b) v(xdut.pos_refn) v(xdut.neg_refp_b) v(xdut.neg_refn) v(cha) v(chab) v(chb) v(chbb) period}

test step-post {each state settles in ln(1000) time constants, the slower one counts, and the glitch after the phase is left out} -body {
    set slow_b [run_post int1_step_post.tcl [write_table step_b.txt $step_names [step_record 10e-9 20e-9 0.5 5]]]
    set slow_a [run_post int1_step_post.tcl [write_table step_a.txt $step_names [step_record 20e-9 10e-9 0.5 5]]]
    list [near [dict get $slow_b settle_ns] [expr {20 * log(1000)}] 0.5] [near [dict get $slow_a settle_ns] [expr {20 * log(1000)}] 0.5] \
        [near [dict get $slow_b settle_a_ns] [expr {10 * log(1000)}] 0.5] [near [dict get $slow_b step_b_v] -0.5 1e-3]
} -result {1 1 1 1}

test step-post-ideal {the ideal steps follow the sampled input and the decision, with their signs} -body {
    set figures [run_post int1_step_post.tcl [write_table step.txt $step_names [step_record 10e-9 10e-9 0.5 5]]]
    lmap name {u_a_v d_a ideal_a_v u_b_v d_b ideal_b_v cha_in_a cha_in_b} {format %.3f [dict get $figures $name]}
} -result {1.000 -1.000 0.500 -1.000 1.000 -0.500 1.000 0.000}

test step-post-decision {with D high in the first phase its ideal step is zero, so a 0.5 V step never settled} -body {
    set figures [run_post int1_step_post.tcl [write_table step.txt $step_names [step_record 10e-9 10e-9 0.5 5 1]]]
    list [format %.3f [dict get $figures ideal_a_v]] [expr {[dict get $figures settle_ns] > 480}]
} -result {0.000 1}

test step-post-rail {a step that runs to a rail takes the whole phase} -body {
    set figures [run_post int1_step_post.tcl [write_table step.txt $step_names [step_record 10e-9 10e-9 -3.0 5]]]
    expr {[dict get $figures settle_ns] > 480}
} -result 1

test step-post-chopper {the chopper's break is timed from the last p2-phase gate, early breaks are negative} -body {
    set late [run_post int1_step_post.tcl [write_table late.txt $step_names [step_record 10e-9 10e-9 0.5 5]]]
    set early [run_post int1_step_post.tcl [write_table early.txt $step_names [step_record 10e-9 10e-9 0.5 -2]]]
    list [format %.1f [dict get $late chopper_margin_ns]] [format %.1f [dict get $early chopper_margin_ns]]
} -result {5.0 -2.0}
