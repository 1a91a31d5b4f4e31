# Safe-operating-area warnings of the kit's MOS cards over the modulator deck

source [file join [file dirname [info script]] modelsim.tcl]
source [file join [file dirname [info script]] deck.tcl]

require_env {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_MODE}
set folder $env(SIGNOFF_DIR)
set root $modelsim::root

# Build the modulator's run deck with the cards' warnings switched on. ngspice keeps about 60 bytes for
# every warning that it prints: the whole deck of 280 cycles at ff_hot, mode 0, had printed 194 million
# warnings and held 12.2 GB when the machine's 23 GB ran out, with mode 1 running beside it. This deck
# is cut to 90 cycles: power-up, reset, 33 bits at +0.5 V, the flip and 45 bits at -0.5 V.
modulator_deck $root modulator.sp [file join $folder soa.sp] {".param SWSOA=1"}
set handle [open [file join $folder soa.sp]]
set deck [read $handle]
close $handle
foreach {long short} {
    ".param t_flip={ramp+139.75*per}" ".param t_flip={ramp+44.75*per}"
    "let stop = ramp_s + 280 * per_s" "let stop = ramp_s + 90 * per_s"
} {
    set lines [split $deck "\n"]
    set at [lsearch -exact $lines $long]
    if {$at < 0 || [llength [lsearch -all -exact $lines $long]] != 1} {
        error "benches/modulator.sp has no single line \"$long\" to shorten"
    }
    set deck [join [lreplace $lines $at $at $short] "\n"]
}
set handle [open [file join $folder soa.sp] w]
puts -nonewline $handle $deck
close $handle

puts "transistor run with the cards' warnings at $env(SIGNOFF_CORNER), mode $env(SIGNOFF_MODE)"
cd $folder
# Count the warnings as they stream past, since the run prints millions of them. ngspice prints them on
# stdout, which is buffered, so only stdout goes through the counter: stderr mixed into the same pipe
# cut warning lines in two.
set counter [file join $root scripts soa_count.awk]
set status [catch {exec ngspice -b soa.sp 2> [file join $folder soa.err] | awk -f $counter > [file join $folder soa.log]} message]
cd $root
# The deck's first transient prints its analysis time; the second, the stress rerun, prints none but the figures
if {$status || [catch {exec grep -c "^Total analysis time" [file join $folder soa.log]} count] || $count < 1
        || [catch {exec grep -c "^rail_excess_v = " [file join $folder soa.log]} count] || $count < 1} {
    error "the run with the cards' warnings failed, see soa.log and soa.err: $message"
}

# Print the warning counts and the stress figures of the same run
set handle [open [file join $folder soa.log]]
set lines [lsort [split [read $handle] "\n"]]
close $handle
set found 0
foreach line $lines {
    if {[regexp {^soa } $line]} {
        puts $line
        incr found
    } elseif {[regexp {^(vgs_max|vgd_max|vds_max|vgd_all_max|vgb_all_max|vds_all_max|rail_excess(_\w+)?_v) = } $line] || [regexp {^(largest|farthest)} $line]} {
        puts $line
    }
}
# At 3.6 V every gate driven from rail to rail is over the cards' 3.0 V level, so a run that counts no warning
# did not have the cards' checks on
if {$found == 0} {
    error "no safe-operating-area warning was counted, so the cards' checks were not on; see soa.log"
}
puts "soa_kinds = $found"
