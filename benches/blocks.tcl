# Block parameters of the real-number model at one corner

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] modelsim.tcl]

set quick [expr {"-quick" in $argv}]
set allow_schematic [expr {"-schematic" in $argv}]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_MODE SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        error "$name is not set"
    }
}
set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set mode [expr {int($env(SIGNOFF_MODE))}]
set per [expr {1.0 / (1.024e6 * (1 + $mode))}]
set ramp 1e-6
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
set boltzmann 1.380649e-23

# Integrator one must be the extracted layout, unless a schematic comparison run asks otherwise
set handle [open $env(SIGNOFF_NETLIST)]
set netlist [read $handle]
close $handle
if {[regexp -line {^\*\s*integrator1, extracted} $netlist]} {
    set source1 extracted
} elseif {$allow_schematic} {
    set source1 schematic
} else {
    error "integrator one's extracted netlist is missing from $env(SIGNOFF_NETLIST)"
}
set params [dict create]

# Key the parameters by everything that sets them: the netlists, the corner's header, the mode and the scripts
proc content {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
set keyed [list [content $env(SIGNOFF_NETLIST)] [string map [list $folder {}] [content $env(SIGNOFF_HEADER)]] \
    $vdd $mode $env(SIGNOFF_TEMP) $allow_schematic]
foreach script {blocks.tcl measure.tcl loop.tcl modelsim.tcl} {
    lappend keyed [content [file join $root benches $script]]
}
set key_file [file join $folder block_key.txt]
set handle [open $key_file w]
puts -nonewline $handle [join $keyed "\n"]
close $handle
set key [lindex [exec sha256sum $key_file] 0]
file delete $key_file
set shared [file join $root build blocks $key]

# The quick set takes the full set's parameters where the model bench has already written them at this corner;
# the full set always simulates, so the model's own figures never come from a stored run
if {$quick && [file exists [file join $shared params.txt]]} {
    file copy -force [file join $shared params.txt] [file join $folder params.txt]
    puts "block parameters taken from the full set in [file join $shared params.txt], key $key"
    set handle [open [file join $folder params.txt]]
    foreach line [split [string trim [read $handle]] "\n"] {
        lassign $line name value source
        puts [format "param %s = %.6g %s" $name $value $source]
    }
    close $handle
    exit 0
}
puts "block parameter key $key"

proc keep {name value source} {
    global params
    if {![string is double -strict $value] || $value ne $value} {
        error "parameter $name has no value: $value"
    }
    dict set params $name [list $value $source]
    puts [format "param %s = %.6g %s" $name $value $source]
}

# Run one deck in the bench's folder and return its log
proc simulate {name lines} {
    global folder
    set handle [open [file join $folder $name.sp] w]
    puts $handle [join $lines "\n"]
    close $handle
    puts "running ngspice on [file join $folder $name.sp]"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp 2>@1} log]
    cd $here
    set handle [open [file join $folder $name.log] w]
    puts $handle $log
    close $handle
    if {$status || [regexp -line {^(Error|.*simulation\(s\) aborted)} $log]} {
        error "ngspice failed on $name; see [file join $folder $name.log]"
    }
    if {[regexp -line {^Total analysis time \(seconds\) = (\S+)} $log -> seconds]} {
        puts "$name: $seconds s of analysis"
    }
    return $log
}

# Common supplies, references and clock of the transient decks
proc sources {} {
    global vdd mode ramp per
    return [list \
        "vavdd avdd 0 pwl(0 0 $ramp $vdd)" \
        "vvddl vddl 0 pwl(0 0 $ramp [expr {$vdd > 3.4 ? 1.32 : ($vdd < 3.2 ? 1.08 : 1.2)}])" \
        "ibias avdd ibias pwl(0 0 [expr {$ramp / 2}] 0 $ramp 10u)" "rbias avdd ibias 10meg" \
        "vmode mode_s 0 pwl(0 0 $ramp [expr {$mode * $vdd}])" "rmode mode_s mode_pin 200" \
        "vrefp refp_s 0 pwl(0 0 $ramp 2.0)" "rrefp refp_s vrefp 100" \
        "vrefn refn_s 0 pwl(0 0 $ramp 1.0)" "rrefn refn_s vrefn 100" \
        "vcm cm_s 0 pwl(0 0 $ramp 1.5)" "rcm cm_s vcm 100" \
        "vclk clk_s 0 pulse(0 $vdd [expr {$ramp + 10e-9}] 2n 2n [expr {$per / 2 - 2e-9}] $per)" "rclk clk_s clk 200" \
        "vchop chop_s 0 pwl(0 0 $ramp $vdd)" "rchop chop_s chop 200" \
        "vrst rst_s 0 pwl(0 0 $ramp $vdd [expr {$ramp + 4.25 * $per}] $vdd [expr {$ramp + 4.25 * $per + 2e-9}] 0)" \
        "rrst rst_s rst 200" \
        "xbias avdd 0 ibias mode_pin ib1a ib1b ib2a ib2b bias" \
        "xphase avdd 0 clk rst chop p1 p1b p1d p1db p2 p2b p2d p2db cha chab chb chbb rsts rstsb phase_generator"]
}

# Weights, swing, settling and slew: integrator one loaded by integrator two, D from a source as in int1_step.
# Eight cycles keep both states within 0.9 V while the weights are read, then the input drives both to each rail.
set inputs [concat {0.5 -1 0.5 1 -1 -1 1 -1} [lrepeat 12 1] [lrepeat 16 -1]]
set decisions [concat {-1 -1 1 1 1 1 1 -1} [lrepeat 12 -1] [lrepeat 16 1]]
set fitted 8
set first [expr {$ramp + 10e-9 + 4.5 * $per}]
set inp "0 0 $ramp [expr {1.5 + [lindex $inputs 0] / 2.0}]"
set inn "0 0 $ramp [expr {1.5 - [lindex $inputs 0] / 2.0}]"
set dp "0 0"
set dn "0 0 $ramp $vdd"
set held -1
for {set k 1} {$k < [llength $inputs]} {incr k} {
    set before [lindex $inputs [expr {$k - 1}]]
    set after [lindex $inputs $k]
    set t [expr {$first + ($k - 1) * $per + 0.65 * $per}]
    if {$after != $before} {
        append inp " $t [expr {1.5 + $before / 2.0}] [expr {$t + 10e-9}] [expr {1.5 + $after / 2.0}]"
        append inn " $t [expr {1.5 - $before / 2.0}] [expr {$t + 10e-9}] [expr {1.5 - $after / 2.0}]"
    }
}
for {set k 0} {$k < [llength $decisions]} {incr k} {
    set decision [lindex $decisions $k]
    if {$decision != $held} {
        set t [expr {$first + ($k - 1) * $per + 0.75 * $per}]
        set from [expr {$held > 0 ? $vdd : 0}]
        set to [expr {$decision > 0 ? $vdd : 0}]
        append dp " $t $from [expr {$t + 2e-9}] $to"
        append dn " $t [expr {$vdd - $from}] [expr {$t + 2e-9}] [expr {$vdd - $to}]"
        set held $decision
    }
}
set stop [expr {$first + [llength $inputs] * $per}]
set deck [list "Integrator weights and swing" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" {*}[sources] \
    "vinp inp_s 0 pwl($inp)" "rinp inp_s inp 2.5k" "vinn inn_s 0 pwl($inn)" "rinn inn_s inn 2.5k" \
    "vd d_s 0 pwl($dp)" "rd d_s d 200" "vdb db_s 0 pwl($dn)" "rdb db_s db 200" \
    "xint1 avdd 0 vcm inp inn vrefp vrefn ib1a ib1b p1 p1b p1d p1db p2 p2b p2d p2db cha chab chb chbb rsts rstsb d db v1p v1n integrator1" \
    "xint2 avdd 0 vcm v1p v1n vrefp vrefn ib2a ib2b p1 p1b p1d p1db p2 p2b p2d p2db rsts rstsb d db v2p v2n integrator2"]
foreach line {p1 p1b p1d p1db p2 p2b p2d p2db cha chab chb chbb rsts rstsb} {
    lappend deck "cw$line $line 0 50f"
}
lappend deck ".control" "set num_threads=1" "save v(v1p) v(v1n) v(v2p) v(v2n) v(p2) v(avdd)" "tran 10n $stop" "rusage all" \
    "set wr_singlescale" "set wr_vecnames" "wrdata weights.txt v(v1p) v(v1n) v(v2p) v(v2n) v(p2) v(avdd)" ".endc" ".end"
simulate weights $deck
set table [measure::read_table [file join $folder weights.txt]]
set times [measure::column $table time]
set v1 [measure::difference [measure::column $table v(v1p)] [measure::column $table v(v1n)]]
set v2 [measure::difference [measure::column $table v(v2p)] [measure::column $table v(v2n)]]
set p2 [measure::column $table v(p2)]
set ends [measure::crossings $times $p2 [expr {$vdd / 2}] fall]
set starts [measure::crossings $times $p2 [expr {$vdd / 2}] rise]
set ends [lmap t $ends {if {$t > $first} {set t} else continue}]
set starts [lmap t $starts {if {$t > $first - 0.1 * $per} {set t} else continue}]
if {[llength $ends] < [llength $inputs] || [llength $starts] < [llength $inputs]} {
    error "the weights run shows [llength $ends] integration phases, fewer than [llength $inputs]"
}

# Read each state at the end of every integration phase and where it has settled, just before the next one
set hold1 [list [measure::value_at $times $v1 [expr {[lindex $starts 0] - 5e-9}]]]
set hold2 [list [measure::value_at $times $v2 [expr {[lindex $starts 0] - 5e-9}]]]
set end1 {}
set end2 {}
for {set k 0} {$k < [llength $inputs]} {incr k} {
    set settled [expr {$k + 1 < [llength $starts] ? [lindex $starts [expr {$k + 1}]] - 5e-9 : [lindex $ends $k] + 0.4 * $per}]
    lappend hold1 [measure::value_at $times $v1 $settled]
    lappend hold2 [measure::value_at $times $v2 $settled]
    lappend end1 [measure::value_at $times $v1 [expr {[lindex $ends $k] - 1e-9}]]
    lappend end2 [measure::value_at $times $v2 [expr {[lindex $ends $k] - 1e-9}]]
}
set steps1 {}
set steps2 {}
set sampled {}
for {set k 0} {$k < $fitted} {incr k} {
    lappend steps1 [expr {[lindex $hold1 [expr {$k + 1}]] - [lindex $hold1 $k]}]
    lappend steps2 [expr {[lindex $hold2 [expr {$k + 1}]] - [lindex $hold2 $k]}]
    lappend sampled [lindex $hold1 $k]
}
lassign [modelsim::fit2 [lrange $inputs 0 [expr {$fitted - 1}]] [lrange $decisions 0 [expr {$fitted - 1}]] $steps1] w_in1 w_dac1
lassign [modelsim::fit2 $sampled [lrange $decisions 0 [expr {$fitted - 1}]] $steps2] w_in2 w_dac2
keep w_in1 $w_in1 $source1
keep w_dac1 $w_dac1 $source1
keep w_in2 $w_in2 schematic
keep w_dac2 $w_dac2 schematic

# Clip at the smaller of the two rails each state reached
set low1 [tcl::mathfunc::min {*}$hold1]
set high1 [tcl::mathfunc::max {*}$hold1]
set low2 [tcl::mathfunc::min {*}$hold2]
set high2 [tcl::mathfunc::max {*}$hold2]
puts [format "v1 reached %.4f and %.4f V, v2 %.4f and %.4f V" $low1 $high1 $low2 $high2]
keep swing1 [expr {min(-$low1, $high1)}] $source1
keep swing2 [expr {min(-$low2, $high2)}] schematic

# Settling error and slope of the largest step among the fitted cycles. The error still to come at the
# phase's end is extrapolated from the last two tenths of a period as an exponential; where the two
# differences do not shrink, the last one stands as the error.
foreach state {1 2} {
    set largest 0
    for {set k 1} {$k < $fitted} {incr k} {
        if {abs([lindex [set steps$state] $k]) > abs([lindex [set steps$state] $largest])} {
            set largest $k
        }
    }
    set step [lindex [set steps$state] $largest]
    set from [lindex $starts $largest]
    set to [expr {[lindex $ends $largest] - 1e-9}]
    set values [set v$state]
    set late [lmap t [list [expr {$to - 0.2 * $per}] [expr {$to - 0.1 * $per}] $to] {measure::value_at $times $values $t}]
    set first_difference [expr {[lindex $late 1] - [lindex $late 0]}]
    set last_difference [expr {[lindex $late 2] - [lindex $late 1]}]
    set ratio [expr {$first_difference != 0 ? $last_difference / $first_difference : 1.0}]
    set remaining [expr {$ratio > 0 && $ratio < 1 ? abs($last_difference) * $ratio / (1 - $ratio) : abs($last_difference)}]
    set slope 0.0
    set previous {}
    foreach t $times value $values {
        if {$t < $from || $t > $to} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous t0 value0
            if {$t > $t0} {
                set slope [expr {max($slope, abs($value - $value0) / ($t - $t0))}]
            }
        }
        set previous [list $t $value]
    }
    set source [expr {$state == 1 ? $source1 : "schematic"}]
    puts [format "v%d step %.4f V in cycle %d, %.3g V still to come at the phase's end" $state $step $largest $remaining]
    keep settle$state [expr {max($remaining / abs($step), 1e-9)}] $source
    keep slew$state $slope $source
}

# Comparator offset and hysteresis: a slow differential ramp up through the trip point and back,
# from integrator two's output impedance in p1
set span 2e-3
set rise_cycles 24
set start [expr {$ramp + 10e-9 + 6 * $per}]
set top [expr {$start + $rise_cycles * $per}]
set bottom [expr {$top + $rise_cycles * $per}]
set source_r [expr {$mode ? 7.5e3 : 12.4e3}]
set deck [list "Comparator trip points" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" {*}[sources] \
    "vcmin cm_in 0 pwl(0 0 $ramp 1.5)" \
    "vhalfp inp_s cm_in pwl(0 0 $start [expr {-$span / 4}] $top [expr {$span / 4}] $bottom [expr {-$span / 4}])" \
    "vhalfn cm_in inn_s pwl(0 0 $start [expr {-$span / 4}] $top [expr {$span / 4}] $bottom [expr {-$span / 4}])" \
    "rinp inp_s inp $source_r" "cinp inp 0 0.65p" "rinn inn_s inn $source_r" "cinn inn 0 0.65p" \
    "xcomp avdd 0 vddl inp inn p1 p1b p2 p2b rsts d db dout dclk comparator" \
    "cd d 0 100f" "cdb db 0 100f" "cdout dout 0 20f" "cdclk dclk 0 20f" \
    ".control" "set num_threads=1" "save v(inp_s) v(inn_s) v(d) v(p2) v(avdd)" "tran 10n $bottom" "rusage all" \
    "set wr_singlescale" "set wr_vecnames" "wrdata comparator.txt v(inp_s) v(inn_s) v(d) v(p2) v(avdd)" ".endc" ".end"]
simulate comparator $deck
set table [measure::read_table [file join $folder comparator.txt]]
set times [measure::column $table time]
set input [measure::difference [measure::column $table v(inp_s)] [measure::column $table v(inn_s)]]
set decision [measure::column $table v(d)]
set phases [measure::crossings $times [measure::column $table v(p2)] [expr {$vdd / 2}] rise]
set up {}
set down {}
set last {}
foreach t $phases {
    if {$t < $start} {
        continue
    }
    set bit [expr {[measure::value_at $times $decision [expr {$t + 0.25 * $per}]] > $vdd / 2}]
    set level [measure::value_at $times $input [expr {$t - 0.1 * $per}]]
    if {$last ne "" && $bit != $last} {
        if {$bit && $t < $top && $up eq ""} {
            set up $level
        } elseif {!$bit && $t > $top && $down eq ""} {
            set down $level
        }
    }
    set last $bit
}
if {$up eq "" || $down eq ""} {
    error "the comparator did not trip both ways within +/-[expr {$span / 2}] V"
}
puts [format "comparator trips at %.4g V rising and %.4g V falling, ramp step %.3g V a cycle" $up $down [expr {$span / $rise_cycles}]]
keep comp_offset [expr {($up + $down) / 2}] schematic
keep comp_hyst [expr {$up - $down}] schematic

# Loop gain at 1 kHz and the loop crossing of each integrator from the loop bench
proc loop_figures {cell} {
    global root folder
    set handle [open [file join $root signoff modulator.toml]]
    set config [read $handle]
    close $handle
    if {![regexp "command = \"tclsh benches/loop.tcl ($cell \[^\"\]+)\"" $config -> arguments]} {
        error "no loop bench of $cell in signoff/modulator.toml"
    }
    set output [exec tclsh [file join $root benches loop.tcl] {*}$arguments 2>@1]
    if {![regexp -line {^unity_dm_mhz = (\S+)} $output -> unity]} {
        error "the loop bench of $cell printed no crossing:\n$output"
    }
    set gain {}
    foreach state {a b} {
        set path [file join $folder loop_$state.txt]
        if {![file exists $path]} {
            continue
        }
        set table [measure::read_table $path]
        set re [lindex [measure::column $table tdm_re] 0]
        set im [lindex [measure::column $table tdm_im] 0]
        lappend gain [expr {hypot($re, $im)}]
        file rename -force $path [file join $folder ${cell}_loop_$state.txt]
        file rename -force [file join $folder loop_$state.sp] [file join $folder ${cell}_loop_$state.sp]
    }
    if {$gain eq ""} {
        error "the loop bench of $cell left no record"
    }
    file rename -force [file join $folder probed.spice] [file join $folder ${cell}_probed.spice]
    return [list [tcl::mathfunc::min {*}$gain] $unity]
}

# Leak of each integrator from its loop gain T0 and feedback factor: 1 - (1 - beta) / T0,
# with beta from the measured weights, parasitic capacitance left out
lassign [loop_figures integrator1] gain1 unity1
lassign [loop_figures integrator2] gain2 unity2
set beta1 [expr {1.0 / (1.0 + abs($w_in1))}]
set beta2 [expr {1.0 / (1.0 + abs($w_in2) + abs($w_dac2))}]
puts [format "loop gain at 1 kHz %.4g and %.4g, crossings %.4g and %.4g MHz" $gain1 $gain2 $unity1 $unity2]
keep leak1 [expr {1.0 - (1.0 - $beta1) / $gain1}] $source1
keep leak2 [expr {1.0 - (1.0 - $beta2) / $gain2}] schematic

# Noise, an estimate: kT/C of each sampling capacitor in both phases and both sides, plus the OTA's density
# from .noise in the integration phase over the closed loop's noise bandwidth (pi/2 times its crossing)
if {$quick} {
    puts "noise left out: the agreement run is noiseless, as the transient is"
} else {
    set deck [list "Unit capacitor" ".include $env(SIGNOFF_HEADER)" "vramp a 0 pwl(0 0 1u 1)" \
        "xunit a 0 cap_cmim w=12.9e-6 l=12.9e-6" ".control" "tran 10n 1u" "meas tran charging find i(vramp) at=0.5u" \
        "print charging" ".endc" ".end"]
    set log [simulate unit $deck]
    if {![regexp -line {^charging\s+=\s+(\S+)} $log -> current]} {
        error "the unit capacitor run printed no current"
    }
    set unit [expr {abs($current) * 1e-6}]
    puts [format "unit capacitor %.4g fF" [expr {$unit * 1e15}]]
    foreach state {1 2} cell {integrator1 integrator2} plate {topp tsp} {
        if {![regexp -nocase "\n(\\.subckt $cell .*?\n\\.ends)" $netlist -> body]} {
            error "no $cell in $env(SIGNOFF_NETLIST)"
        }
        set area 0.0
        foreach line [split $body "\n"] {
            if {[regexp -nocase "^x\\S+\\s+(\\S+)\\s+(\\S+)\\s+cap_cmim\\s+(.*)" $line -> a b rest] &&
                [string tolower $plate] in [list [string tolower $a] [string tolower $b]] &&
                [regexp -nocase {\ml=(\S+)} $rest -> l] && [regexp -nocase {\mw=(\S+)} $rest -> w]} {
                set area [expr {$area + [string map {u e-6} $w] * [string map {u e-6} $l] / (12.9e-6 * 12.9e-6)}]
            }
        }
        if {$area == 0} {
            error "no sampling capacitor on $plate in $cell"
        }
        set sampling [expr {$area * $unit}]
        set thermal [expr {4 * $boltzmann * $kelvin / $sampling}]
        puts [format "%s: sampling capacitor %.4g pF a side, kT/C %.4g uV rms" $cell [expr {$sampling * 1e12}] [expr {1e6 * sqrt($thermal)}]]

        # Read the OTA's input-referred density at fs/2 from the loop bench's deck of state a, with the
        # reference source of integrator one's DAC (D low takes VREFN) as the noise input
        set handle [open [file join $folder ${cell}_loop_a.sp]]
        set text [read $handle]
        close $handle
        set body [lindex [split $text "\n"] 0]
        foreach line [lrange [split $text "\n"] 1 end] {
            if {[string match -nocase .control* $line]} {
                break
            }
            if {[string match -nocase ".options*" $line]} {
                continue
            }
            if {[regexp {^vvrefn\s} $line]} {
                append line " ac 1"
            }
            append body "\n[string map [list probed.spice ${cell}_probed.spice] $line]"
        }
        set half [expr {0.5 / $per}]
        append body "\n.options sparse\n.control\nset num_threads=1\nnoise v(outp,outn) vvrefn lin 1 $half $half" \
            "\nsetplot noise1\nlet floor = inoise_spectrum\nprint floor\n.endc\n.end"
        set log [simulate ${cell}_noise [split $body "\n"]]
        if {![regexp -line {^floor\s+=\s+(\S+)} $log -> floor]} {
            error "the noise run of $cell printed no density"
        }
        # Refer the density at the DAC input to the OTA's own input through Cdac/(Cs + Ci), parasitics left out,
        # then sample it over the closed loop's bandwidth at the virtual ground; the charge it leaves on every
        # sampling capacitor is referred to the integrator's signal input through the weights
        if {$state == 1} {
            set ota_gain [expr {abs($w_in1) / (1.0 + abs($w_in1))}]
            set refer 1.0
        } else {
            set ota_gain [expr {abs($w_dac2) / (1.0 + abs($w_in2) + abs($w_dac2))}]
            set refer [expr {(abs($w_in2) + abs($w_dac2)) / abs($w_in2)}]
        }
        set unity [set unity$state]
        set ota [expr {pow($floor * $ota_gain, 2) * 1.5707963 * $unity * 1e6}]
        puts [format "%s: OTA %.4g nV/rtHz at %.4g kHz, %.4g uV rms a sample at the virtual ground" $cell \
            [expr {1e9 * $floor * $ota_gain}] [expr {$half / 1e3}] [expr {1e6 * sqrt($ota)}]]
        keep noise$state [expr {$refer * sqrt($thermal + $ota)}] [expr {$state == 1 ? $source1 : "schematic"}]
    }
    puts "noise1 and noise2 are estimates from .noise and kT/C, since ngspice has no periodic noise analysis"
}

# Write the parameters for the model
set handle [open [file join $folder params.txt] w]
dict for {name entry} $params {
    puts $handle "$name [join $entry { }]"
}
close $handle
puts "wrote [file join $folder params.txt]"

# Store the full set for the agreement run of the modulator bench at the same corner
if {!$quick} {
    file mkdir $shared
    file copy -force [file join $folder params.txt] [file join $shared params.txt.part]
    file rename -force [file join $shared params.txt.part] [file join $shared params.txt]
}
