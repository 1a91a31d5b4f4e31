# Run deck of the modulator from its plain deck

# Fail unless signoff has set each of these variables
proc require_env {names} {
    global env
    foreach name $names {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
}

# Take a cell from the kit's standard cells
proc kit_cell {name} {
    global env
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -nocase "\n(\\.subckt $name .*?\n\\.ends\[^\n\]*)" $text -> cell]} {
        error "no $name in $path"
    }
    return $cell
}

# Write the run deck: the corner's header and cells first, then any extra lines, includes made absolute,
# and the deck's own supply and mode parameters left to the header
proc modulator_deck {root plain output {extra {}}} {
    global env
    set handle [open [file join $root benches $plain]]
    set lines [split [read $handle] "\n"]
    close $handle
    set deck [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" {*}$extra ".include $env(SIGNOFF_NETLIST)" [kit_cell sg13g2_inv_1]]
    set dropped 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            set line ".include [file normalize [file join $root benches $path]]"
        } elseif {[regexp {^\.param\s+vdd=} $line]} {
            incr dropped
            continue
        }
        lappend deck $line
    }
    if {$dropped != 1} {
        error "expected one supply parameter line in benches/$plain, found $dropped"
    }
    set handle [open $output w]
    puts $handle [join $deck "\n"]
    close $handle
}
