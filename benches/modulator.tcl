# Modulator bench: 128 bits at +0.5 V and -0.5 V on transistors, then the model with this corner's block parameters

source [file join [file dirname [info script]] modelsim.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_MODE} {
    if {![info exists env($name)]} {
        error "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set root $modelsim::root
set fs [expr {1.024e6 * (1 + $env(SIGNOFF_MODE))}]
set bits 128

# Take the load inverter from the kit's standard cells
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

# Build the run deck from the plain deck: the corner's header and cells first, includes made absolute,
# and the deck's own supply and mode parameters left to the header
set handle [open [file join $root benches modulator.sp]]
set lines [split [read $handle] "\n"]
close $handle
set deck [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" [kit_cell sg13g2_inv_1]]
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
    error "expected one supply parameter line in benches/modulator.sp, found $dropped"
}
set handle [open [file join $folder modulator.sp] w]
puts $handle [join $deck "\n"]
close $handle

# Simulate the transistors and measure them
puts "transistor run at $env(SIGNOFF_CORNER), mode $env(SIGNOFF_MODE)"
cd $folder
set status [catch {exec ngspice -b modulator.sp > [file join $folder modulator.log] 2>@1} message]
if {$status || [catch {exec grep -c "^Total analysis time" [file join $folder modulator.log]} count] || $count < 1 || ![file exists [file join $folder modulator.txt]]} {
    error "the transistor run failed, see modulator.log: $message"
}
set handle [open [file join $folder modulator.log]]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^(vgs_max|vgd_max|vds_max|rail_excess_v) = } $line] || [regexp {^(largest|farthest|past a rail)} $line]} {
        puts $line
    }
}
close $handle
cd $root
set output [exec tclsh [file join $root benches modulator_post.tcl] 2>@1]
puts $output
foreach name {mean_pos mean_neg} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> transistor($name)]} {
        error "the transistor measurement printed no $name"
    }
}

# Simulate the blocks at the corner for the model's parameters
puts "block simulations, quick set"
if {[catch {exec tclsh [file join $root benches blocks.tcl] -quick {*}$argv >@stdout 2>@stderr} message]} {
    error "the block simulations failed: $message"
}
set params [modelsim::read_params [file join $folder params.txt] {w_in1 w_dac1 w_in2 w_dac2 leak1 leak2 swing1 swing2 \
    settle1 settle2 slew1 slew2 comp_offset comp_hyst}]

# Run the model from reset at each input, noiseless as the transient is; its first bit is the transistors' first counted bit
set binary [modelsim::compile $folder]
foreach name {mean_pos mean_neg} input {0.5 -0.5} {
    set path [file join $folder model_$name.txt]
    modelsim::run $binary [concat [modelsim::plusargs $params $fs 0] [list +offset=$input +cycles=$bits +bits=$path]]
    set model [modelsim::bit_mean $path $bits]
    puts [format "model_%s = %.6g" $name $model]
    puts [format "agree_%s = %.6g" [string range $name 5 end] [expr {$model - $transistor($name)}]]
}
