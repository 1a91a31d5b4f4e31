# Control block that prints the stress on every MOS device in a deck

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
            lappend devices [list "$prefix.$name" {*}[lrange $outer 0 3] [string index $model end-3]]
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
    puts stderr "usage: tclsh stress.tcl DECK \[NETLIST ...\] \[-supply NODE\]"
    exit 2
}
set arguments $argv
set supply avdd
set index [lsearch -exact $arguments -supply]
if {$index >= 0} {
    set supply [string tolower [lindex $arguments [expr {$index + 1}]]]
    set arguments [lreplace $arguments $index [expr {$index + 1}]]
}
set deck [lindex $arguments 0]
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
foreach path [lrange $arguments 1 end] {
    set ignored {}
    gather [read_lines $path] subcircuits ignored
}
set devices {}
walk $top {} "" subcircuits devices
if {[llength $devices] == 0} {
    error "no MOS device found under $deck"
}

# A device counts as conducting while either end of its channel sees 0.5 V of gate drive,
# below every corner's threshold, so no conducting instant is missed
set drive 0.5
puts "* Stress on [llength $devices] MOS devices, written by scripts/stress.tcl from $deck"
puts ".control"
set figures {vgs_max vgd_max vds_max vgd_all_max vgb_all_max vds_all_max}
foreach figure $figures {
    puts "let $figure = 0"
    puts "set ${figure}_device = none"
}
set nodes {}
foreach device $devices {
    lassign $device name drain gate source body type
    set g [voltage $gate]
    set d [voltage $drain]
    set s [voltage $source]
    set b [voltage $body]
    if {$type eq "n"} {
        puts "let on = (($g - $s) gt $drive) or (($g - $d) gt $drive)"
    } else {
        puts "let on = (($s - $g) gt $drive) or (($d - $g) gt $drive)"
    }

    # Filtered while conducting, then in every state
    foreach {figure plus minus filter} [list vgs_max $g $s " * on" vgd_max $g $d " * on" vds_max $d $s " * on" \
            vgd_all_max $g $d "" vgb_all_max $g $b "" vds_all_max $d $s ""] {
        puts "let stress = vecmax(abs($plus - $minus)$filter)"
        puts "if stress > $figure"
        puts "let $figure = stress"
        puts "set ${figure}_device = $name"
        puts "end"
    }

    # Block of the device: the instance under the deck's own instance, or that instance
    set path [lrange [split [string trimleft $name .] .] 0 end-1]
    set block [expr {[llength $path] ? [lindex $path [expr {min(1, [llength $path] - 1)}]] : "top"}]
    foreach node [list $drain $gate $source] {
        lappend nodes $node
        dict lappend blocks $node $block
    }
}

# Nodes that float past a rail, by name, and the farthest in each block
puts "let rail_excess_v = 0"
puts "set rail_excess_node = none"
set block_names [lsort -unique [concat {*}[dict values $blocks]]]
foreach block $block_names {
    puts "let rail_excess_${block}_v = 0"
    puts "set rail_excess_${block}_node = none"
}
foreach node [lsort -unique $nodes] {
    if {$node in [list 0 $supply]} {
        continue
    }
    foreach excess [list "vecmax(v($node) - v($supply))" "vecmax(-v($node))"] {
        puts "let excess = $excess"
        puts "if excess > 0.1"
        puts "echo past a rail: $node by \$&excess V"
        puts "end"
        foreach figure [concat rail_excess [lmap block [lsort -unique [dict get $blocks $node]] {string cat rail_excess_ $block}]] {
            set figure_v [expr {$figure eq "rail_excess" ? "rail_excess_v" : "${figure}_v"}]
            puts "if excess > $figure_v"
            puts "let $figure_v = excess"
            puts "set ${figure}_node = $node"
            puts "end"
        }
    }
}
puts "print [join $figures] rail_excess_v [join [lmap block $block_names {string cat rail_excess_ $block _v}]]"
puts "echo largest vgs on \$vgs_max_device, vgd on \$vgd_max_device, vds on \$vds_max_device while conducting"
puts "echo largest vgd on \$vgd_all_max_device, vgb on \$vgb_all_max_device, vds on \$vds_all_max_device in any state"
puts "echo farthest past a rail: \$rail_excess_node"
foreach block $block_names {
    puts "echo farthest past a rail in $block: \$rail_excess_${block}_node"
}
puts ".endc"
