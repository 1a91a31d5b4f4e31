# Stress probes written for every MOS device of a deck

package require tcltest 2
namespace import -force tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set script [file join $root scripts stress.tcl]

test stress-hierarchy {devices in nested blocks are probed by their flattened node names} -body {
    set lines [split [exec tclsh $script [file join $cases stress_deck.sp] [file join $cases stress_deck.sp]] "\n"]
    lsearch -all -inline $lines {let stress = *}
} -result {{let stress = vecmax(abs(v(in) - 0))} {let stress = vecmax(abs(v(out) - 0))} {let stress = vecmax(abs(v(in) - v(top)))} {let stress = vecmax(abs(v(out) - v(top)))} {let stress = vecmax(abs(v(mid) - 0))} {let stress = vecmax(abs(v(out) - 0))}}

test stress-missing-block {a block that no netlist defines fails} -body {
    exec tclsh $script [file join $cases stress_missing.sp]
} -returnCodes error -match glob -result {*subcircuit nowhere of x1 is in no netlist given*}

test stress-missing-file {a netlist that cannot be read fails} -body {
    exec tclsh $script [file join $cases stress_deck.sp] [file join $cases absent.spice]
} -returnCodes error -match glob -result {*cannot read*}

# Run a deck in ngspice with its stress probes and read the two figures
proc stress_figures {first second} {
    global cases script env
    set folder [file join [tcltest::temporaryDirectory] stress_$first$second]
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set handle [open [file join $cases stress_order.sp] r]
    set deck [read $handle]
    close $handle
    set deck [string map [list "first=1.0 second=2.0" "first=$first second=$second" ".end\n" ".include probes.ctl\n.end\n"] $deck]
    set handle [open [file join $folder deck.sp] w]
    puts $handle $deck
    close $handle
    exec tclsh $script [file join $cases stress_order.sp] > [file join $folder probes.ctl]
    set log [exec env PDK=ihp-sg13g2 sh -c "cd $folder && ngspice -b deck.sp 2>&1"]
    regexp -line {^vgs_max = (\S+)} $log -> vgs
    regexp -line {^vds_max = (\S+)} $log -> vds
    return [list [format %.3f $vgs] [format %.3f $vds]]
}

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

test stress-order {the largest value wins in either order} -body {
    list [stress_figures 1.0 2.0] [stress_figures 2.0 1.0]
} -result {{2.000 0.500} {2.000 0.500}}
