# Decimator flow from RTL to a routed block

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build decimator_flow]
}

proc fail {message} {
    puts "flow: error: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} { fail "missing report $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Stop on a missing tool or kit
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} { fail "missing tool $tool" }
}
if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
}
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set libraries [dict create \
    slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]
dict for {corner library} $libraries {
    if {![file exists $library]} { fail "missing Liberty $library" }
}

# Run the stock flow in a folder of its own, and show each stage as it starts
set flow [file join $work orfs]
file delete -force $flow
file mkdir $flow
set log [file join $work flow.log]
puts "flow: running OpenROAD-flow-scripts in $flow, log in $log"
set start [clock seconds]
set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$flow DECIMATOR_ROOT=$root NUM_CORES=2]
set channel [open |[list {*}$command 2>@1] r]
set output [open $log w]
while {[gets $channel line] >= 0} {
    puts $output $line
    if {[regexp {^Running (\S+), stage (\S+)} $line -> script stage]} {
        puts "flow: [expr {[clock seconds] - $start}] s, stage $stage"
    }
}
close $output
if {[catch {close $channel} message]} {
    fail "the flow stopped: $message (log in $log)"
}
set seconds [expr {[clock seconds] - $start}]
puts "flow: routed in $seconds s"

set results [file join $flow results ihp-sg13g2 decimator base]
set reports [file join $flow reports ihp-sg13g2 decimator base]
set logs [file join $flow logs ihp-sg13g2 decimator base]
foreach name {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $name]]} { fail "the flow left no $name" }
}

# Count the detailed router's violations in its report, and check them against its log
set drc_report [read_text [file join $reports 5_route_drc.rpt]]
set drc [regexp -all -line {^\s*violation type:} $drc_report]
set counts [regexp -all -inline -line {Number of violations = (\d+)} [read_text [file join $logs 5_2_route.log]]]
if {[llength $counts] == 0} { fail "no violation count in the detailed router's log" }
if {[lindex $counts end] != $drc} {
    fail "the router's report holds $drc violations and its log [lindex $counts end]"
}
puts "flow: $drc routing violations in 5_route_drc.rpt"

# Time the routed block at each corner alone
set setup {}
set hold {}
dict for {corner library} $libraries {
    set corner_log [file join $work report_$corner.log]
    puts "flow: timing at the $corner corner, log in $corner_log"
    set env(DECIMATOR_RESULTS) $results
    set env(DECIMATOR_CORNER) $corner
    set env(DECIMATOR_LIB) $library
    set env(DECIMATOR_SDC) [file join $root flow constraint.sdc]
    if {[catch {exec openroad -exit -no_init -no_splash -threads 2 [file join $root flow report.tcl] >& $corner_log}]} {
        fail "OpenROAD stopped at the $corner corner (log in $corner_log)"
    }
    set text [read_text $corner_log]
    if {![regexp -line "^corner $corner setup_slack (\\S+) hold_slack (\\S+)$" $text -> corner_setup corner_hold]
        || ![regexp -line "^corner $corner antennas (\\d+) unrouted (\\d+)$" $text -> antennas unrouted]
        || ![regexp -line "^corner $corner cells (\\d+) area (\\S+)$" $text -> cells area]} {
        fail "unreadable figures at the $corner corner (log in $corner_log)"
    }
    puts "flow: $corner corner, setup slack $corner_setup ns, hold slack $corner_hold ns"
    lappend setup $corner_setup
    lappend hold $corner_hold
}

puts "flow: $antennas antenna violations, $unrouted unrouted nets"
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
puts "violations = [expr {$drc + $antennas + $unrouted}]"
puts "cells = $cells"
puts "area_um2 = $area"
puts "flow_seconds = $seconds"
