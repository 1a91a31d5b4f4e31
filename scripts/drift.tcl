# Offset drift of integrator one from the int1_offset runs of `signoff sim`
#
#   tclsh scripts/drift.tcl VALUES            each sample's drift in nV/C (least-squares slope over the temperatures),
#                                             then the mean, standard deviation and worst of drift and of the 27 C offset
#   tclsh scripts/drift.tcl -offset N VALUES  the offsets alone, N of them, with their mean, standard deviation and worst
#
# VALUES is the spec/values.csv that `signoff sim ... int1_offset --samples N` leaves. A row of int1_offset
# that cannot be read, a sample missing at a temperature or a file with no such rows fails.

proc statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set deviation [expr {$count > 1 ? sqrt($squares / ($count - 1)) : 0.0}]
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return [list $mean $deviation $worst]
}

set offset_only [expr {[lindex $argv 0] eq "-offset"}]
set path [lindex $argv end]
set handle [open $path]
set lines [split [read $handle] "\n"]
close $handle

# Gather the offsets of row int1_offset by corner, mode, sample and temperature
set runs [dict create]
foreach line [lrange $lines 1 end] {
    if {[string trim $line] eq ""} {
        continue
    }
    lassign [split $line ,] row where offset unit
    if {$row ne "int1_offset"} {
        continue
    }
    if {![regexp {^(\S+) (.*) sample (\d+)$} $where -> corner settings sample] || ![string is double -strict $offset] || $unit ne "uV"} {
        error "unreadable row: $line"
    }
    set point [dict create mode ? temp 27]
    foreach pair $settings {
        lassign [split $pair =] name value
        dict set point $name $value
    }
    dict set runs [list $corner [expr {double([dict get $point mode])}] $sample] \
        [expr {double([dict get $point temp])}] $offset
}
if {[dict size $runs] == 0} {
    error "no int1_offset runs in $path"
}

if {$offset_only} {
    set offsets {}
    foreach key [lsort [dict keys $runs]] {
        dict for {temp offset} [dict get $runs $key] {
            puts [format "%s mode %g sample %s, %g C: offset %+.2f uV" {*}$key $temp $offset]
            lappend offsets $offset
        }
    }
    if {[llength $offsets] != [lindex $argv 1]} {
        error "[llength $offsets] offsets in $path, [lindex $argv 1] expected"
    }
    lassign [statistics $offsets] mean deviation worst
    puts [format "offset over %d runs: mean %+.2f uV, standard deviation %.2f uV, worst %+.2f uV" [llength $offsets] $mean $deviation $worst]
    exit 0
}

# Each sample's drift: the least-squares slope of offset against temperature
set temperatures {}
dict for {key by_temp} $runs {
    lappend temperatures [lsort -real [dict keys $by_temp]]
}
set temperatures [lsort -unique $temperatures]
if {[llength $temperatures] != 1 || [llength [lindex $temperatures 0]] < 2} {
    error "every sample needs the same two or more temperatures; found: $temperatures"
}
set temperatures [lindex $temperatures 0]
if {27.0 ni $temperatures} {
    error "no run at 27 C among $temperatures"
}
foreach mode [lsort -unique [lmap key [dict keys $runs] {lindex $key 1}]] {
    set drifts {}
    set offsets {}
    foreach key [lsort -dictionary [dict keys $runs]] {
        if {[lindex $key 1] != $mode} {
            continue
        }
        set by_temp [dict get $runs $key]
        set mean_t [expr {[tcl::mathop::+ {*}$temperatures] / double([llength $temperatures])}]
        set mean_o [expr {[tcl::mathop::+ {*}[dict values $by_temp]] / double([llength $temperatures])}]
        set top 0.0
        set bottom 0.0
        foreach temp $temperatures {
            set top [expr {$top + ($temp - $mean_t) * ([dict get $by_temp $temp] - $mean_o)}]
            set bottom [expr {$bottom + ($temp - $mean_t) ** 2}]
        }
        # uV per C to nV per C
        set drift [expr {1e3 * $top / $bottom}]
        lappend drifts $drift
        lappend offsets [dict get $by_temp 27.0]
        puts [format "%s mode %g sample %s: offset %s uV at %s C, drift %+.1f nV/C" {*}$key \
            [join [lmap temp $temperatures {format %+.2f [dict get $by_temp $temp]}] " / "] \
            [join [lmap temp $temperatures {format %g $temp}] " / "] $drift]
    }
    lassign [statistics $drifts] mean deviation worst
    puts [format "mode %g, %d samples: drift mean %+.1f nV/C, standard deviation %.1f nV/C, worst %+.1f nV/C" $mode [llength $drifts] $mean $deviation $worst]
    lassign [statistics $offsets] mean deviation worst
    puts [format "mode %g, %d samples: offset at 27 C mean %+.2f uV, standard deviation %.2f uV, worst %+.2f uV" $mode [llength $offsets] $mean $deviation $worst]
}
