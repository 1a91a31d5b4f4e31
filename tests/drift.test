# Offset drift summary of the int1_offset runs

package require tcltest 2
namespace import -force tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set script [file join $root scripts drift.tcl]

# sample 1: 10, 12, 15 uV at -40, 27, 85 C has a least-squares slope of 311/7826 uV/C = 39.7 nV/C; sample 2 is flat
test drift-slope {each sample's drift is the least-squares slope, with the mean, deviation and worst over the samples} -body {
    lrange [split [exec tclsh $script [file join $cases drift_values.csv]] "\n"] 0 end
} -result {{tt mode 0 sample 1: offset +10.00 / +12.00 / +15.00 uV at -40 / 27 / 85 C, drift +39.7 nV/C} {tt mode 0 sample 2: offset -5.00 / -5.00 / -5.00 uV at -40 / 27 / 85 C, drift +0.0 nV/C} {mode 0, 2 samples: drift mean +19.9 nV/C, standard deviation 28.1 nV/C, worst +39.7 nV/C} {mode 0, 2 samples: offset at 27 C mean +3.50 uV, standard deviation 12.02 uV, worst +12.00 uV}}

test drift-missing {a sample missing at one temperature fails} -body {
    exec tclsh $script [file join $cases drift_missing.csv]
} -returnCodes error -match glob -result {*same two or more temperatures*}

test drift-offset {the offsets alone, with their statistics} -body {
    lindex [split [exec tclsh $script -offset 6 [file join $cases drift_values.csv]] "\n"] end
} -result {offset over 6 runs: mean +3.67 uV, standard deviation 9.63 uV, worst +15.00 uV}

test drift-offset-count {fewer offsets than expected fail} -body {
    exec tclsh $script -offset 7 [file join $cases drift_values.csv]
} -returnCodes error -match glob -result {*6 offsets*7 expected*}
