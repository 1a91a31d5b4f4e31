# Control block that prints the largest |Vgs| and |Vds| of every MOS device in a deck

set primitives {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
set passives {cap_cmim cap_rfcmim rppd rsil rhigh}

# Read a SPICE file into logical lines, lower case, without comments
proc read_lines {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split [string tolower $text] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s[;$].*$} $line {} line
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Split an instance line into its nodes and its subcircuit
proc instance_parts {line} {
    set words [regexp -all -inline {\S+} $line]
    set nodes {}
    set model ""
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend nodes $word
    }
    set model [lindex $nodes end]
    return [list [lindex $words 0] [lrange $nodes 0 end-1] $model]
}

# Gather subcircuits from netlists, and top-level instances from the deck
proc gather {lines subcircuits_name top_name} {
    upvar $subcircuits_name subcircuits $top_name top
    set inside ""
    set control 0
    foreach line $lines {
        set first [lindex [regexp -all -inline {\S+} $line] 0]
        if {$first eq ".control"} {
            set control 1
        } elseif {$first eq ".endc"} {
            set control 0
        } elseif {$control} {
            continue
        } elseif {$first eq ".subckt"} {
            set words [regexp -all -inline {\S+} $line]
            set inside [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || $word eq "params:"} {
                    break
                }
                lappend ports $word
            }
            set subcircuits($inside) [list $ports {}]
        } elseif {$first eq ".ends"} {
            set inside ""
        } elseif {[string index $first 0] eq "x"} {
            if {$inside eq ""} {
                lappend top [instance_parts $line]
            } else {
                lset subcircuits($inside) 1 [concat [lindex $subcircuits($inside) 1] [list [instance_parts $line]]]
            }
        }
    }
}

# Name a node as ngspice does after flattening
proc node_name {node map prefix} {
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    return [expr {$prefix eq "" ? $node : "$prefix.$node"}]
}

# Walk the hierarchy and collect (drain gate source) of every MOS device
proc walk {instances map prefix subcircuits_name devices_name} {
    upvar $subcircuits_name subcircuits $devices_name devices
    global primitives passives
    foreach instance $instances {
        lassign $instance name nodes model
        set outer [lmap node $nodes {node_name $node $map $prefix}]
        if {$model in $primitives} {
            lappend devices [list "$prefix.$name" {*}[lrange $outer 0 2]]
            continue
        }
        if {![info exists subcircuits($model)]} {
            if {$model in $passives || [regexp {^sg13g2_} $model]} {
                continue
            }
            error "subcircuit $model of $name is in no netlist given"
        }
        lassign $subcircuits($model) ports children
        if {[llength $ports] != [llength $outer]} {
            error "$name has [llength $outer] nodes, $model has [llength $ports] ports"
        }
        set inner {}
        foreach port $ports node $outer {
            dict set inner $port $node
        }
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        walk $children $inner $path subcircuits devices
    }
}

proc voltage {node} {
    return [expr {$node eq "0" ? "0" : "v($node)"}]
}

if {$argc < 1} {
    puts stderr "usage: tclsh stress.tcl DECK [NETLIST ...]"
    exit 2
}
set deck [lindex $argv 0]
set top {}
set deck_lines [read_lines $deck]
gather $deck_lines subcircuits top

# Read the blocks of the deck's own include files
foreach line $deck_lines {
    if {[regexp {^\.inc\w*\s+['"]?([^'"\s]+)} $line -> included] && ![string match *.ctl $included]} {
        set path [file join [file dirname $deck] $included]
        if {[file readable $path]} {
            set ignored {}
            gather [read_lines $path] subcircuits ignored
        }
    }
}
foreach path [lrange $argv 1 end] {
    set ignored {}
    gather [read_lines $path] subcircuits ignored
}
set devices {}
walk $top {} "" subcircuits devices
if {[llength $devices] == 0} {
    error "no MOS device found under $deck"
}
puts "* Largest gate and drain voltages of [llength $devices] MOS devices, written by scripts/stress.tcl from $deck"
puts ".control"
puts "let vgs_max = 0"
puts "let vds_max = 0"
puts "set vgs_max_device = none"
puts "set vds_max_device = none"
foreach device $devices {
    lassign $device name drain gate source
    foreach {figure plus} [list vgs_max $gate vds_max $drain] {
        puts "let stress = vecmax(abs([voltage $plus] - [voltage $source]))"
        puts "if stress > $figure"
        puts "let $figure = stress"
        puts "set ${figure}_device = $name"
        puts "end"
    }
}
puts "print vgs_max vds_max"
puts "echo largest vgs on \$vgs_max_device, largest vds on \$vds_max_device"
puts ".endc"
