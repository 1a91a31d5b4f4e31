# Probe points of the loop bench, found by device model and nets

namespace eval probe {}

# Read one subcircuit of a netlist, lower case, with continuation lines joined.
# Returns the lines before it, its ports, its body and the lines after it.
proc probe::read_cell {path cell} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [string tolower [read $handle]]
    close $handle
    regsub -all {\n\+} $text { } text
    set lines [split $text "\n"]
    set first [lsearch -regexp $lines "^\\.subckt\\s+[string tolower $cell]\\s"]
    if {$first < 0} {
        error "no subcircuit $cell in $path"
    }
    set last [lsearch -start $first -regexp $lines {^\.ends}]
    if {$last < 0} {
        error "subcircuit $cell in $path has no .ends"
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $first]] 2 end]
    list [lrange $lines 0 $first] $ports [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] [lrange $lines [expr {$last + 1}] end]
}

# Split a subcircuit instance into its name, model and nets; other lines give no model
proc probe::parse {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[string index [lindex $words 0] 0] ne "x"} {
        return [list [lindex $words 0] "" {}]
    }
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend nodes $word
    }
    list [lindex $words 0] [lindex $nodes end] [lrange $nodes 0 end-1]
}

# Break the gates on the input and common-mode nets behind a probe node NET_loop,
# and find the integrating capacitors (an output to any net but the CMFB node)
# and the CMFB capacitors (an output to the CMFB node). Returns a dict of the
# new body, the broken devices, and the two kinds of pairs as output, other net.
proc probe::find {body gate_p gate_n cmfb} {
    set gates [list $gate_p $gate_n $cmfb]
    set new {}
    set broken {}
    set feedback {}
    set refresh {}
    foreach line $body {
        lassign [parse $line] name model nets
        if {[regexp {^sg13_hv_[np]mos$} $model] && [llength $nets] == 4 && [lindex $nets 1] in $gates} {
            set gate [lindex $nets 1]
            lappend broken [list $name $gate]
            set words [regexp -all -inline {\S+} $line]
            set line [join [lreplace $words 2 2 ${gate}_loop] " "]
        }
        if {$model eq "cap_cmim" && [llength $nets] == 2} {
            foreach output {outp outn} {
                set at [lsearch -exact $nets $output]
                if {$at < 0} {
                    continue
                }
                set other [lindex $nets [expr {1 - $at}]]
                if {$other eq $cmfb} {
                    lappend refresh [list $output $other]
                } elseif {$other ni {outp outn}} {
                    lappend feedback [list $output $other]
                }
            }
        }
        lappend new $line
    }
    set feedback [lsort -unique $feedback]
    set refresh [lsort -unique $refresh]

    # Every gate net, and each output once for each kind of capacitor
    set missing {}
    foreach gate $gates {
        if {[lsearch -index 1 -exact $broken $gate] < 0} {
            lappend missing "no MOS gate on $gate"
        }
    }
    foreach {kind pairs} [list "integrating capacitor" $feedback "CMFB capacitor" $refresh] {
        foreach output {outp outn} {
            set count [llength [lsearch -all -index 0 -exact $pairs $output]]
            if {$count != 1} {
                lappend missing "$output has $count nets by $kind"
            }
        }
    }
    if {[llength $missing]} {
        error "probe points not found: [join $missing {; }]"
    }
    dict create body $new broken $broken feedback $feedback refresh $refresh
}

# Find the MOS devices named by type and nets, as TYPE:NET:GATE:NET with the
# two channel nets in either order; every finger of a drawn device is found.
# Returns a list of instance name and type.
proc probe::devices {body specs} {
    set found {}
    foreach spec $specs {
        set fields [split [string tolower $spec] :]
        if {[llength $fields] != 4 || [lindex $fields 0] ni {n p}} {
            error "device '$spec' is not TYPE:NET:GATE:NET with TYPE n or p"
        }
        lassign $fields type one gate other
        set matches 0
        foreach line $body {
            lassign [parse $line] name model nets
            if {$model ne "sg13_hv_${type}mos" || [llength $nets] != 4} {
                continue
            }
            lassign $nets drain device_gate source
            if {$device_gate eq $gate && [lsort [list $drain $source]] eq [lsort [list $one $other]]} {
                lappend found [list $name $type]
                incr matches
            }
        }
        if {$matches == 0} {
            error "no sg13_hv_${type}mos with gate $gate between $one and $other"
        }
    }
    return $found
}
