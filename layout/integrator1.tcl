# Integrator one layout

# Keep the generated cell names the same from run to run
random seed 1
set cell integrator1
set output build/layout/integrator1.gds
set ports {AVDD AVSS VCM INP INN VREFP VREFN IBA IBB P1 P1B P1D P1DB P2 P2B P2D P2DB
    CHA CHAB CHB CHBB RST RSTB D DB OUTP OUTN}

set track_pitch 0.7
set channel_margin 1.0
set ring_gap 0.4
set well_gap 3.0
set unit_pitch 16.0

# Capacitor array, top row first: A is Ci1 and S is Cs1 of the positive side,
# B and T the same of the negative side, X a dummy with both plates on AVSS.
# Each column holds few groups, so few TopMetal2 straps cross plates of the other side.
# The groups are listed with their top and bottom plates.
set array {
    {X X X X X X X X X X}
    {X A B A S S A B A X}
    {X A B B T T B B A X}
    {X A B A B B A B A X}
    {X A B B T T B B A X}
    {X A B A S S A B A X}
    {X X X X X X X X X X}
}
set groups {
    A {VGP OUTP}
    S {TOPP BOTP}
    T {TOPN BOTN}
    B {VGN OUTN}
}

# Single capacitors below the rows: top plate, bottom plate
set singles {
    {CMFB OUTP} {CMFB OUTN} {CR_POS_CTRL CR_POS_OUT} {CR_NEG_CTRL CR_NEG_OUT}
    {VBNC AVSS} {CMREF AVSS} {AVDD IBB}
}

# Transistor rows, top first: the switches of both sides, the PMOS amplifier
# row with the input pair in its own well, the NMOS amplifier row. Each device
# is type, w per finger, l, fingers, drain gate source [body], sized as in the
# schematic; a gap keeps N and P devices or two wells apart.
set rows {
    {
        {n 0.8 0.45 1 {TOPP P1 VCM}} {n 0.8 0.45 1 {TOPP P2 VGP}} {n 3 0.45 1 {BOTP P1D INP}}
        {n 8 0.45 1 {BOTP POS_REFN VREFN}} {n 2 0.45 1 {VGP RST OUTP}}
        {n 0.8 0.45 1 {VGP CHA GP}} {n 0.8 0.45 1 {VGP CHB GN}} {n 0.8 0.45 1 {GP CHB VGN}} {n 0.8 0.45 1 {GN CHA VGN}}
        {n 2 0.45 1 {OUTN RST VGN}} {n 8 0.45 1 {VREFN NEG_REFN BOTN}} {n 3 0.45 1 {INN P1D BOTN}}
        {n 0.8 0.45 1 {VGN P2 TOPN}} {n 0.8 0.45 1 {VCM P1 TOPN}}
        gap
        {p 0.8 0.4 1 {TOPP P1B VCM}} {p 0.8 0.4 1 {TOPP P2B VGP}} {p 6 0.4 1 {BOTP P1DB INP}}
        {p 30 0.4 1 {BOTP POS_REFP_B VREFP}} {p 2 0.4 1 {VGP RSTB OUTP}}
        {p 0.8 0.4 1 {VGP CHAB GP}} {p 0.8 0.4 1 {VGP CHBB GN}} {p 0.8 0.4 1 {GP CHBB VGN}} {p 0.8 0.4 1 {GN CHAB VGN}}
        {p 2 0.4 1 {OUTN RSTB VGN}} {p 30 0.4 1 {VREFP NEG_REFP_B BOTN}} {p 6 0.4 1 {INN P1DB BOTN}}
        {p 0.8 0.4 1 {VGN P2B TOPN}} {p 0.8 0.4 1 {VCM P1B TOPN}}
    }
    {
        {p 2 0.5 1 {POS_REFP_B P2D AVDD}} {p 2 0.5 1 {POS_REFP_B D AVDD}}
        {p 2 0.5 1 {NOR_POS_MID P2DB AVDD}} {p 2 0.5 1 {POS_REFN D NOR_POS_MID}}
        {p 6 0.4 1 {CR_POS_OUT P1DB OUTP}} {p 2 0.4 1 {CR_POS_OUT P2DB VCM}}
        {p 6 0.4 1 {COREA CHAB OUTP}} {p 6 0.4 1 {COREB CHBB OUTP}}
        {p 6 1 1 {SRCA IBA AVDD}} {p 6 1 1 {SRCB IBA AVDD}} {p 6 1 1 {SRCA IBA AVDD}}
        {p 6 1 1 {SRCB IBA AVDD}} {p 6 1 1 {SRCA IBA AVDD}} {p 6 1 1 {SRCB IBA AVDD}}
        {p 6 1 1 {IBA IBA AVDD}} {p 6 1 1 {VBNC IBA AVDD}}
        gap
        {p 10 0.5 2 {FOLDA GP TAIL TAIL}} {p 10 0.5 2 {FOLDB GN TAIL TAIL}}
        {p 10 0.5 2 {FOLDB GN TAIL TAIL}} {p 10 0.5 2 {FOLDA GP TAIL TAIL}}
        {p 10 0.5 2 {FOLDA GP TAIL TAIL}} {p 10 0.5 2 {FOLDB GN TAIL TAIL}}
        {p 10 0.5 2 {FOLDB GN TAIL TAIL}} {p 10 0.5 2 {FOLDA GP TAIL TAIL}}
        gap
        {p 6 1 6 {TAIL IBA AVDD}} {p 6 1 1 {CMREF IBA AVDD}} {p 1.2 2 1 {IBB IBB AVDD}}
        {p 10 1 1 {COREA IBB SRCA}} {p 10 1 1 {COREB IBB SRCB}} {p 10 1 1 {COREB IBB SRCB}} {p 10 1 1 {COREA IBB SRCA}}
        {p 6 0.4 1 {OUTN CHBB COREA}} {p 6 0.4 1 {OUTN CHAB COREB}}
        {p 2 0.4 1 {VCM P2DB CR_NEG_OUT}} {p 6 0.4 1 {OUTN P1DB CR_NEG_OUT}}
        {p 2 0.5 1 {NEG_REFN DB NOR_NEG_MID}} {p 2 0.5 1 {NOR_NEG_MID P2DB AVDD}}
        {p 2 0.5 1 {NEG_REFP_B DB AVDD}} {p 2 0.5 1 {NEG_REFP_B P2D AVDD}}
    }
    {
        {n 1 0.6 1 {POS_REFP_B P2D NAND_POS_MID}} {n 1 0.6 1 {NAND_POS_MID D AVSS}}
        {n 1 0.6 1 {POS_REFN P2DB AVSS}} {n 1 0.6 1 {POS_REFN D AVSS}}
        {n 3 0.45 1 {CR_POS_OUT P1D OUTP}} {n 2 0.45 1 {CR_POS_OUT P2D VCM}}
        {n 1.2 0.45 1 {CR_POS_CTRL P1 CMFB}} {n 1.2 0.45 1 {CR_POS_CTRL P2 CMREF}}
        {n 3 0.45 1 {COREA CHA OUTP}} {n 3 0.45 1 {COREB CHB OUTP}}
        {n 4 2 3 {FOLDA CMFB AVSS}} {n 4 2 3 {FOLDB CMFB AVSS}} {n 4 2 3 {FOLDB CMFB AVSS}} {n 4 2 3 {FOLDA CMFB AVSS}}
        {n 6 1 1 {COREA VBNC FOLDA}} {n 6 1 1 {COREB VBNC FOLDB}} {n 6 1 1 {COREA VBNC FOLDA}}
        {n 6 1 1 {COREB VBNC FOLDB}} {n 6 1 1 {COREA VBNC FOLDA}} {n 6 1 1 {COREB VBNC FOLDB}}
        {n 0.5 2.4 1 {VBNC VBNC AVSS}} {n 4 2 1 {CMREF CMREF AVSS}}
        {n 3 0.45 1 {OUTN CHB COREA}} {n 3 0.45 1 {OUTN CHA COREB}}
        {n 1.2 0.45 1 {CMREF P2 CR_NEG_CTRL}} {n 1.2 0.45 1 {CMFB P1 CR_NEG_CTRL}}
        {n 2 0.45 1 {VCM P2D CR_NEG_OUT}} {n 3 0.45 1 {OUTN P1D CR_NEG_OUT}}
        {n 1 0.6 1 {NEG_REFN DB AVSS}} {n 1 0.6 1 {NEG_REFN P2DB AVSS}}
        {n 1 0.6 1 {AVSS DB NAND_NEG_MID}} {n 1 0.6 1 {NAND_NEG_MID P2D NEG_REFP_B}}
    }
}

# Paint a rectangle given by two corners, in um
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Paint a one-cut via between Metal(level) and the metal above, with the
# end caps that the kit's via procedures give
proc via {level x y} {
    set lower metal$level
    set upper metal[expr {$level + 1}]
    square via$level $x $y 0.1
    set tall [expr {$level % 2 ? $upper : $lower}]
    set wide [expr {$level % 2 ? $lower : $upper}]
    rect $tall [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect $wide [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
}

# Record a terminal that a stub takes to its net's track in a channel
proc pin {net channel layer x y} {
    lappend ::pins [list $net $channel $layer $x $y]
}

proc place {cellname name x y} {
    load $::cell
    box values 0 0 0 0
    getcell $cellname child 0 0 parent $x $y
    identify $name
}

# Half the width of a device up to the outer edge of its guard ring. The
# generator puts contacts l + 0.38 um apart and its ring 0.36 to 0.66 um
# beyond the outer ones.
proc half_width {l fingers} {
    expr {$fingers / 2.0 * ($l + 0.38) + 0.66}
}

# Draw one MOS device centred at x y: drains and sources leave upward,
# the gate downward from its lower contact bar, the body from the ring corner.
# Via coverage -50 keeps the source and drain vias in the upper half of each
# finger, which leaves Metal2 room for the gate via below.
proc device {name type w l fingers x y nets above below} {
    lassign $nets drain gate source body
    if {$body eq ""} {
        set body [expr {$type eq "n" ? "AVSS" : "AVDD"}]
    }
    set generated [magic::gencell_makecell sg13g2::sg13_hv_${type}mos w $w l $l nf $fingers \
        guard 1 conn_gates 1 viagate 0 viasrc -50 viadrn -50]
    place $generated $name $x $y
    set pitch [expr {$l + 0.38}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set contact [expr {$x + ($k - $fingers / 2.0) * $pitch}]
        pin [expr {$k % 2 ? $source : $drain}] $above metal2 $contact [expr {$y + $w / 2.0 - 0.25}]
    }
    set gate_x [expr {$x + (0.5 - $fingers / 2.0) * $pitch}]
    set gate_y [expr {$y - $w / 2.0 - 0.22}]
    via 1 $gate_x $gate_y
    pin $gate $below metal2 $gate_x $gate_y
    set ring_x [expr {$x - $fingers / 2.0 * $pitch - 0.51}]
    set ring_y [expr {$y + $w / 2.0 + 0.59}]
    via 1 $ring_x $ring_y
    pin $body $above metal2 $ring_x $ring_y
}

# Take a capacitor's top plate from its TopMetal1 down to a Metal4 stub:
# TopVia1 and Via4 keep clear of the MIM
proc plate_down {x y direction} {
    set s $direction
    rect metal6 [expr {$x - 1.0}] [expr {$y}] [expr {$x + 1.0}] [expr {$y + $s * 4.4}]
    square via5 $x [expr {$y + $s * 3.5}] 0.31
    rect metal5 [expr {$x - 0.5}] [expr {$y + $s * 3.0}] [expr {$x + 0.5}] [expr {$y + $s * 5.2}]
    via 4 $x [expr {$y + $s * 4.8}]
    return [expr {$y + $s * 4.8}]
}

# Give a bottom plate a Metal5 tab with a Via4 clear of the MIM
proc plate_tab {x y direction} {
    set s $direction
    rect metal5 [expr {$x - 0.5}] [expr {$y + $s * 7.0}] [expr {$x + 0.5}] [expr {$y + $s * 7.9}]
    via 4 $x [expr {$y + $s * 7.6}]
    return [expr {$y + $s * 7.6}]
}

# Nets that each row sends up and down, to size the channels
proc row_nets {devices} {
    set up {}
    set down {}
    foreach device $devices {
        if {$device eq "gap"} {
            continue
        }
        lassign $device type w l fingers nets
        lassign $nets drain gate source body
        if {$body eq ""} {
            set body [expr {$type eq "n" ? "AVSS" : "AVDD"}]
        }
        lappend up $drain $source $body
        lappend down $gate
    }
    list [llength [lsort -unique $up]] [llength [lsort -unique $down]]
}

proc row_width {devices} {
    set width 0.0
    foreach device $devices {
        if {$device eq "gap"} {
            set width [expr {$width + $::well_gap}]
            continue
        }
        lassign $device type w l fingers
        set width [expr {$width + 2 * [half_width $l $fingers] + $::ring_gap}]
    }
    return $width
}

proc tallest {devices} {
    set height 0.0
    foreach device $devices {
        if {$device ne "gap"} {
            set height [expr {max($height, [lindex $device 1])}]
        }
    }
    return $height
}

load $cell
set pins {}
set stubs {}

# Capacitor array
set unit [magic::gencell_makecell sg13g2::cap_cmim w 12.9 l 12.9]
set columns [llength [lindex $array 0]]
set array_rows [llength $array]
set last_row [expr {$array_rows - 1}]
set last_column [expr {$columns - 1}]
set index 0
for {set row 0} {$row < $array_rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        place $unit XC[incr index] [expr {$column * $unit_pitch}] [expr {-$row * $unit_pitch}]
    }
}

# Join the dummy ring's plates, TopMetal1 to TopMetal1 and Metal5 to Metal5
set ring {}
for {set column 0} {$column < $columns} {incr column} {
    lappend ring [list 0 $column] [list $last_row $column]
}
for {set row 1} {$row < $last_row} {incr row} {
    lappend ring [list $row 0] [list $row $last_column]
}
foreach place $ring {
    lassign $place row column
    set x [expr {$column * $unit_pitch}]
    set y [expr {-$row * $unit_pitch}]
    if {($row == 0 || $row == $last_row) && $column < $last_column} {
        rect metal6 $x [expr {$y - 3}] [expr {$x + $unit_pitch}] [expr {$y + 3}]
        rect metal5 $x [expr {$y - 3}] [expr {$x + $unit_pitch}] [expr {$y + 3}]
    }
    if {($column == 0 || $column == $last_column) && $row < $last_row} {
        rect metal6 [expr {$x - 3}] $y [expr {$x + 3}] [expr {$y - $unit_pitch}]
        rect metal5 [expr {$x - 3}] $y [expr {$x + 3}] [expr {$y - $unit_pitch}]
    }
}

# Tie the dummy ring to AVSS at its lower left corner
set corner_y [expr {-$last_row * $unit_pitch}]
rect metal6 -6.0 [expr {$corner_y - 1.5}] -11.5 [expr {$corner_y + 1.5}]
rect metal5 -7.0 [expr {$corner_y - 1.5}] -11.5 [expr {$corner_y + 1.5}]
square via5 -9.5 $corner_y 0.31
via 4 -11.0 $corner_y
lappend stubs [list AVSS -11.0 $corner_y]

# Run each group's top plates on TopMetal2 and its bottom plates on Metal4,
# column by column, down to stubs below the array; a column has room for
# three straps of each kind. The stacks below the array keep their TopMetal1
# 1.64 um from the dummy row's.
set stack_y [expr {$corner_y - 9.2}]
set slots {1 {0.0} 2 {-4.2 4.2} 3 {-4.2 0.0 4.2}}
for {set column 1} {$column < $last_column} {incr column} {
    set x [expr {$column * $unit_pitch}]
    set present {}
    foreach group [dict keys $groups] {
        if {[lsearch -exact [lmap row $array {lindex $row $column}] $group] >= 0} {
            lappend present $group
        }
    }
    if {[llength $present] > 3} {
        error "array column $column holds [llength $present] groups, three fit"
    }
    foreach group $present offset [dict get $slots [llength $present]] {
        lassign [dict get $groups $group] top bottom
        set slot [expr {$x + $offset}]
        set highest ""
        for {set row 1} {$row < $last_row} {incr row} {
            if {[lindex $array $row $column] ne $group} {
                continue
            }
            set y [expr {-$row * $unit_pitch}]
            if {$highest eq ""} {
                set highest $y
            }
            square via6 $slot $y 0.95
            plate_tab [expr {$slot + 1.2}] $y -1
        }
        rect metal7 [expr {$slot - 1.0}] [expr {$highest + 1.0}] [expr {$slot + 1.0}] [expr {$stack_y - 1.0}]
        square via6 $slot $stack_y 0.95
        lappend stubs [list $top $slot [plate_down $slot [expr {$stack_y + 1.0}] -1]]
        rect metal4 [expr {$slot + 1.0}] [expr {$highest - 7.6}] [expr {$slot + 1.4}] [expr {$stack_y - 4.0}]
        lappend stubs [list $bottom [expr {$slot + 1.2}] [expr {$highest - 7.6}]]
    }
}

# Lay out the rows below the array, channel by channel. Every terminal leaves
# its device on a Metal2 stub (Metal4 from the capacitors) to a Metal3 track of
# its net in the channel beside the row: drains, sources and rings above the
# row, gates below it.
puts "placed [llength $stubs] capacitor stubs of the array"
set middle [expr {($columns - 1) * $unit_pitch / 2.0}]
set channel 1
set top [expr {$stack_y - 5.0}]
set channel_count($channel,above) [llength [lsort -unique [lmap stub $stubs {lindex $stub 0}]]]
foreach stub $stubs {
    lassign $stub net x y
    pin $net $channel,above metal4 $x $y
}
set index 0
foreach devices $rows {
    lassign [row_nets $devices] up down
    set channel_top($channel) $top
    set height [expr {($channel_count($channel,above) + $up) * $track_pitch + 2 * $channel_margin}]
    set half [expr {[tallest $devices] / 2.0 + 0.74}]
    set centre [expr {$top - $height - $half}]
    set x [expr {$middle - [row_width $devices] / 2.0}]
    foreach device $devices {
        if {$device eq "gap"} {
            set x [expr {$x + $well_gap}]
            continue
        }
        lassign $device type w l fingers nets
        set half_device [half_width $l $fingers]
        set x [expr {$x + $half_device}]
        device XM[incr index] $type $w $l $fingers $x $centre $nets $channel,below [expr {$channel + 1}],above
        set x [expr {$x + $half_device + $ring_gap}]
    }
    incr channel
    set channel_count($channel,above) $down
    set top [expr {$centre - $half}]
}

# Single capacitors below the last channel, stubs upward; a top plate's stack
# reaches 11.2 um above the unit's centre
puts "placed $index transistor units in [llength $rows] rows"
set singles_width [expr {[llength $singles] * $unit_pitch}]
set height [expr {($channel_count($channel,above) + 2 * [llength $singles]) * $track_pitch + 2 * $channel_margin}]
set channel_top($channel) $top
set y [expr {$top - $height - 12.0}]
set x [expr {$middle - $singles_width / 2.0 + $unit_pitch / 2.0}]
foreach plates $singles {
    lassign $plates top bottom
    place $unit XC[incr index] $x $y
    pin $top $channel,below metal4 [expr {$x - 2.0}] [plate_down [expr {$x - 2.0}] [expr {$y + 6.0}] 1]
    pin $bottom $channel,below metal4 [expr {$x + 2.0}] [plate_tab [expr {$x + 2.0}] $y 1]
    set x [expr {$x + $unit_pitch}]
}

# Give every net one track in each channel side where it has a pin, the
# positive side's nets at one edge and the negative side's at the other
foreach pin $pins {
    lassign $pin net group layer x y
    lappend members($group) $net
    lappend reach($group,$net) $x
}
proc polarity {net} {
    if {[regexp {^(VGP|GP|OUTP|TOPP|BOTP|INP|COREA|FOLDA|SRCA)$|POS} $net]} {
        return 0
    }
    if {[regexp {^(VGN|GN|OUTN|TOPN|BOTN|INN|COREB|FOLDB|SRCB)$|NEG} $net]} {
        return 2
    }
    return 1
}
proc track_order {a b} {
    set difference [expr {[polarity $a] - [polarity $b]}]
    if {$difference} {
        return $difference
    }
    expr {[polarity $a] == 2 ? [string compare $b $a] : [string compare $a $b]}
}
foreach group [array names members] {
    lassign [split $group ,] channel side
    set nets [lsort -command track_order [lsort -unique $members($group)]]
    set order 0
    foreach net $nets {
        if {$side eq "above"} {
            set track($group,$net) [expr {$channel_top($channel) - $channel_margin - $order * $track_pitch}]
        } else {
            set bottom [expr {$channel_top($channel) - $channel_margin - ($channel_count($channel,above) + [llength $nets] - 1) * $track_pitch}]
            set track($group,$net) [expr {$bottom + $order * $track_pitch}]
        }
        lappend tracks($net) $group
        incr order
    }
}

# Join the tracks of a net in several channels on one vertical Metal4 trunk,
# at a free place near the middle of its pins
set stubs_x {}
foreach pin $pins {
    if {[lindex $pin 2] eq "metal4"} {
        lappend stubs_x [lindex $pin 3]
    }
}
set trunks_x {}
proc free {x others spacing} {
    foreach other $others {
        if {abs($other - $x) < $spacing} {
            return 0
        }
    }
    return 1
}
set trunked [lsort [lmap net [array names tracks] {expr {[llength $tracks($net)] > 1 ? $net : [continue]}}]]
foreach net $trunked {
    set xs [lsort -real [concat {*}[lmap group $tracks($net) {set reach($group,$net)}]]]
    set target [lindex $xs [expr {[llength $xs] / 2}]]
    for {set step 0} {1} {incr step} {
        set x [expr {round($target) + ($step % 2 ? 1 : -1) * (($step + 1) / 2)}]
        if {[free $x $stubs_x 1.0] && [free $x $trunks_x 1.0]} {
            break
        }
    }
    lappend trunks_x $x
    set trunk($net) $x
}

# Draw stubs, tracks and trunks
foreach pin $pins {
    lassign $pin net group layer x y
    set level [expr {$layer eq "metal2" ? 2 : 3}]
    set end $track($group,$net)
    set sign [expr {$end > $y ? 1 : -1}]
    rect $layer [expr {$x - 0.2 + 0.1 * ($level == 2)}] $y [expr {$x + 0.2 - 0.1 * ($level == 2)}] [expr {$end + $sign * 0.15}]
    if {$level == 2} {
        via 2 $x $end
    } else {
        via 3 $x $end
    }
}
foreach net [array names tracks] {
    foreach group $tracks($net) {
        set xs $reach($group,$net)
        if {[info exists trunk($net)]} {
            lappend xs $trunk($net)
            via 3 $trunk($net) $track($group,$net)
        }
        set xs [lsort -real $xs]
        set y $track($group,$net)
        rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
    }
    if {[info exists trunk($net)]} {
        set ys [lsort -real [lmap group $tracks($net) {set track($group,$net)}]]
        rect metal4 [expr {$trunk($net) - 0.2}] [lindex $ys 0] [expr {$trunk($net) + 0.2}] [lindex $ys end]
    }
}

# Label every net on its first track, ports as ports
foreach net [lsort [array names tracks]] {
    set group [lindex $tracks($net) 0]
    set x [lindex [lsort -real $reach($group,$net)] 0]
    set y $track($group,$net)
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal3
    if {$net in $ports} {
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

select top cell
lassign [box values] left bottom right top
file mkdir [file dirname $output]
gds write $output
puts [format "wrote %s, %.1f x %.1f um, %d nets" $output [expr {$right - $left}] [expr {$top - $bottom}] [array size tracks]]
quit -noprompt
