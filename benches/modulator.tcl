# Modulator bench: 128 bits at +0.5 V and -0.5 V on transistors, then the model with this corner's block parameters

source [file join [file dirname [info script]] modelsim.tcl]
source [file join [file dirname [info script]] deck.tcl]

require_env {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_MODE}
set folder $env(SIGNOFF_DIR)
set root $modelsim::root
set fs [expr {1.024e6 * (1 + $env(SIGNOFF_MODE))}]
set bits 128

# Build the run deck from the plain deck
modulator_deck $root modulator.sp [file join $folder modulator.sp]

# Simulate the transistors and measure them
puts "transistor run at $env(SIGNOFF_CORNER), mode $env(SIGNOFF_MODE)"
cd $folder
set status [catch {exec ngspice -b modulator.sp > [file join $folder modulator.log] 2>@1} message]
if {$status || [catch {exec grep -c "^Total analysis time" [file join $folder modulator.log]} count] || $count < 1 || ![file exists [file join $folder modulator.txt]]} {
    error "the transistor run failed, see modulator.log: $message"
}
set handle [open [file join $folder modulator.log]]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^(vgs_max|vgd_max|vds_max|vgd_all_max|vgb_all_max|vds_all_max|rail_excess(_\w+)?_v) = } $line] || [regexp {^(largest|farthest|past a rail)} $line]} {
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
