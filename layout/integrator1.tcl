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
set unit_pitch 17.5

# Nets that see no other net but AVSS in the channels: shield tracks flank
# each of their tracks and shield lines each trunk
set sensitive {VGP VGN GP GN TOPP TOPN COREA COREB}

# Nets of the amplifier's two halves, each with its twin. A clock edge that
# reaches one twin more than the other kicks the output differentially just
# before the chopper flips, which the chopper turns into offset. The twins of
# a pair take mirrored or shared track extents and mirrored trunks, AVSS
# tracks and lines part them from every other net, and every other trunk
# crosses both twins or neither.
set twins {OUTP OUTN BOTP BOTN INP INN FOLDA FOLDB SRCA SRCB CR_POS_OUT CR_NEG_OUT CR_POS_CTRL CR_NEG_CTRL}
foreach {positive negative} $twins {
    set twin($positive) $negative
    set twin($negative) $positive
}

# Capacitor array, top row first: A is Ci1 and S is Cs1 of the positive side,
# B and T the same of the negative side, X a dummy with both plates on AVSS.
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

# Top plates on TopMetal2, as paths through array places {row column} that
# pass only over units of their own group and dummies; "down" goes on to a
# stub below the array. A TopMetal1 grid on AVSS fills every gap between units.
# A path is shifted off the unit centres (x y, in um) where it would come
# within 8 um of another net's island, which couples through the sidewalls,
# or to keep its stub away from the other side's bottom plates.
set paths {
    A {0 0} {{0 1} {6 1} down} A {0 0} {{1 3} {0 3} {0 1}} A {-2.0 0} {{5 3} {6 3} down}
    A {0 0} {{0 8} {6 8} down} A {1.5 0} {{1 6} {0 6} {0 8}} A {2.0 0} {{5 6} {6 6} down}
    B {-1.5 0} {{1 2} {6 2} down} B {0 1.5} {{2 3} {2 2}} B {0 0} {{4 3} {4 2}}
    B {2.0 0} {{1 7} {6 7} down} B {0 1.5} {{2 6} {2 7}} B {0 0} {{4 6} {4 7}} B {0 -1.3} {{3 4} {3 5}}
    S {0 0} {{1 4} {1 5}} S {0 -1.3} {{5 4} {5 5}} T {0 0} {{2 4} {2 5}} T {0 0} {{4 4} {4 5}}
}

# Units that other groups enclose reach a Metal5 tunnel, which runs between
# Metal5 shields under the grid, down the gap right of a column from the gap
# below a row. An island at a gap crossing carries the unit's top plate down
# to it through stacked TopVia2 and TopVia1. Each island names its gap row,
# its unit and the gap (h or v) that its TopMetal2 follows into the unit,
# chosen so that the TopMetal2 passes a unit of the same side or a dummy.
# No two islands share a grid segment, which would leave it floating. The
# tunnels start where the two sides' loads to AVSS come out nearly equal.
set tunnels {
    A 2 2 {{2 {3 3} h}}
    B 3 0 {{3 {3 4} h}}
    T 4 1 {{2 {2 4} v} {4 {4 4} v}}
    S 5 0 {{0 {1 5} h} {5 {5 5} h}}
    A 6 2 {{2 {3 6} h}}
}

# Single capacitors below the rows, in mirrored order: top plate, bottom plate
set singles {
    {CR_POS_CTRL CR_POS_OUT} {CMFB OUTP} {VBNC AVSS} {AVDD IBB}
    {CMREF AVSS} {CMFB OUTN} {CR_NEG_CTRL CR_NEG_OUT}
}

# Transistor rows, top first: the switches of both sides, the PMOS amplifier
# row with the input pair in its own well, the NMOS amplifier row. Each device
# is type, w per finger, l, fingers, drain gate source [body], sized as in the
# schematic; a gap keeps N and P devices or two wells apart.
set rows {
    {
        {n 0.8 0.45 1 {TOPP P1 VCM}} {n 0.8 0.45 1 {TOPP P2 VGP}} {n 3 0.45 1 {BOTP P1D INP}}
        {n 8 0.45 1 {BOTP POS_REFN VREFN}} {n 2 0.45 1 {OUTP RST VCM}} {n 2 0.45 1 {VGP RST OUTP}}
        {n 0.8 0.45 1 {VGP CHA GP}} {n 0.8 0.45 1 {VGP CHB GN}} {n 0.8 0.45 1 {GP CHB VGN}} {n 0.8 0.45 1 {GN CHA VGN}}
        {n 2 0.45 1 {OUTN RST VGN}} {n 2 0.45 1 {VCM RST OUTN}} {n 8 0.45 1 {VREFN NEG_REFN BOTN}} {n 3 0.45 1 {INN P1D BOTN}}
        {n 0.8 0.45 1 {VGN P2 TOPN}} {n 0.8 0.45 1 {VCM P1 TOPN}}
        gap
        {p 0.8 0.4 1 {TOPP P1B VCM}} {p 0.8 0.4 1 {TOPP P2B VGP}} {p 6 0.4 1 {BOTP P1DB INP}}
        {p 30 0.4 1 {BOTP POS_REFP_B VREFP}} {p 2 0.4 1 {VCM RSTB OUTP}} {p 2 0.4 1 {VGP RSTB OUTP}}
        {p 0.8 0.4 1 {VGP CHAB GP}} {p 0.8 0.4 1 {VGP CHBB GN}} {p 0.8 0.4 1 {GP CHBB VGN}} {p 0.8 0.4 1 {GN CHAB VGN}}
        {p 2 0.4 1 {OUTN RSTB VGN}} {p 2 0.4 1 {OUTN RSTB VCM}} {p 30 0.4 1 {VREFP NEG_REFP_B BOTN}} {p 6 0.4 1 {INN P1DB BOTN}}
        {p 0.8 0.4 1 {VGN P2B TOPN}} {p 0.8 0.4 1 {VCM P1B TOPN}}
    }
    {
        {p 0.5 0.5 1 {AVSS P2D NOR_POS_MID}} {p 2 0.5 1 {POS_REFP_B P2D AVDD}} {p 2 0.5 1 {POS_REFP_B D AVDD}}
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
        {p 2 0.5 1 {NOR_NEG_MID DB NEG_REFN}} {p 2 0.5 1 {AVDD P2DB NOR_NEG_MID}}
        {p 2 0.5 1 {AVDD DB NEG_REFP_B}} {p 2 0.5 1 {AVDD P2D NEG_REFP_B}} {p 0.5 0.5 1 {NOR_NEG_MID P2D AVSS}}
    }
    {
        {n 0.5 0.6 1 {AVDD DB NAND_POS_MID}} {n 1 0.6 1 {POS_REFP_B P2D NAND_POS_MID}} {n 1 0.6 1 {NAND_POS_MID D AVSS}}
        {n 1 0.6 1 {POS_REFN P2DB AVSS}} {n 1 0.6 1 {POS_REFN D AVSS}}
        {n 3 0.45 1 {CR_POS_OUT P1D OUTP}} {n 2 0.45 1 {CR_POS_OUT P2D VCM}}
        {n 1.2 0.45 1 {CR_POS_CTRL P1 CMFB}} {n 1.2 0.45 1 {CR_POS_CTRL P2 CMREF}}
        {n 3 0.45 1 {COREA CHA OUTP}} {n 3 0.45 1 {COREB CHB OUTP}}
        {n 4 2 3 {FOLDA CMFB AVSS}} {n 4 2 3 {FOLDB CMFB AVSS}} {n 4 2 3 {FOLDB CMFB AVSS}} {n 4 2 3 {FOLDA CMFB AVSS}}
        {n 6 1 1 {COREA VBNC FOLDA}} {n 6 1 1 {COREB VBNC FOLDB}} {n 6 1 1 {COREA VBNC FOLDA}}
        {n 6 1 1 {COREB VBNC FOLDB}} {n 6 1 1 {COREA VBNC FOLDA}} {n 6 1 1 {COREB VBNC FOLDB}}
        {n 0.5 2.4 1 {VBNC VBNC AVSS}} {n 4 2 1 {CMREF CMREF AVSS}} {n 1.2 0.45 1 {CMFB RST CMREF}}
        {n 3 0.45 1 {OUTN CHB COREA}} {n 3 0.45 1 {OUTN CHA COREB}}
        {n 1.2 0.45 1 {CMREF P2 CR_NEG_CTRL}} {n 1.2 0.45 1 {CMFB P1 CR_NEG_CTRL}}
        {n 2 0.45 1 {VCM P2D CR_NEG_OUT}} {n 3 0.45 1 {OUTN P1D CR_NEG_OUT}}
        {n 1 0.6 1 {AVSS DB NEG_REFN}} {n 1 0.6 1 {AVSS P2DB NEG_REFN}}
        {n 1 0.6 1 {AVSS DB NAND_NEG_MID}} {n 1 0.6 1 {NAND_NEG_MID P2D NEG_REFP_B}} {n 0.5 0.6 1 {NAND_NEG_MID D AVDD}}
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
# Order a channel side's tracks: the nets that must stay quiet go nearest the
# row, each between two shield tracks (|), then a free slot (-) where a
# bridge over them lands, then the rest, the DAC logic nets of the two sides
# paired first, then the positive and the negative twins, each group between
# shield tracks. No stub of the rest thus crosses a
# twin's track, and the twins' own stubs cross the rest's tracks in mirrored
# places.
proc slots {nets} {
    set nets [lsort -unique $nets]
    set quiet [lmap net $::sensitive {expr {$net in $nets ? $net : [continue]}}]
    set positive [lmap {net other} $::twins {expr {$net in $nets ? $net : [continue]}}]
    set negative [lmap {other net} $::twins {expr {$net in $nets ? $net : [continue]}}]
    set rest [lmap net $nets {expr {$net in $::sensitive || $net in $::twins ? [continue] : $net}}]
    set order {}
    if {[llength $quiet]} {
        set order [concat | {*}[lmap net $quiet {list $net |}] -]
    }
    foreach net [lsort [lmap net $rest {expr {[polarity $net] == 0 ? $net : [continue]}}]] {
        lappend order $net
        if {[string map {POS NEG} $net] in $rest} {
            lappend order [string map {POS NEG} $net]
        }
    }
    foreach net [lsort -command track_order $rest] {
        if {$net ni $order} {
            lappend order $net
        }
    }
    foreach group [list $positive $negative] {
        if {[llength $group]} {
            if {[llength $order] && [lindex $order end] ni {| -}} {
                lappend order |
            }
            lappend order {*}$group |
        }
    }
    return $order
}

# Whether a TopVia2 at x y keeps clear of the others on its unit
proc free_via {x y others} {
    foreach other $others {
        lassign $other other_x other_y
        if {abs($other_x - $x) < 1.96 && abs($other_y - $y) < 1.96} {
            return 0
        }
    }
    return 1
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
    list [llength [slots $up]] [llength [slots $down]]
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

# Join the dummy ring's plates, TopMetal1 to TopMetal1 and Metal5 to Metal5.
# In the bottom row the Metal5 joint stops at a tunnel's shields.
set tunnel_gaps [lmap {group gap band islands} $tunnels {set gap}]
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
        set gap_x [expr {$x + $unit_pitch / 2.0}]
        if {$row == $last_row && $column in $tunnel_gaps} {
            rect metal5 $x [expr {$y - 3}] [expr {$gap_x - 0.9}] [expr {$y + 3}]
            rect metal5 [expr {$gap_x + 0.9}] [expr {$y - 3}] [expr {$x + $unit_pitch}] [expr {$y + 3}]
        } else {
            rect metal5 $x [expr {$y - 3}] [expr {$x + $unit_pitch}] [expr {$y + 3}]
        }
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

# Shield every gap between units with a TopMetal1 line 1.68 um from the plates
set right [expr {$last_column * $unit_pitch}]
for {set gap 0} {$gap < $last_column} {incr gap} {
    set x [expr {($gap + 0.5) * $unit_pitch}]
    rect metal6 [expr {$x - 0.82}] 0 [expr {$x + 0.82}] $corner_y
}
for {set gap 0} {$gap < $last_row} {incr gap} {
    set y [expr {-($gap + 0.5) * $unit_pitch}]
    rect metal6 0 [expr {$y - 0.82}] $right [expr {$y + 0.82}]
}

# Top plates: a TopVia2 on every unit of the path's group that it crosses,
# unless another path's already sits there. The stacks below the array keep
# their TopMetal1 1.64 um from the dummy row's.
set stack_y [expr {$corner_y - 9.2}]
foreach {group shift path} $paths {
    lassign $shift dx dy
    set top [lindex [dict get $groups $group] 0]
    set points [lsearch -all -inline -not $path down]
    foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
        lassign $from row column
        lassign $to end_row end_column
        rect metal7 [expr {min($column, $end_column) * $unit_pitch + $dx - 1.0}] [expr {-max($row, $end_row) * $unit_pitch + $dy - 1.0}] \
            [expr {max($column, $end_column) * $unit_pitch + $dx + 1.0}] [expr {-min($row, $end_row) * $unit_pitch + $dy + 1.0}]
        for {set r [expr {min($row, $end_row)}]} {$r <= max($row, $end_row)} {incr r} {
            for {set c [expr {min($column, $end_column)}]} {$c <= max($column, $end_column)} {incr c} {
                set kind [lindex $array $r $c]
                set x [expr {$c * $unit_pitch + $dx}]
                set y [expr {-$r * $unit_pitch + $dy}]
                if {$kind eq $group && [free_via $x $y [expr {[info exists vias($r,$c)] ? $vias($r,$c) : {}}]]} {
                    square via6 $x $y 0.95
                    lappend vias($r,$c) [list $x $y]
                } elseif {$kind ne $group && $kind ne "X"} {
                    puts "warning: the path of $group crosses a unit of $kind at row $r, column $c"
                }
            }
        }
    }
    if {[lindex $path end] eq "down"} {
        lassign [lindex $points end] row column
        set x [expr {$column * $unit_pitch + $dx}]
        rect metal7 [expr {$x - 1.0}] [expr {-$row * $unit_pitch}] [expr {$x + 1.0}] [expr {$stack_y - 1.0}]
        square via6 $x $stack_y 0.95
        lappend stubs [list $top $x [plate_down $x [expr {$stack_y + 1.0}] -1]]
    }
}

# Tunnels: an island at a gap crossing, where the grid steps back 1.64 um,
# takes TopMetal2 from a unit's corner down to the tunnel. The TopMetal2
# turns into the unit 2.4 um from the crossing.
foreach {group gap band islands} $tunnels {
    set top [lindex [dict get $groups $group] 0]
    set x [expr {($gap + 0.5) * $unit_pitch}]
    set upper [expr {-($band + 0.5) * $unit_pitch}]
    foreach island $islands {
        lassign $island crossing place band
        lassign $place row column
        set y [expr {-($crossing + 0.5) * $unit_pitch}]
        set sx [expr {$column * $unit_pitch > $x ? 1 : -1}]
        set sy [expr {-$row * $unit_pitch > $y ? 1 : -1}]
        box values [expr {$x - 2.59}] [expr {$y - 2.59}] [expr {$x + 2.59}] [expr {$y + 2.59}]
        erase metal6
        square via6 $x $y 0.95
        square via5 $x $y 0.31
        if {$band eq "h"} {
            rect metal7 [expr {$x - $sx * 1.0}] [expr {$y - 1.0}] [expr {$x + $sx * 4.4}] [expr {$y + 1.0}]
            rect metal7 [expr {$x + $sx * 2.4}] [expr {$y - $sy * 1.0}] [expr {$x + $sx * 4.4}] [expr {$y + $sy * 4.4}]
        } else {
            rect metal7 [expr {$x - 1.0}] [expr {$y - $sy * 1.0}] [expr {$x + 1.0}] [expr {$y + $sy * 4.4}]
            rect metal7 [expr {$x - $sx * 1.0}] [expr {$y + $sy * 2.4}] [expr {$x + $sx * 4.4}] [expr {$y + $sy * 4.4}]
        }
        square via6 [expr {$x + $sx * 3.45}] [expr {$y + $sy * 3.45}] 0.95
        set upper [expr {max($upper, $y + 0.31)}]
    }
    set lower [expr {$stack_y - 3.8}]
    rect metal5 [expr {$x - 0.2}] $upper [expr {$x + 0.2}] [expr {$lower - 0.15}]
    rect metal5 [expr {$x - 1.1}] [expr {$upper + 0.7}] [expr {$x + 1.1}] [expr {$upper + 0.9}]
    foreach side {-1 1} {
        rect metal5 [expr {$x + $side * 0.9}] [expr {$upper + 0.9}] [expr {$x + $side * 1.1}] [expr {$lower + 0.5}]
    }
    via 4 $x $lower
    lappend stubs [list $top $x $lower]
}

# Bottom plates: a Metal5 tab below each unit and a Metal4 strap for each
# group in each column, down to stubs below the array. The straps sit at
# these offsets from the column's centre, each near the quiet tunnels and
# stubs of its own side.
set bottoms {
    1 {A 1.2} 2 {B 0.5} 3 {A -4.0 B 4.5} 4 {B -4.0 S 0.0 T 4.0}
    5 {T -4.5 B 0.0 S 4.0} 6 {B -4.5 A 4.0} 7 {B -0.5} 8 {A 1.2}
}
for {set column 1} {$column < $last_column} {incr column} {
    set x [expr {$column * $unit_pitch}]
    foreach group [dict keys $groups] {
        set rows_of_group [lsearch -all [lmap row $array {lindex $row $column}] $group]
        if {![llength $rows_of_group]} {
            continue
        }
        if {![dict exists [dict get $bottoms $column] $group]} {
            puts "warning: column $column has no bottom strap for $group"
            continue
        }
        set bottom [lindex [dict get $groups $group] 1]
        set strap [expr {$x + [dict get $bottoms $column $group]}]
        foreach row $rows_of_group {
            plate_tab $strap [expr {-$row * $unit_pitch}] -1
        }
        set highest [expr {-[lindex $rows_of_group 0] * $unit_pitch}]
        rect metal4 [expr {$strap - 0.2}] [expr {$highest - 7.6}] [expr {$strap + 0.2}] [expr {$stack_y - 4.0}]
        lappend stubs [list $bottom $strap [expr {$highest - 7.6}]]
    }
}

# Lay out the rows below the array, channel by channel. Every terminal leaves
# its device on a Metal2 stub (Metal4 from the capacitors) to a Metal3 track of
# its net in the channel beside the row: drains, sources and rings above the
# row, gates below it. Devices sit at the top of their row to keep the drain
# and source stubs of a switch short where they run side by side.
puts "placed [llength $stubs] capacitor stubs of the array"
set middle [expr {($columns - 1) * $unit_pitch / 2.0}]
set channel 1
set top [expr {$stack_y - 5.0}]
set channel_count($channel,above) [llength [slots [lmap stub $stubs {lindex $stub 0}]]]
foreach stub $stubs {
    lassign $stub net x y
    pin $net $channel,above metal4 $x $y
}
set index 0
set row_spans {}
foreach devices $rows {
    lassign [row_nets $devices] up down
    set channel_top($channel) $top
    set height [expr {($channel_count($channel,above) + $up) * $track_pitch + 2 * $channel_margin}]
    set half [expr {[tallest $devices] / 2.0 + 0.74}]
    set centre [expr {$top - $height - $half}]
    set x [expr {$middle - ([row_width $devices] - $ring_gap) / 2.0}]
    foreach device $devices {
        if {$device eq "gap"} {
            set x [expr {$x + $well_gap}]
            continue
        }
        lassign $device type w l fingers nets
        set half_device [half_width $l $fingers]
        set x [expr {$x + $half_device}]
        device XM[incr index] $type $w $l $fingers $x [expr {$centre + ([tallest $devices] - $w) / 2.0}] $nets $channel,below [expr {$channel + 1}],above
        set x [expr {$x + $half_device + $ring_gap}]
    }
    lappend row_spans [list [expr {$centre - $half}] [expr {$centre + $half}]]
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
    set side [expr {[polarity $bottom] == 2 ? 1 : -1}]
    place $unit XC[incr index] $x $y
    pin $top $channel,below metal4 [expr {$x + $side * 2.0}] [plate_down [expr {$x + $side * 2.0}] [expr {$y + 6.0}] 1]
    pin $bottom $channel,below metal4 [expr {$x - $side * 2.0}] [plate_tab [expr {$x - $side * 2.0}] $y 1]
    set x [expr {$x + $unit_pitch}]
}

# Give every net one track in each channel side where it has a pin: the
# quiet nets nearest the row, then the positive side's nets at one edge and
# the negative side's at the other
foreach pin $pins {
    lassign $pin net group layer x y
    lappend members($group) $net
    lappend reach($group,$net) $x
}
set shields {}
foreach group [array names members] {
    lassign [split $group ,] channel side
    set nets [slots $members($group)]
    set order 0
    foreach net $nets {
        if {$side eq "above"} {
            set y [expr {$channel_top($channel) - $channel_margin - $order * $track_pitch}]
        } else {
            set bottom [expr {$channel_top($channel) - $channel_margin - ($channel_count($channel,above) + [llength $nets] - 1) * $track_pitch}]
            set y [expr {$bottom + $order * $track_pitch}]
        }
        if {$net eq "|"} {
            lappend shields [list $group $y [lindex $nets $order-1] [lindex $nets $order+1]]
        } elseif {$net eq "-"} {
            set spare($group) $y
        } else {
            set track($group,$net) $y
            set position($group,$net) $order
            lappend tracks($net) $group
        }
        if {$order == 0} {
            set first($group) $y
        }
        incr order
    }
}

# Join the tracks of a net in several channels on one vertical Metal4 trunk,
# at a free place near the middle of its pins. A quiet net of the negative
# side takes the free place nearest its positive twin, so that both cross the
# same clock tracks and take the same charge from their edges.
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

# The same over a span only: others are {x low high}, Metal4 stubs and trunks
set stubs_span {}
foreach pin $pins {
    lassign $pin net group layer x y
    if {$layer eq "metal4"} {
        set end $track($group,$net)
        lappend stubs_span [list $x [expr {min($y, $end) - 1.0}] [expr {max($y, $end) + 1.0}]]
    }
}
# Metal2 stubs in the channels, by net. A trunk right above one would couple
# to it along its whole length, which no shield line stops.
set wires_span {}
foreach pin $pins {
    lassign $pin net group layer x y
    if {$layer ne "metal2" || $net in {AVDD AVSS}} {
        continue
    }
    set end $track($group,$net)
    foreach span $row_spans {
        lassign $span bottom top
        if {$y >= $bottom && $y <= $top} {
            set y [expr {$end > $y ? $top : $bottom}]
        }
    }
    lappend wires_span [list $x [expr {min($y, $end)}] [expr {max($y, $end)}] $net]
}
proc clear_of_wires {x low high nets} {
    foreach wire $::wires_span {
        lassign $wire wire_x wire_low wire_high net
        if {$net in $nets && abs($wire_x - $x) < 1.5 && $wire_low < $high && $wire_high > $low} {
            return 0
        }
    }
    return 1
}
proc free_over {x low high others spacing} {
    foreach other $others {
        lassign $other other_x other_low other_high
        if {abs($other_x - $x) < $spacing && $other_low < $high + 1.0 && $other_high > $low - 1.0} {
            return 0
        }
    }
    return 1
}
proc trunk_span {net} {
    set ys [lmap group $::tracks($net) {set ::track($group,$net)}]
    if {[info exists ::twin($net)]} {
        lappend ys {*}[lmap group $::tracks($::twin($net)) {set ::track($group,$::twin($net))}]
    }
    list [expr {[tcl::mathfunc::min {*}$ys] - $::track_pitch}] [expr {[tcl::mathfunc::max {*}$ys] + $::track_pitch}]
}
set trunked [lsort [lmap net [array names tracks] {expr {[llength $tracks($net)] > 1 ? $net : [continue]}}]]
set quiet_trunked [lmap net $sensitive {expr {$net in $trunked ? $net : [continue]}}]
set twin_trunked [lmap net $trunked {expr {[info exists twin($net)] ? $net : [continue]}}]
set rest_trunked [lmap net $trunked {expr {$net in $sensitive || [info exists twin($net)] ? [continue] : $net}}]
set mirror [expr {2 * $middle}]

# Quiet trunks
foreach net $quiet_trunked {
    set xs [lsort -real [concat {*}[lmap group $tracks($net) {set reach($group,$net)}]]]
    set target [lindex $xs [expr {[llength $xs] / 2}]]
    set index [lsearch $sensitive $net]
    if {$index % 2 && [info exists trunk([lindex $sensitive $index-1])]} {
        set target [expr {$trunk([lindex $sensitive $index-1]) + 3}]
    }
    for {set step 0} {1} {incr step} {
        set x [expr {round($target) + ($step % 2 ? 1 : -1) * (($step + 1) / 2)}]
        if {[free $x $stubs_x 2.0] && [free $x $trunks_x 2.0]} {
            break
        }
    }
    lappend trunks_x $x [expr {$x - 1.0}] [expr {$x + 1.0}]
    set trunk($net) $x
}
set guarded_span {}
foreach net $quiet_trunked {
    lassign [trunk_span $net] low high
    foreach place [list $trunk($net) [expr {$trunk($net) - 1.0}] [expr {$trunk($net) + 1.0}]] {
        lappend guarded_span [list $place $low $high]
    }
}

# Twin trunks, in places that mirror each other about the middle, clear of
# other nets' stubs
foreach net $twin_trunked {
    if {[info exists trunk($net)]} {
        continue
    }
    if {$twin($net) ni $trunked} {
        error "$net has a trunk and its twin $twin($net) has none"
    }
    set xs [lsort -real [concat {*}[lmap group $tracks($net) {set reach($group,$net)}]]]
    set target [lindex $xs [expr {[llength $xs] / 2}]]
    lassign [trunk_span $net] low high
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {round($target) + ($step % 2 ? 1 : -1) * (($step + 1) / 2)}]
        set image [expr {$mirror - $x}]
        set others [lmap wire $wires_span {expr {[lindex $wire 3] in [list $net $twin($net)] ? [continue] : [lindex $wire 3]}}]
        if {abs($image - $x) >= 4.0
                && [free_over $x $low $high $stubs_span 2.0] && [free_over $x $low $high $guarded_span 2.0]
                && [free_over $image $low $high $stubs_span 2.0] && [free_over $image $low $high $guarded_span 2.0]
                && [clear_of_wires $x $low $high $others] && [clear_of_wires $image $low $high $others]} {
            break
        }
    }
    if {$step == 400} {
        error "no mirrored places for the trunks of $net and $twin($net)"
    }
    foreach place [list $x $image] {
        foreach line [list $place [expr {$place - 1.0}] [expr {$place + 1.0}]] {
            lappend guarded_span [list $line $low $high]
        }
    }
    set trunk($net) $x
    set trunk($twin($net)) $image
}

# Extents of the quiet and twin tracks. Twins whose pins lie side by side
# share one extent. Twins on opposite sides take mirror images instead, each
# covering its own pins and the mirror image of its twin's, whichever is
# shorter.
foreach net [array names tracks] {
    foreach group $tracks($net) {
        set xs $reach($group,$net)
        if {[info exists trunk($net)]} {
            lappend xs $trunk($net)
        }
        set bounds($group,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
}
foreach net [array names tracks] {
    foreach group $tracks($net) {
        lassign $bounds($group,$net) low high
        if {[info exists twin($net)]} {
            if {![info exists bounds($group,$twin($net))]} {
                error "$net has a track in $group and its twin $twin($net) has none"
            }
            lassign $bounds($group,$twin($net)) other_low other_high
            set shared [list [expr {min($low, $other_low)}] [expr {max($high, $other_high)}]]
            set imaged [list [expr {min($low, $mirror - $other_high)}] [expr {max($high, $mirror - $other_low)}]]
            set mirrored($group,$net) [expr {[lindex $imaged 1] - [lindex $imaged 0] < [lindex $shared 1] - [lindex $shared 0]}]
            set extent($group,$net) [expr {$mirrored($group,$net) ? $imaged : $shared}]
        } elseif {$net in $sensitive} {
            set extent($group,$net) [list $low $high]
        }
    }
}

# Whether a trunk at x from low to high crosses as many tracks of each
# positive net as of its twin, with no track ending within a pitch of it.
# Mirrored twins it must pass 2 um clear of, because the fringe of a
# crossing depends on where along each track it lies.
set pairs [concat $twins $sensitive]
proc balanced {x low high} {
    foreach {positive negative} $::pairs {
        set count 0
        foreach net [list $positive $negative] step {1 -1} {
            if {![info exists ::tracks($net)]} {
                continue
            }
            foreach group $::tracks($net) {
                set y $::track($group,$net)
                if {$y <= $low || $y >= $high} {
                    continue
                }
                lassign $::extent($group,$net) left right
                if {[info exists ::mirrored($group,$net)] && $::mirrored($group,$net)
                        && $x > $left - 2.0 && $x < $right + 2.0} {
                    return 0
                }
                if {abs($x - $left) < $::track_pitch || abs($x - $right) < $::track_pitch} {
                    return 0
                }
                if {$x > $left && $x < $right} {
                    incr count $step
                }
            }
        }
        if {$count} {
            return 0
        }
    }
    return 1
}

# Trunks of the rest, each where it crosses both nets of every pair or
# neither, clear of their stubs
set rest_span {}
foreach net $rest_trunked {
    set xs [lsort -real [concat {*}[lmap group $tracks($net) {set reach($group,$net)}]]]
    set target [lindex $xs [expr {[llength $xs] / 2}]]
    set ys [lsort -real [lmap group $tracks($net) {set track($group,$net)}]]
    lassign [trunk_span $net] low high
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {round($target) + ($step % 2 ? 1 : -1) * (($step + 1) / 2)}]
        if {[free_over $x $low $high $stubs_span 1.0] && [free_over $x $low $high $guarded_span 2.0]
                && [free_over $x $low $high $rest_span 1.0] && [balanced $x [lindex $ys 0] [lindex $ys end]]
                && [clear_of_wires $x $low $high $pairs]} {
            break
        }
    }
    if {$step == 400} {
        error "no balanced place for the trunk of $net"
    }
    lappend rest_span [list $x $low $high]
    set trunk($net) $x
}
if {![info exists trunk(AVSS)]} {
    error "AVSS has no trunk to tie the shield tracks to"
}

# Extents of the rest, mirrored about the middle
foreach net [array names tracks] {
    if {$net in $sensitive || [info exists twin($net)]} {
        continue
    }
    foreach group $tracks($net) {
        set xs $reach($group,$net)
        if {[info exists trunk($net)]} {
            lappend xs $trunk($net)
        }
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        set extent($group,$net) [list [expr {min($low, $mirror - $high)}] [expr {max($high, $mirror - $low)}]]
    }
}

# Draw stubs, tracks and trunks. A Metal4 stub from the array that would
# cross another net's quiet track hops over the quiet block on Metal5, above
# a Metal4 patch on AVSS, and comes back to Metal4 at its own track or at the
# free slot. A device stub of the DAC logic runs on to the farther track of
# its pair, so that both sides' stubs run equally far beside their twins'.
foreach pin $pins {
    lassign $pin net group layer x y
    set end $track($group,$net)
    set sign [expr {$end > $y ? 1 : -1}]
    set far $end
    set partner [string map {POS NEG NEG POS} $net]
    if {$partner ne $net && ![info exists twin($net)] && [info exists track($group,$partner)]
            && abs($track($group,$partner) - $y) > abs($end - $y)} {
        set far $track($group,$partner)
    }
    if {$layer eq "metal4" && $net ne "AVSS" && [info exists spare($group)] && $position($group,$net) > 1} {
        set over [expr {$first($group) - $sign * $track_pitch}]
        set land [expr {$net in $sensitive ? $end : $spare($group)}]
        rect metal4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $over
        via 4 $x $over
        rect metal5 [expr {$x - 0.1}] $over [expr {$x + 0.1}] $land
        via 4 $x $land
        rect metal4 [expr {$x - 0.45}] [expr {$over + $sign * 0.4}] [expr {$x + 0.45}] [expr {$land - $sign * 0.4}]
        via 3 $x $first($group)
        lappend bridged($group) $x
        set y $land
        set far $end
        if {$land == $end} {
            rect metal4 [expr {$x - 0.1}] [expr {$end + $sign * 0.6}] [expr {$x + 0.1}] $end
        }
    }
    if {$layer eq "metal2"} {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$far + $sign * 0.15}]
        via 2 $x $end
    } else {
        rect metal4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$far + $sign * 0.15}]
        via 3 $x $end
    }
}
set grounds {}
foreach net [array names tracks] {
    foreach group $tracks($net) {
        if {[info exists trunk($net)]} {
            via 3 $trunk($net) $track($group,$net)
        }
        lassign $extent($group,$net) low high
        set y $track($group,$net)
        rect metal3 [expr {$low - 0.3}] [expr {$y - 0.15}] [expr {$high + 0.3}] [expr {$y + 0.15}]
        if {$net eq "AVSS"} {
            lappend grounds [list $y [expr {$low - 0.15}] [expr {$high + 0.15}]]
        }
    }
    if {[info exists trunk($net)]} {
        set ys [lmap group $tracks($net) {set track($group,$net)}]
        if {[info exists twin($net)]} {
            lappend ys {*}[lmap group $tracks($twin($net)) {set track($group,$twin($net))}]
        }
        if {$net eq "AVSS"} {
            lappend ys {*}[lmap shield $shields {lindex $shield 1}]
        }
        set ys [lsort -real $ys]
        rect metal4 [expr {$trunk($net) - 0.2}] [lindex $ys 0] [expr {$trunk($net) + 0.2}] [lindex $ys end]
        set trunk_ys($net) [list [lindex $ys 0] [lindex $ys end]]
    }
}

# Shield every trunk from the device stubs of the rows that it crosses with a
# Metal3 strip on AVSS, so that a clock trunk over the input pair or the
# cascodes couples to neither side. The strips of a row are joined by a bar
# along its upper edge, which the AVSS trunk ties down.
# Strips closer than the Metal3 spacing are merged.
foreach span $row_spans {
    lassign $span bottom top
    set strips {}
    foreach net [array names trunk_ys] {
        lassign $trunk_ys($net) low high
        if {$low < $bottom && $high > $top} {
            set half 1.2
            lappend strips [list [expr {$trunk($net) - $half}] [expr {$trunk($net) + $half}]]
        }
    }
    if {![info exists trunk_ys(AVSS)] || [lindex $trunk_ys(AVSS) 0] >= $bottom || [lindex $trunk_ys(AVSS) 1] <= $top} {
        error "the AVSS trunk does not cross the row between $bottom and $top"
    }
    set strips [lsort -real -index 0 $strips]
    set reached [lindex $strips 0 0]
    foreach strip $strips {
        lassign $strip left_edge right_edge
        if {$left_edge - $reached < 0.3} {
            set left_edge [expr {min($left_edge, $reached)}]
        }
        rect metal3 $left_edge [expr {$bottom - 0.5}] $right_edge [expr {$top + 0.5}]
        set reached [expr {max($reached, $right_edge)}]
    }
    rect metal3 [lindex $strips 0 0] [expr {$top + 0.1}] $reached [expr {$top + 0.5}]
    via 3 $trunk(AVSS) [expr {$top + 0.3}]
}

# Run each shield track along its quiet neighbours, past their trunks'
# shield lines and any bridges, and over to the AVSS trunk
foreach shield $shields {
    lassign $shield group y before after
    set xs [list $trunk(AVSS)]
    if {[info exists bridged($group)]} {
        lappend xs {*}$bridged($group)
    }
    foreach net [list $before $after] {
        if {$net in $sensitive} {
            lappend xs {*}$reach($group,$net)
            if {[info exists trunk($net)]} {
                lappend xs [expr {$trunk($net) - 1.3}] [expr {$trunk($net) + 1.3}]
            }
        }
    }
    if {$before ni $sensitive && $after ni $sensitive} {
        foreach net $members($group) {
            if {$net ni $sensitive} {
                lappend xs {*}$extent($group,$net)
                if {[info exists twin($net)] && [info exists trunk($net)]} {
                    lappend xs [expr {$trunk($net) - 1.3}] [expr {$trunk($net) + 1.3}]
                }
            }
        }
    }
    set xs [lsort -real $xs]
    rect metal3 [expr {[lindex $xs 0] - 1.0}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 1.0}] [expr {$y + 0.15}]
    via 3 $trunk(AVSS) $y
    lappend grounds [list $y [expr {[lindex $xs 0] - 0.85}] [expr {[lindex $xs end] + 0.85}]]
}

# Line each quiet trunk with AVSS on both sides, from the shield track below
# its lowest track to the one above its highest. Where it crosses a row of
# devices, a Metal3 strip on AVSS also lies under it, over their Metal2 stubs.
foreach net $sensitive {
    if {![info exists trunk($net)]} {
        continue
    }
    set ys [lsort -real [lmap group $tracks($net) {set track($group,$net)}]]
    set low [expr {[lindex $ys 0] - $track_pitch}]
    set high [expr {[lindex $ys end] + $track_pitch}]
    foreach side {-1 1} {
        set x [expr {$trunk($net) + $side * 1.0}]
        rect metal4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
        via 3 $x $low
        via 3 $x $high
    }
    foreach span $row_spans {
        lassign $span bottom top
        if {$bottom > $low && $top < $high} {
            set x $trunk($net)
            rect metal3 [expr {$x - 1.2}] [expr {$bottom - 0.5}] [expr {$x + 1.2}] [expr {$top + 0.5}]
            foreach side {-1 1} {
                via 3 [expr {$x + $side * 1.0}] [expr {$bottom - 0.3}]
                via 3 [expr {$x + $side * 1.0}] [expr {$top + 0.3}]
            }
        }
    }
}

# Line each twin's trunk with AVSS too, tied to every shield or AVSS track
# that the lines cross, with a Metal3 strip on AVSS under it across each row
foreach net [lsort [array names trunk]] {
    if {![info exists twin($net)]} {
        continue
    }
    set ys [lsort -real [concat [lmap group $tracks($net) {set track($group,$net)}] \
        [lmap group $tracks($twin($net)) {set track($group,$twin($net))}]]]
    set low [expr {[lindex $ys 0] - $track_pitch}]
    set high [expr {[lindex $ys end] + $track_pitch}]
    foreach side {-1 1} {
        set x [expr {$trunk($net) + $side * 1.0}]
        rect metal4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
        set ties 0
        foreach ground $grounds {
            lassign $ground y left right
            if {$y >= $low && $y <= $high && $x >= $left && $x <= $right} {
                via 3 $x $y
                incr ties
            }
        }
        if {!$ties} {
            error "the shield line beside the trunk of $net crosses no AVSS track"
        }
    }
    foreach span $row_spans {
        lassign $span bottom top
        if {$bottom > $low && $top < $high} {
            set x $trunk($net)
            rect metal3 [expr {$x - 1.2}] [expr {$bottom - 0.5}] [expr {$x + 1.2}] [expr {$top + 0.5}]
            foreach side {-1 1} {
                via 3 [expr {$x + $side * 1.0}] [expr {$bottom - 0.3}]
                via 3 [expr {$x + $side * 1.0}] [expr {$top + 0.3}]
            }
        }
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
