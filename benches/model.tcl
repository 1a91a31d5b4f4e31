# Model bench: block parameters at the corner, then dynamic range, SNDR and overload in the real-number model

source [file join [file dirname [info script]] modelsim.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_MODE} {
    if {![info exists env($name)]} {
        error "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set fs [expr {1.024e6 * (1 + $env(SIGNOFF_MODE))}]
set root $modelsim::root
set points 65536
set skip 1024
set tone_bin 37
set amplitudes {-60 -40 -20 -10 -6 -3 -2 -1.412}

# Simulate the blocks at the corner, passing -schematic through for a recorded comparison run
puts "block simulations at $env(SIGNOFF_CORNER), mode $env(SIGNOFF_MODE)"
set blocks [list tclsh [file join $root benches blocks.tcl] {*}$argv]
if {[catch {exec {*}$blocks >@stdout 2>@stderr} message]} {
    error "the block simulations failed: $message"
}
set params [modelsim::read_params [file join $folder params.txt] $modelsim::names]
set binary [modelsim::compile $folder]

# Measure one record's spectrum
proc spectrum {bits} {
    global root fs tone_bin skip
    set output [exec python3 [file join $root scripts spectrum.py] $bits --fs $fs --tone-bin $tone_bin --drop $skip 2>@1]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {sndr_db dr_db} {
        if {![dict exists $figures $name]} {
            error "the spectrum of $bits printed no $name:\n$output"
        }
    }
    return $figures
}

# Sweep the tone's amplitude, noise on, one fixed seed a record
set arguments [modelsim::plusargs $params $fs]
set peak -1000.0
set seed 0
set sweep [open [file join $folder sweep.txt] w]
puts $sweep "# amplitude_dbfs sndr_db, model at $env(SIGNOFF_CORNER), mode $env(SIGNOFF_MODE)"
foreach level $amplitudes {
    set amplitude [expr {pow(10.0, $level / 20.0)}]
    set bits [file join $folder [format "bits_%s.txt" [string map {- m . p} $level]]]
    set output [modelsim::run $binary [concat $arguments [list +seed=[incr seed] +amplitude=$amplitude \
        +tone_bin=$tone_bin +points=$points +cycles=[expr {$points + $skip}] +bits=$bits]]]
    set figures [spectrum $bits]
    set sndr [dict get $figures sndr_db]
    puts [format "tone at %.3g dBFS: SNDR %.2f dB, %s" $level $sndr [lindex [split $output "\n"] 0]]
    puts [format "sndr_%s_db = %.3f" [string map {- m . p} $level] $sndr]
    puts $sweep [format "%.3f %.3f" $level $sndr]
    if {$level == -60} {
        puts [format "dr_db = %.3f" [dict get $figures dr_db]]
    }
    if {$sndr > $peak} {
        set peak $sndr
    }
    if {$level == -1.412} {
        lassign [modelsim::extremes $output record] low1 high1 low2 high2
        puts [format "v1_peak = %.4f" [expr {max(-$low1, $high1)}]]
        puts [format "v2_peak = %.4f" [expr {max(-$low2, $high2)}]]
    }
    if {$level == -6} {
        set in_range [modelsim::extremes $output record]
    }
}
close $sweep
puts [format "sndr_peak_db = %.3f" $peak]

# Overload at 0.9 FS DC, then the -6 dBFS tone again; recovered once both states stay within 5 % of that tone's own extremes
lassign $in_range low1 high1 low2 high2
set bound1 [expr {1.05 * max(-$low1, $high1)}]
set bound2 [expr {1.05 * max(-$low2, $high2)}]
set bits [file join $folder bits_overload.txt]
set output [modelsim::run $binary [concat $arguments [list +seed=[incr seed] +overload_offset=0.9 +overload_cycles=8192 \
    +amplitude=[expr {pow(10.0, -6 / 20.0)}] +tone_bin=$tone_bin +points=$points +cycles=16384 \
    +bound1=$bound1 +bound2=$bound2 +bits=$bits]]]
lassign [modelsim::extremes $output overload] low1 high1 low2 high2
puts [format "overload_v1_peak = %.4f" [expr {max(-$low1, $high1)}]]
puts [format "overload_v2_peak = %.4f" [expr {max(-$low2, $high2)}]]
if {![regexp -line {^recovery_cycles = (\d+)$} $output -> recovery]} {
    error "the overload run printed no recovery:\n$output"
}
puts "recovery_cycles = $recovery"
