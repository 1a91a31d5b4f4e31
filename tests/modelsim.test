# Model runs: parameter files, bit means and state extremes

package require tcltest 2
namespace import -force tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches modelsim.tcl]
set cases [file join $root tests cases]

# Write a bit file of the given bits
proc write_bits {name bits} {
    set path [file join [tcltest::temporaryDirectory] $name]
    set handle [open $path w]
    puts $handle [join $bits "\n"]
    close $handle
    return $path
}

test params-read {values and sources as written} -body {
    set params [modelsim::read_params [file join $cases params_good.txt] {w_in1 w_dac1}]
    list [dict get $params w_dac1] [dict get $params noise1]
} -result {{-0.2495 extracted} {4e-05 extracted}}

test params-missing-name {a needed parameter that is absent fails} -body {
    modelsim::read_params [file join $cases params_good.txt] {w_in1 w_in2}
} -returnCodes error -match glob -result {*has no parameter w_in2}

test params-garbled {a value that is not a number fails} -body {
    modelsim::read_params [file join $cases params_garbled.txt]
} -returnCodes error -match glob -result {garbled parameter line*}

test params-no-file {a missing file fails} -body {
    modelsim::read_params [file join $cases no_such_params.txt]
} -returnCodes error -match glob -result {no parameter file*}

test plusargs-without-noise {the agreement runs leave the noise out} -body {
    set params [modelsim::read_params [file join $cases params_good.txt]]
    list [modelsim::plusargs $params 2048000.0 0] [llength [modelsim::plusargs $params 2048000.0 1]]
} -result {{+fs=2048000.0 +w_in1=0.249 +w_dac1=-0.2495} 4}

test bit-mean-known {three ones and a zero give +0.5, and the order of the bits does not matter} -body {
    list [modelsim::bit_mean [write_bits a.txt {1 1 1 0}] 4] [modelsim::bit_mean [write_bits b.txt {0 1 1 1}] 4]
} -result {0.5 0.5}

test bit-mean-sign {zeros count as -1, so the inverted stream gives the opposite mean} -body {
    modelsim::bit_mean [write_bits c.txt {0 0 0 1}] 4
} -result -0.5

test bit-mean-first-bits {only the first count bits are averaged} -body {
    modelsim::bit_mean [write_bits d.txt {1 1 0 0 0 0}] 2
} -result 1.0

test bit-mean-short {a file with fewer bits than asked fails} -body {
    modelsim::bit_mean [write_bits e.txt {1 0}] 128
} -returnCodes error -match glob -result {*fewer than 128}

test bit-mean-garbled {a bit that is neither 0 nor 1 fails} -body {
    modelsim::bit_mean [write_bits f.txt {1 -1 0 1}] 4
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test extremes-read {both states' ranges from the testbench line} -body {
    modelsim::extremes "overload: v1 -0.1000 to 0.7948, v2 -0.1640 to 1.3195\nrecord: v1 -0.9 to 0.6, v2 -0.8 to 0.5" overload
} -result {-0.1000 0.7948 -0.1640 1.3195}

test extremes-missing {output without the line fails} -body {
    modelsim::extremes "done: 10 bits in bits.txt" record
} -returnCodes error -match glob -result {no record extremes*}

test fit-known {weights of 0.25 and -0.25 from exact steps} -body {
    set inputs {0.5 -1 0.5 1 -1}
    set bits {-1 -1 1 1 1}
    set steps [lmap u $inputs d $bits {expr {0.25 * $u - 0.25 * $d}}]
    lmap value [modelsim::fit2 $inputs $bits $steps] {format %.6f $value}
} -result {0.250000 -0.250000}

test fit-order {the two weights come back in the order of their inputs} -body {
    set inputs {0.5 -1 0.5 1 -1}
    set bits {-1 -1 1 1 1}
    set steps [lmap u $inputs d $bits {expr {0.5 * $u + 0.125 * $d}}]
    lmap value [modelsim::fit2 $bits $inputs $steps] {format %.6f $value}
} -result {0.125000 0.500000}

test fit-singular {inputs that move together leave the fit undecided, which fails} -body {
    modelsim::fit2 {1 -1 1} {1 -1 1} {0.5 -0.5 0.5}
} -returnCodes error -match glob -result {*singular}

test fit-lengths {lists of unequal length fail} -body {
    modelsim::fit2 {1 -1} {1 1 1} {0.5 -0.5 0.5}
} -returnCodes error -match glob -result {*equal length}
