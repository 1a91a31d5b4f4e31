# Loop gain of an integrator held in its integration phase, by Tian's probe

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] probes.tcl]

if {$argc != 6} {
    puts stderr "usage: tclsh loop.tcl CELL GATE_P GATE_N CMFB CMREF DEVICES"
    puts stderr "DEVICES: comma-separated TYPE:NET:GATE:NET, TYPE n or p, the channel nets in either order"
    exit 2
}
lassign $argv cell gate_p gate_n cmfb cmref devices
set cell [string tolower $cell]
foreach name {gate_p gate_n cmfb cmref} {
    set $name [string tolower [set $name]]
}
foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_MODE} {
    if {![info exists env($name)]} {
        error "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set mode $env(SIGNOFF_MODE)

# Read the cell's netlist and find its probe points by model and nets
lassign [probe::read_cell $env(SIGNOFF_NETLIST) $cell] head ports body tail
set points [probe::find $body $gate_p $gate_n $cmfb]
set amplifiers [probe::devices $body [split $devices ,]]
puts "probe points: [llength [dict get $points broken]] gates broken, integrating capacitors [dict get $points feedback],\
    CMFB capacitors [dict get $points refresh], [llength $amplifiers] amplifier devices"

# Add the probes and the bench-only 1 GOhm paths that set the DC point
set body [dict get $points body]
lappend body "vprobep ${gate_p}_loop $gate_p dc 0 ac {dm_v}"
lappend body "iprobep 0 ${gate_p}_loop dc 0 ac {dm_i}"
lappend body "vproben ${gate_n}_loop $gate_n dc 0 ac {-dm_v}"
lappend body "iproben 0 ${gate_n}_loop dc 0 ac {-dm_i}"
lappend body "vprobec ${cmfb}_loop $cmfb dc 0 ac {cm_v}"
lappend body "iprobec 0 ${cmfb}_loop dc 0 ac {cm_i}"
set index 0
foreach pair [dict get $points feedback] {
    lappend body "rdcfeedback[incr index] [join $pair { }] 1g"
}
foreach pair [dict get $points refresh] {
    lassign $pair output control
    lappend body "erefresh[incr index] $output refresh$index vcm $cmref 1"
    lappend body "rrefresh$index refresh$index $control 1g"
}
set probed [open [file join $folder probed.spice] w]
puts $probed [join [concat $head $body [list ".ends $cell"] $tail] "\n"]
close $probed
set stress [exec tclsh [file join [file dirname [info script]] .. scripts stress.tcl] /dev/stdin $env(SIGNOFF_NETLIST) << "xdut [join $ports { }] $cell\n"]

# Chopper states: a cell with an input chopper is run in both, and the worse counts
set levels [dict create avdd $vdd avss 0 vcm 1.5 inp 1.5 inn 1.5 vrefp 2.0 vrefn 1.0 \
    p1 0 p1b $vdd p1d 0 p1db $vdd p2 $vdd p2b 0 p2d $vdd p2db 0 \
    rst 0 rstb $vdd d 0 db $vdd]
set states [dict create a [dict create cha $vdd chab 0 chb 0 chbb $vdd]]
if {"cha" in $ports} {
    dict set states b [dict create cha 0 chab $vdd chb $vdd chbb 0]
}

# Write the deck of one chopper state
proc write_deck {state chopper} {
    global cell ports levels mode amplifiers gate_p gate_n cmfb stress env folder
    set held [dict merge $levels $chopper]
    set deck [list "Loop gain of $cell in the integration phase, chopper state $state" ".include $env(SIGNOFF_HEADER)"]

    # Take the Sparse solver: on the extracted integrator, KLU gave operating
    # points up to 452 mV off VCM that Sparse puts within 1.3 mV
    lappend deck ".options sparse" ".include probed.spice" ".param dm_v=0 dm_i=0 cm_v=0 cm_i=0"

    # Hold every port at its integration-phase level
    foreach port $ports {
        if {$port in {iba ibb}} {
            lappend deck "i$port $port 0 [expr {5e-6 * (1 + $mode)}]" "r$port $port 0 1g"
        } elseif {$port in {outp outn}} {
            lappend deck "c$port $port 0 2f"
        } elseif {$port in {avdd avss}} {
            lappend deck "v$port $port 0 [dict get $held $port]"
        } elseif {[dict exists $held $port]} {
            set resistance [expr {$port in {vcm vrefp vrefn} ? 100 : ($port in {inp inn} ? 2500 : 200)}]
            lappend deck "v$port ${port}_source 0 [dict get $held $port]" "r$port ${port}_source $port $resistance"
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
    foreach device $amplifiers {
        lassign $device name type
        set instance "@n.xdut.$name.nsg13_hv_${type}mos"
        lappend deck "let headroom = abs($instance\[vds\]) - abs($instance\[vdss\])" \
            "if headroom < margin" "let margin = headroom" "end"
    }
    lappend deck "let saturation_mv = 1e3 * margin" "print dc_error_mv saturation_mv"
    lappend deck {*}[lrange [split $stress "\n"] 2 end-1]

    # Inject voltage and current, differential and common mode
    foreach name {dm_v dm_i cm_v cm_i} {
        lappend deck "alterparam $name=1" "reset" "ac dec 20 1k 10g" "alterparam $name=0"
    }

    # Take the differential probe as the half difference of its two sides:
    # one side alone read a one-sided parasitic as a change of loop sign
    foreach run {1 2} {
        lappend deck "let vd$run = (ac$run.v(xdut.${gate_p}_loop) - ac$run.v(xdut.${gate_n}_loop)) / 2" \
            "let id$run = (ac$run.i(v.xdut.vprobep) - ac$run.i(v.xdut.vproben)) / 2"
    }
    lappend deck \
        "let tdm = -1/(1-1/(2*(id1*vd2 - vd1*id2) + vd1 + id2))" \
        "let tcm = -1/(1-1/(2*(ac3.i(v.xdut.vprobec)*ac4.v(xdut.${cmfb}_loop) - ac3.v(xdut.${cmfb}_loop)*ac4.i(v.xdut.vprobec)) + ac3.v(xdut.${cmfb}_loop) + ac4.i(v.xdut.vprobec)))" \
        "let tdm_re = real(tdm)" "let tdm_im = imag(tdm)" "let tcm_re = real(tcm)" "let tcm_im = imag(tcm)" \
        "set wr_singlescale" "set wr_vecnames" "wrdata loop_$state.txt tdm_re tdm_im tcm_re tcm_im" ".endc" ".end"
    set handle [open [file join $folder loop_$state.sp] w]
    puts $handle [join $deck "\n"]
    close $handle
}

# Run ngspice on each state in the bench's folder and read its figures
cd $folder
foreach state [dict keys $states] {
    write_deck $state [dict get $states $state]
    puts "running ngspice on [file join $folder loop_$state.sp]"
    if {[catch {exec ngspice -b loop_$state.sp 2>@1} log]} {
        puts $log
        error "ngspice failed in chopper state $state"
    }
    set out [open loop_$state.log w]
    puts $out $log
    close $out
    foreach name {dc_error_mv saturation_mv vgs_max vds_max} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value($state,$name)]} {
            error "ngspice printed no $name; see [file join $folder loop_$state.log]"
        }
    }

    # A loop off its DC point or with a device out of saturation has no margin
    set table [measure::read_table loop_$state.txt]
    set frequencies [measure::column $table frequency]
    set healthy [expr {$value($state,dc_error_mv) <= 20 && $value($state,saturation_mv) > 0}]
    foreach kind {dm cm} {
        lassign [measure::phase_margin $frequencies [measure::column $table t${kind}_re] [measure::column $table t${kind}_im]] margin crossing
        if {!$healthy} {
            set margin 0
        }
        set value($state,pm_$kind) $margin
        set value($state,unity_$kind) [expr {1e-6 * $crossing}]
    }
}

# Report the worse state, then each state
foreach kind {dm cm} {
    set worst [lindex [dict keys $states] 0]
    foreach state [dict keys $states] {
        if {$value($state,pm_$kind) < $value($worst,pm_$kind)} {
            set worst $state
        }
    }
    measure::report pm_${kind}_deg $value($worst,pm_$kind)
    measure::report unity_${kind}_mhz $value($worst,unity_$kind)
}
foreach {name pick} {dc_error_mv max saturation_mv min vgs_max max vds_max max} {
    measure::report $name [tcl::mathfunc::$pick {*}[lmap state [dict keys $states] {set value($state,$name)}]]
}
if {[dict size $states] > 1} {
    foreach state [dict keys $states] {
        foreach kind {dm cm} {
            measure::report pm_${kind}_${state}_deg $value($state,pm_$kind)
            measure::report unity_${kind}_${state}_mhz $value($state,unity_$kind)
        }
    }
}
