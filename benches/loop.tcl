# Loop gain of an integrator held in its integration phase, by Tian's probe

source [file join [file dirname [info script]] measure.tcl]

if {$argc != 6} {
    puts stderr "usage: tclsh loop.tcl CELL GATE_P GATE_N CMFB CMREF DEVICES"
    exit 2
}
lassign $argv cell gate_p gate_n cmfb cmref devices
set cell [string tolower $cell]
foreach name {gate_p gate_n cmfb cmref} {
    set $name [string tolower [set $name]]
}
set devices [split [string tolower $devices] ,]
foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_MODE} {
    if {![info exists env($name)]} {
        error "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set mode $env(SIGNOFF_MODE)

# Read the cell's netlist
set handle [open $env(SIGNOFF_NETLIST) r]
set text [string tolower [read $handle]]
close $handle
regsub -all {\n\+} $text { } text
set lines [split $text "\n"]
set first [lsearch -regexp $lines "^\\.subckt $cell\\s"]
if {$first < 0} {
    error "no subcircuit $cell in $env(SIGNOFF_NETLIST)"
}
set last [lsearch -start $first -regexp $lines {^\.ends}]
set ports [lrange [regexp -all -inline {\S+} [lindex $lines $first]] 2 end]

# Break the gates of the input pair and of the common-mode sinks behind a probe
set body {}
set broken {}
set feedback {}
set refresh {}
foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
    set words [regexp -all -inline {\S+} $line]
    if {[regexp {^x\S*\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sg13_hv_[np]mos} $line -> gate] && $gate in [list $gate_p $gate_n $cmfb]} {
        lset words 2 "${gate}_loop"
        lappend broken [lindex $words 0]
    }
    if {[regexp {^xci} $line]} {
        lappend feedback [lsort [lrange $words 1 2]]
    }
    if {[regexp {^xcc} $line]} {
        lappend refresh [lrange $words 1 2]
    }
    lappend body [join $words " "]
}
set feedback [lsort -unique $feedback]
set refresh [lsort -unique $refresh]
if {[llength $broken] < 4 || [llength $feedback] != 2 || [llength $refresh] != 2} {
    error "probe points not found: gates [llength $broken], Ci pairs [llength $feedback], Cc pairs [llength $refresh]"
}

# Add the probes and the bench-only 1 GOhm paths that set the DC point
lappend body "vprobep ${gate_p}_loop $gate_p dc 0 ac {dm_v}"
lappend body "iprobep 0 ${gate_p}_loop dc 0 ac {dm_i}"
lappend body "vproben ${gate_n}_loop $gate_n dc 0 ac {-dm_v}"
lappend body "iproben 0 ${gate_n}_loop dc 0 ac {-dm_i}"
lappend body "vprobec ${cmfb}_loop $cmfb dc 0 ac {cm_v}"
lappend body "iprobec 0 ${cmfb}_loop dc 0 ac {cm_i}"
set index 0
foreach pair $feedback {
    lappend body "rdcfeedback[incr index] [join $pair { }] 1g"
}
foreach pair $refresh {
    lassign $pair output control
    if {$output eq $cmfb} {
        lassign $pair control output
    }
    lappend body "erefresh[incr index] $output refresh$index vcm $cmref 1"
    lappend body "rrefresh$index refresh$index $control 1g"
}
set probed [open [file join $folder probed.spice] w]
puts $probed [join [concat [lrange $lines 0 $first] $body [list ".ends $cell"] [lrange $lines [expr {$last + 1}] end]] "\n"]
close $probed

# Hold every port at its integration-phase level
set levels [dict create avdd $vdd avss 0 vcm 1.5 inp 1.5 inn 1.5 vrefp 2.0 vrefn 1.0 \
    p1 0 p1b $vdd p1d 0 p1db $vdd p2 $vdd p2b 0 p2d $vdd p2db 0 \
    cha $vdd chab 0 chb 0 chbb $vdd rst 0 rstb $vdd d 0 db $vdd]
set deck [list "Loop gain of $cell in the integration phase" ".include $env(SIGNOFF_HEADER)" ".include probed.spice" \
    ".param dm_v=0 dm_i=0 cm_v=0 cm_i=0"]
foreach port $ports {
    if {$port in {iba ibb}} {
        lappend deck "i$port $port 0 [expr {5e-6 * (1 + $mode)}]" "r$port $port 0 1g"
    } elseif {$port in {outp outn}} {
        lappend deck "c$port $port 0 2f"
    } elseif {$port in {avdd avss}} {
        lappend deck "v$port $port 0 [dict get $levels $port]"
    } elseif {[dict exists $levels $port]} {
        set resistance [expr {$port in {vcm vrefp vrefn} ? 100 : ($port in {inp inn} ? 2500 : 200)}]
        lappend deck "v$port ${port}_source 0 [dict get $levels $port]" "r$port ${port}_source $port $resistance"
    } else {
        error "no level for port $port of $cell"
    }
}
lappend deck "xdut [join $ports { }] $cell"

# Check the DC point and the saturation of the amplifier devices
lappend deck ".control" "set num_threads=1" "op" \
    "let dc_error_mv = 1e3 * abs(v(outp) - v(vcm))" \
    "if 1e3 * abs(v(outn) - v(vcm)) > dc_error_mv" "let dc_error_mv = 1e3 * abs(v(outn) - v(vcm))" "end" \
    "let margin = 10"
foreach device $devices {
    if {![regexp {^(x\w+):([np])$} $device -> name type]} {
        error "device '$device' is not NAME:n or NAME:p"
    }
    set instance "@n.xdut.$name.nsg13_hv_${type}mos"
    lappend deck "let headroom = abs($instance\[vds\]) - abs($instance\[vdss\])" \
        "if headroom < margin" "let margin = headroom" "end"
}
lappend deck "let saturation_mv = 1e3 * margin" "print dc_error_mv saturation_mv"
set stress [exec tclsh [file join [file dirname [info script]] .. scripts stress.tcl] /dev/stdin $env(SIGNOFF_NETLIST) << "xdut [join $ports { }] $cell\n"]
lappend deck {*}[lrange [split $stress "\n"] 2 end-1]

# Inject voltage and current, differential and common mode
set runs {{dm_v 1} {dm_i 1} {cm_v 1} {cm_i 1}}
foreach run $runs {
    lassign $run name level
    lappend deck "alterparam $name=$level" "reset" "ac dec 20 1k 10g" "alterparam $name=0"
}
lappend deck \
    "let tdm = -1/(1-1/(2*(ac1.i(v.xdut.vprobep)*ac2.v(xdut.${gate_p}_loop) - ac1.v(xdut.${gate_p}_loop)*ac2.i(v.xdut.vprobep)) + ac1.v(xdut.${gate_p}_loop) + ac2.i(v.xdut.vprobep)))" \
    "let tcm = -1/(1-1/(2*(ac3.i(v.xdut.vprobec)*ac4.v(xdut.${cmfb}_loop) - ac3.v(xdut.${cmfb}_loop)*ac4.i(v.xdut.vprobec)) + ac3.v(xdut.${cmfb}_loop) + ac4.i(v.xdut.vprobec)))" \
    "let tdm_re = real(tdm)" "let tdm_im = imag(tdm)" "let tcm_re = real(tcm)" "let tcm_im = imag(tcm)" \
    "set wr_singlescale" "set wr_vecnames" "wrdata loop.txt tdm_re tdm_im tcm_re tcm_im" ".endc" ".end"
set handle [open [file join $folder loop.sp] w]
puts $handle [join $deck "\n"]
close $handle

# Run ngspice in the bench's folder
puts "running ngspice on [file join $folder loop.sp]"
cd $folder
if {[catch {exec ngspice -b loop.sp 2>@1} log]} {
    puts $log
    error "ngspice failed"
}
set out [open loop.log w]
puts $out $log
close $out
foreach name {dc_error_mv saturation_mv vgs_max vds_max} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value($name)]} {
        error "ngspice printed no $name; see [file join $folder loop.log]"
    }
}

# Read the loop gains and find the margins
set table [measure::read_table loop.txt]
set frequencies [measure::column $table frequency]
set healthy [expr {$value(dc_error_mv) <= 20 && $value(saturation_mv) > 0}]
foreach kind {dm cm} {
    lassign [measure::phase_margin $frequencies [measure::column $table t${kind}_re] [measure::column $table t${kind}_im]] margin crossing
    if {!$healthy} {
        set margin 0
    }
    measure::report pm_${kind}_deg $margin
    measure::report unity_${kind}_mhz [expr {1e-6 * $crossing}]
}
foreach name {dc_error_mv saturation_mv vgs_max vds_max} {
    measure::report $name $value($name)
}
