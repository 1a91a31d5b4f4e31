# Stress probes written for every MOS device of a deck

package require tcltest 2
namespace import -force tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set script [file join $root scripts stress.tcl]

test stress-hierarchy {devices in nested blocks are probed by their flattened node names} -body {
    set lines [split [exec tclsh $script [file join $cases stress_deck.sp] [file join $cases stress_deck.sp]] "\n"]
    lsearch -all -inline $lines {let on = *}
} -result {{let on = ((v(in) - 0) gt 0.5) or ((v(in) - v(out)) gt 0.5)} {let on = ((v(top) - v(in)) gt 0.5) or ((v(out) - v(in)) gt 0.5)} {let on = ((v(mid) - 0) gt 0.5) or ((v(mid) - v(out)) gt 0.5)}}

test stress-missing-block {a block that no netlist defines fails} -body {
    exec tclsh $script [file join $cases stress_missing.sp]
} -returnCodes error -match glob -result {*subcircuit nowhere of x1 is in no netlist given*}

test stress-missing-file {a netlist that cannot be read fails} -body {
    exec tclsh $script [file join $cases stress_deck.sp] [file join $cases absent.spice]
} -returnCodes error -match glob -result {*cannot read*}

# Run a case deck in ngspice with its stress probes and read the figures
proc stress_run {case map} {
    global cases script env
    global stress_runs
    set folder [file join [tcltest::temporaryDirectory] stress_[incr stress_runs]]
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set handle [open [file join $cases $case] r]
    set deck [read $handle]
    close $handle
    set deck [string map [concat $map [list ".end\n" ".include probes.ctl\n.end\n"]] $deck]
    set handle [open [file join $folder deck.sp] w]
    puts $handle $deck
    close $handle
    exec tclsh $script [file join $cases $case] > [file join $folder probes.ctl]
    set log [exec env PDK=ihp-sg13g2 sh -c "cd $folder && ngspice -b deck.sp 2>&1"]
    set figures {}
    foreach name {vgs_max vgd_max vds_max vgd_all_max vgb_all_max vds_all_max rail_excess_v} {
        if {[regexp -line "^$name = (\\S+)" $log -> value]} {
            dict set figures $name [format %.3f $value]
        }
    }
    regexp -line {^farthest past a rail: (\S+)} $log -> node
    dict set figures node $node
    return $figures
}

proc stress_figures {first second} {
    set figures [stress_run stress_order.sp [list "first=1.0 second=2.0" "first=$first second=$second"]]
    list [dict get $figures vgs_max] [dict get $figures vds_max]
}

set stress_runs 0
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

test stress-order {the largest value wins in either order} -body {
    list [stress_figures 1.0 2.0] [stress_figures 2.0 1.0]
} -result {{2.000 0.500} {2.000 0.500}}

test stress-off-device {an off device adds no drain stress, and a node past the supply is named apart} -body {
    set figures [stress_run stress_off.sp {}]
    list [dict get $figures vds_max] [dict get $figures vgd_max] [dict get $figures rail_excess_v] [dict get $figures node]
} -result {1.000 1.000 0.600 high}

test stress-any-state {an off device's drain, gate-drain and gate-body voltages are seen without the conduction filter} -body {
    set figures [stress_run stress_off.sp {}]
    list [dict get $figures vds_all_max] [dict get $figures vgd_all_max] [dict get $figures vgb_all_max]
} -result {3.900 3.900 2.000}

test stress-blocks {each block under the deck's instance gets its own figure for nodes past a rail} -body {
    set text [exec tclsh $script [file join $cases stress_deck.sp] [file join $cases stress_deck.sp]]
    lsearch -all -inline [split $text "\n"] {print *}
} -result {{print vgs_max vgd_max vds_max vgd_all_max vgb_all_max vds_all_max rail_excess_v rail_excess_x1_v rail_excess_xinner_v}}

test soa-count {warnings are counted by kind, card and block, with each device once and the largest magnitude in either order} -body {
    lsort [split [exec awk -f [file join $root scripts soa_count.awk] [file join $cases soa_lines.txt]] "\n"]
} -result {{Circuit: soa case} {soa Vdb sg13_hv_pmos xint2: 1 warnings on 1 devices, largest 2.5 V against Vdb_max=1.6} {soa Vgs sg13_hv_nmos xint1: 3 warnings on 2 devices, largest 3.7 V against Vgs_max=3} {vds_max = 3.5}}

test soa-garbled {a warning line that cannot be read fails} -body {
    exec awk -f [file join $root scripts soa_count.awk] [file join $cases soa_garbled.txt]
} -returnCodes error -match glob -result {*unreadable warning*}
