# Probe points of the loop bench, on netlists in the extracted and the schematic form

package require tcltest 2
namespace import -force tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches probes.tcl]
set cases [file join $root tests cases]

proc body_of {name} {
    global cases
    lindex [probe::read_cell [file join $cases $name] loop_case] 2
}

test probe-extracted-capacitors {integrating and CMFB capacitors are found by model and nets, once a pair} -body {
    set points [probe::find [body_of loop_extracted.spice] gp gn cmfb]
    list [dict get $points feedback] [dict get $points refresh]
} -result {{{outn vgn} {outp vgp}} {{outn cmfb} {outp cmfb}}}

test probe-extracted-gates {every finger on the input and CMFB gates is broken, and no switch} -body {
    set points [probe::find [body_of loop_extracted.spice] gp gn cmfb]
    set broken [lsort -index 0 -dictionary [dict get $points broken]]
    set renamed [lsearch -all -inline -regexp [dict get $points body] {_loop }]
    list $broken [llength $renamed] [lindex $renamed 0]
} -result {{{x2 gp} {x3 gp} {x4 gn} {x6 cmfb} {x7 cmfb}} 5 {x2 tail gp_loop folda tail sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0}}

test probe-extracted-devices {amplifier devices are found by type and nets, drain and source either way} -body {
    probe::devices [body_of loop_extracted.spice] {p:FOLDA:GP:TAIL n:FOLDB:CMFB:AVSS p:TAIL:IBA:AVDD}
} -result {{x2 p} {x3 p} {x7 n} {x13 p}}

test probe-schematic {the schematic netlist, with a continued port line, gives the same probe points} -body {
    lassign [probe::read_cell [file join $cases loop_schematic.spice] loop_case] head ports body
    set points [probe::find $body gp gn cmfb]
    list $ports [dict get $points feedback] [dict get $points refresh] [llength [dict get $points broken]] \
        [probe::devices $body {p:FOLDB:GN:TAIL n:FOLDA:CMFB:AVSS}]
} -result {{avdd avss vcm cha iba outp outn} {{outn vgn} {outp vgp}} {{outn cmfb} {outp cmfb}} 4 {{xm2 p} {xm3 n}}}

test probe-missing-capacitor {a netlist without its CMFB capacitors fails} -body {
    probe::find [body_of loop_no_cmfb_capacitor.spice] gp gn cmfb
} -returnCodes error -result {probe points not found: outp has 0 nets by CMFB capacitor; outn has 0 nets by CMFB capacitor}

test probe-missing-gate {a gate net that no MOS device has fails} -body {
    probe::find [body_of loop_extracted.spice] gp vgn cmfb
} -returnCodes error -match glob -result {probe points not found: no MOS gate on vgn*}

test probe-missing-device {an amplifier device that is not in the netlist fails} -body {
    probe::devices [body_of loop_extracted.spice] {p:COREA:IBB:SRCA}
} -returnCodes error -result {no sg13_hv_pmos with gate ibb between corea and srca}

test probe-bad-device {a device given in the old form by instance name fails} -body {
    probe::devices [body_of loop_extracted.spice] {xm1:p}
} -returnCodes error -match glob -result {device 'xm1:p' is not TYPE:NET:GATE:NET*}

test probe-missing-cell {a netlist without the cell fails} -body {
    probe::read_cell [file join $cases loop_extracted.spice] integrator9
} -returnCodes error -match glob -result {no subcircuit integrator9 in *}
