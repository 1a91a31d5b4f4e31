# Run every test file and end with the pass and fail count

package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -tmpdir [file join $here .. build tests] -verbose {pass error skip}
file mkdir [file join $here .. build tests]

set passed 0
set failed 0
set skipped 0
foreach path [lsort [glob -directory $here *.test]] {
    puts "== [file tail $path]"
    set tcltest::numTests(Passed) 0
    set tcltest::numTests(Failed) 0
    set tcltest::numTests(Skipped) 0
    source $path
    incr passed $tcltest::numTests(Passed)
    incr failed $tcltest::numTests(Failed)
    incr skipped $tcltest::numTests(Skipped)
}
cleanupTests
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
