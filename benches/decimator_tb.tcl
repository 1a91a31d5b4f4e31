# Decimator bench in Icarus and Verilator

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build decimator_tb]
}
file mkdir $work

set design [list rtl/decimator.sv]
set bench [list model/modulator.sv benches/decimator_tb.sv]

proc fail {message} {
    puts "decimator_tb: error: $message"
    exit 1
}

# Stop on a missing tool
foreach tool {iverilog vvp verilator} {
    if {[auto_execok $tool] eq ""} { fail "missing tool $tool" }
}

# Build a simulator quietly, and show the end of its log when it fails
proc build {label log command} {
    puts "decimator_tb: building $label, log in $log"
    if {[catch {exec {*}$command >& $log}]} {
        set channel [open $log]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        foreach line [lrange $lines end-14 end] { puts "  $line" }
        fail "$label did not build"
    }
}

# Run a simulation, echo its progress, and return the number on its RESULT line
proc simulate {label log name command} {
    puts "decimator_tb: running $label"
    set channel [open |[list {*}$command 2>@1] r]
    set output [open $log w]
    set value ""
    set results 0
    while {[gets $channel line] >= 0} {
        puts $output $line
        if {[regexp {^RESULT (\S+) (\S+)$} $line -> key number]} {
            incr results
            if {$key ne $name || ![string is integer -strict $number] || $number < 0} {
                close $output
                catch {close $channel}
                fail "$label printed an unreadable result: $line"
            }
            set value $number
        } elseif {[regexp {^(ERROR|FATAL|%Error|%Fatal)} $line]} {
            close $output
            catch {close $channel}
            fail "$label reported an error: $line"
        } elseif {[string match "decimator*" $line]} {
            puts "  $line"
        }
    }
    close $output
    if {[catch {close $channel} message]} {
        fail "$label stopped with an error: $message (log in $log)"
    }
    if {$results != 1} {
        fail "$label printed $results result lines for $name (log in $log)"
    }
    return $value
}

set icarus [file join $work icarus]
set verilator [file join $work verilator]
file delete -force $icarus $verilator
file mkdir $icarus $verilator

# Compare the words in Icarus
build "Icarus" [file join $icarus build.log] \
    [list iverilog -g2012 -o [file join $icarus decimator_tb.vvp] -s decimator_tb {*}$design {*}$bench]
set icarus_failures [simulate "Icarus" [file join $icarus run.log] failures \
    [list vvp -n [file join $icarus decimator_tb.vvp]]]

# Compare the words in Verilator, starting from random register contents
build "Verilator" [file join $verilator build.log] \
    [list verilator --binary --timing -j 2 --timescale 1ns/1ps --x-assign unique --x-initial unique \
         --top-module decimator_tb -Mdir [file join $verilator obj] {*}$design {*}$bench]
set verilator_failures [simulate "Verilator" [file join $verilator run.log] failures \
    [list [file join $verilator obj Vdecimator_tb] +verilator+seed+11 +verilator+rand+reset+2]]

# Count unknown outputs after reset in Icarus
build "the reset test in Icarus" [file join $icarus reset_build.log] \
    [list iverilog -g2012 -o [file join $icarus decimator_reset_tb.vvp] -s decimator_reset_tb \
         {*}$design benches/decimator_reset_tb.sv]
set unknown [simulate "the reset test in Icarus" [file join $icarus reset_run.log] unknown_outputs \
    [list vvp -n [file join $icarus decimator_reset_tb.vvp]]]

puts "decimator_tb: $icarus_failures failures in Icarus, $verilator_failures in Verilator"
puts "failures = [expr {$icarus_failures + $verilator_failures}]"
puts "unknown_outputs = $unknown"
