# UNIT SIZES
# Kind, width of one finger (um), finger count and length (um) of one placed unit. A schematic
# device is drawn as several units, which LVS merges back into one.
set sizes {
    m0  {pfet_01v8 6.25 24 1}
    m1  {pfet_01v8 10.6875 2 0.35}
    m3  {nfet_01v8 6.76 1 2}
    m5  {nfet_01v8 4 1 2}
    m9  {nfet_01v8 7.5 1 0.5}
    m11 {pfet_01v8 6.25 3 1}
    m13 {pfet_01v8 10 3 0.5}
    m15 {nfet_01v8 9.1 9 0.5}
    m17 {pfet_01v8 18.2 1 0.5}
    m19 {nfet_01v8_lvt 4 1 0.15}
}
set nulling_resistor {2 1.2}   ;# R1 and R2, width and length
set output_cap 54.77           ;# C1 to C4, square side

# FLOORPLAN (um)
set device_gap 0.8             ;# between guard rings
set well_gap 3.0               ;# between n-wells on different nets
set track_pitch 1.0
set track_width 0.5
set track_clearance 1.2        ;# device top to the first track
set row_clearance 1.5          ;# last track to the next row
set link_width 0.6

# Each row of devices has its own bundle of metal3 tracks above it, listed bottom up. Metal4
# links join the tracks of one net in different bundles. The inputs and the fold nodes sit nearest
# their devices. A quiet net lies between the nets of the two halves that swing, and between a
# bundle and the row above it. ZA and ZB each stay on their own half and share a track.
set bundles {
    sinks {FA FB NCAS XA XB NBIAS OUTP OUTN PH1 SENSEA SENSEB VSS}
    pair  {FA INP INN FB TAIL PBIAS VDD}
    loads {VDD CMC PBIAS TA TB PCAS XA XB VSS OUTP {ZA ZB} OUTN}
}

# The N half is the P half mirrored about x = 0 with these nets exchanged.
set mirror_nets {INP INN FA FB XA XB OUTP OUTN TA TB ZA ZB SENSEA SENSEB}

# GRID AND PAINT
proc snap5 {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    set left [snap5 [expr {min($x1, $x2)}]]
    set right [snap5 [expr {max($x1, $x2)}]]
    set bottom [snap5 [expr {min($y1, $y2)}]]
    set top [snap5 [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc via1_at {x y} {
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    paint_box metal2 [expr {$x - 0.14}] [expr {$y - 0.225}] [expr {$x + 0.14}] [expr {$y + 0.225}]
    paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x1 x2 y} {
    paint_box via3 [expr {$x1 + 0.1}] [expr {$y - 0.16}] [expr {$x2 - 0.1}] [expr {$y + 0.16}]
}

proc swap_net {net} {
    set index [lsearch $::mirror_nets $net]
    if {$index < 0} {
        return $net
    }
    return [lindex $::mirror_nets [expr {$index ^ 1}]]
}

# TRACKS
proc track_y {bundle net} {
    global bundle_nets bundle_base track_pitch
    set index -1
    set position 0
    foreach entry [dict get $bundle_nets $bundle] {
        if {$net in $entry} {
            set index $position
        }
        incr position
    }
    if {$index < 0} {
        error "net $net has no track in bundle $bundle"
    }
    return [expr {$bundle_base($bundle) + $track_pitch * $index}]
}

# A metal2 line from a via1 at (x, y) up to the net's track in the current row's bundle
proc riser {net x y} {
    global reach row_bundle
    set top [track_y $row_bundle $net]
    via1_at $x $y
    paint_box metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $top
    via2_at $x $top
    lappend reach($row_bundle/$net) $x
}

# Metal4 is shared by the links, the capacitor drops and their pads, so every piece is checked
# against the others before it is painted.
proc metal4 {net x1 y1 x2 y2} {
    global metal4_pieces
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    foreach piece $metal4_pieces {
        lassign $piece other a b c d
        if {$other ne $net && $left < $c + 0.3 && $right > $a - 0.3 && $bottom < $d + 0.3 && $top > $b - 0.3} {
            error "metal4 of $net at $left $bottom comes too close to $other"
        }
    }
    lappend metal4_pieces [list $net $left $bottom $right $top]
    paint_box metal4 $left $bottom $right $top
}

# DEVICES FROM THE KIT'S GENERATORS
# The generated cell is written out and read back, so the wiring follows its geometry.
proc read_cell {name} {
    set geometry [dict create]
    set layer ""
    set file [open $name.mag r]
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend geometry $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
        if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict set geometry bbox [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $file
    return $geometry
}

proc generate {generator args} {
    global cell_cache top_cell
    set key [list $generator {*}$args]
    if {![info exists cell_cache($key)]} {
        set name [magic::gencell_makecell sky130::$generator {*}$args]
        load $name
        save $name
        load $top_cell
        set cell_cache($key) [list $name [read_cell $name]]
    }
    return $cell_cache($key)
}

proc make_device {id} {
    lassign [dict get $::sizes $id] kind width fingers length
    return [generate sky130_fd_pr__$kind w $width l $length nf $fingers guard 1 topc 1 botc 0 \
        viagl 100 viagr 0 viagt 0 viagb 0]
}

proc place_instance {name bbox side x0 y0} {
    lassign $bbox bx1 by1 bx2 by2
    set y [snap5 [expr {$y0 + $by1}]]
    if {$side < 0} {
        set x [snap5 [expr {$x0 - $bx2}]]
        box ${x}um ${y}um ${x}um ${y}um
        getcell $name h
    } else {
        set x [snap5 [expr {$x0 + $bx1}]]
        box ${x}um ${y}um ${x}um ${y}um
        getcell $name
    }
}

# Places a unit with its origin at (side * u, row_y), mirrored on the P side, and brings the
# strips, the gate and the guard ring up to their tracks. Strips alternate between the two nets
# of diffusion, left to right in the generator's frame.
proc device {id side u diffusion gate bulk} {
    global row_y
    lassign [make_device $id] name geometry
    place_instance $name [dict get $geometry bbox] $side [expr {$side * $u}] $row_y
    set x0 [expr {$side * $u}]
    lassign [dict get $geometry bbox] bx1 by1 bx2 by2

    # source and drain strips
    set kind [lindex [dict get $::sizes $id] 0]
    set contact [expr {[string match nfet* $kind] ? "ndiffc" : "pdiffc"}]
    set strips [lsort -real -index 0 [dict get $geometry $contact]]
    set right 0
    set index 0
    foreach strip $strips {
        lassign $strip x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        set right [expr {max($right, $xc)}]
        riser [lindex $diffusion [expr {$index % 2}]] [expr {$x0 + $side * $xc}] [expr {$row_y + $y2 - 0.1}]
        incr index
    }

    # gate contacts tied on metal1 to one riser beside the last strip
    set gate_x [expr {$right + 0.5}]
    set top_y ""
    foreach contact [dict get $geometry polycont] {
        lassign $contact x1 y1 x2 y2
        set bar_left [expr {$x0 + $side * ($x1 - 0.06)}]
        set bar_right [expr {$x0 + $side * ($gate_x + 0.13)}]
        paint_box metal1 $bar_left [expr {$row_y + $y1 - 0.03}] $bar_right [expr {$row_y + $y2 + 0.03}]
        set top_y [expr {($y1 + $y2) / 2.0}]
    }
    riser $gate [expr {$x0 + $side * $gate_x}] [expr {$row_y + $top_y}]

    # guard ring, tied on its left side
    riser $bulk [expr {$x0 + $side * $bx1}] [expr {$row_y + $by2 - 0.45}]
}

proc unit_width {id} {
    lassign [dict get [lindex [make_device $id] 1] bbox] bx1 by1 bx2 by2
    return [expr {$bx2 - $bx1}]
}

proc unit_height {id} {
    lassign [dict get [lindex [make_device $id] 1] bbox] bx1 by1 bx2 by2
    return [expr {$by2 - $by1}]
}

# Places units outwards from u on one side and returns the u after the last one. Each entry is
# {id diffusion gate bulk}, written for the P half and exchanged for the N half.
proc device_row {side u entries} {
    global device_gap
    foreach entry $entries {
        lassign $entry id diffusion gate bulk
        if {$side > 0} {
            set diffusion [lmap net $diffusion {swap_net $net}]
            set gate [swap_net $gate]
            set bulk [swap_net $bulk]
        }
        set half [expr {[unit_width $id] / 2.0}]
        device $id $side [expr {$u + $half}] $diffusion $gate $bulk
        set u [expr {$u + 2.0 * $half + $device_gap}]
    }
    return [expr {$u - $device_gap}]
}

# Expands a pattern such as "ABBA" into entries, from the axis outwards on the P half
proc pattern {letters units} {
    return [lmap letter [split $letters ""] {dict get $units $letter}]
}

# NULLING RESISTOR
# One end on the top contact, the other on the bottom one, each riser beside the body's axis.
proc resistor {side u top_net bottom_net} {
    global row_y nulling_resistor
    lassign $nulling_resistor width length
    lassign [generate sky130_fd_pr__res_high_po_0p35 w $width l $length guard 1 viagl 100] name geometry
    lassign [dict get $geometry bbox] bx1 by1 bx2 by2
    set x0 [expr {$side * ($u - $bx1)}]
    place_instance $name [dict get $geometry bbox] $side $x0 $row_y
    if {$side > 0} {
        set top_net [swap_net $top_net]
        set bottom_net [swap_net $bottom_net]
    }
    set ends [lsort -real -index 1 [lmap rect [dict get $geometry viali] {
        if {[lindex $rect 2] - [lindex $rect 0] < 1.0} continue
        set rect
    }]]
    set bottom_y [expr {([lindex $ends 0 1] + [lindex $ends 0 3]) / 2.0}]
    set top_y [expr {([lindex $ends end 1] + [lindex $ends end 3]) / 2.0}]
    riser $top_net [expr {$x0 - $side * 0.5}] [expr {$row_y + $top_y}]
    riser $bottom_net [expr {$x0 + $side * 0.5}] [expr {$row_y + $bottom_y}]
    riser VSS [expr {$x0 + $side * $bx1}] [expr {$row_y + $by2 - 0.45}]
    return [expr {$u + $bx2 - $bx1}]
}

# TAP STRIPS
proc tap_strip {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        paint_box $diff $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}]
        paint_box locali $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
        paint_box $cont [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        paint_box metal1 $x1 [expr {$yc - 0.15}] $x2 [expr {$yc + 0.15}]
        paint_box mcon [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    } else {
        paint_box $diff [expr {$xc - 0.25}] $y1 [expr {$xc + 0.25}] $y2
        paint_box locali [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
        paint_box $cont [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        paint_box metal1 [expr {$xc - 0.15}] $y1 [expr {$xc + 0.15}] $y2
        paint_box mcon [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
    }
}

# ROWS
# A row is centred on the tallest unit it holds. Its tracks start above that unit.
proc start_row {bundle bottom ids} {
    global row_y row_bundle row_half bundle_base bundle_nets track_clearance track_pitch
    set height 0
    foreach id $ids {
        set height [expr {max($height, [unit_height $id])}]
    }
    set row_half [expr {$height / 2.0}]
    set row_y [expr {$bottom + $row_half}]
    set row_bundle $bundle
    set bundle_base($bundle) [expr {$row_y + $row_half + $track_clearance}]
    return [expr {$bundle_base($bundle) + $track_pitch * ([llength [dict get $bundle_nets $bundle]] - 1)}]
}

# DRAWING
# Magic loads any ota.mag it finds in the working folder and would paint over it, so the cells of
# an earlier run are removed first.
set top_cell ota
file delete -force {*}[glob -nocomplain *.mag *.gds]
load $top_cell
box 0 0 0 0
snap internal
set bundle_nets $bundles
set metal4_pieces {}

# FOLDING SINKS, SENSE DEVICES, NFET CASCODES AND OUTPUT DRIVERS
# Every matched pair is interdigitated across the axis, its N half the P half's mirror. The
# cascodes and the sense devices are common-centroid. The sinks' six units a side cannot be, and
# their centroids lie a third of a unit pitch apart.
set last_track [start_row sinks 0 {m3 m5 m9 m15 m19}]
set sinks_bottom [expr {$row_y - $row_half}]
device m19 1 0 {XA XB} PH1 VSS
set u [expr {[unit_width m19] / 2.0 + $device_gap}]
set cascodes {
    A {m9 {XA FA} NCAS VSS}
    B {m9 {XB FB} NCAS VSS}
}
set sinks {
    A {m3 {FA VSS} NBIAS VSS}
    B {m3 {FB VSS} NBIAS VSS}
}
# M5 and M6 sink from FA, M7 and M8 from FB
set sense {
    5 {m5 {FA VSS} SENSEA VSS}
    6 {m5 {FA VSS} SENSEB VSS}
    7 {m5 {FB VSS} SENSEA VSS}
    8 {m5 {FB VSS} SENSEB VSS}
}
set entries [concat [pattern ABBA $cascodes] [pattern ABBAAB $sinks] \
    [pattern 578657865786 $sense] [list {m15 {OUTP VSS} XA VSS}]]
foreach side {-1 1} {
    set end [device_row $side $u $entries]
}
set sinks_end $end

# INPUT PAIR AND TAIL
# Common-centroid pair with a dummy at each end, in an n-well on TAIL. The tail is split in two
# halves in n-wells on VDD.
set last_track [start_row pair [expr {$last_track + $row_clearance}] {m1 m0}]
set pair {
    A {m1 {TAIL FA} INP TAIL}
    B {m1 {TAIL FB} INN TAIL}
    D {m1 {TAIL TAIL} TAIL TAIL}
}
foreach side {-1 1} {
    set pair_end [device_row $side $u [pattern ABBAABBAD $pair]]
    set tail_start [expr {$pair_end + $well_gap}]
    set tail_end [device_row $side $tail_start [list {m0 {VDD TAIL} PBIAS VDD}]]
}
set well_half [expr {$row_half + 0.55}]
paint_box nwell [expr {-$pair_end - 0.3}] [expr {$row_y - $well_half}] [expr {$pair_end + 0.3}] [expr {$row_y + $well_half}]

# PFET CURRENT SOURCES, CASCODES AND OUTPUT SOURCES
# One n-well on VDD. The output sources have nine units a side, so they alternate.
set last_track [start_row loads [expr {$last_track + $row_clearance}] {m11 m13 m17}]
set cascodes {
    A {m13 {TA XA} PCAS VDD}
    B {m13 {TB XB} PCAS VDD}
}
set sources {
    A {m11 {VDD TA} PBIAS VDD}
    B {m11 {VDD TB} PBIAS VDD}
}
set outputs {
    A {m17 {OUTP VDD} CMC VDD}
    B {m17 {OUTN VDD} CMC VDD}
}
set entries [concat [pattern ABBA $cascodes] [pattern ABBA $sources] [pattern ABABABABA $outputs]]
foreach side {-1 1} {
    set loads_end [device_row $side $u $entries]
    set resistor_end [resistor $side [expr {$loads_end + $well_gap}] ZA XA]
}
set well_half [expr {$row_half + 0.55}]
paint_box nwell [expr {-$loads_end - 0.3}] [expr {$row_y - $well_half}] [expr {$loads_end + 0.3}] [expr {$row_y + $well_half}]

# LINKS BETWEEN BUNDLES
# Metal4 from one bundle's track of a net to another's, with a via3 on each. They cross the pair's
# row over the tail halves, clear of the input pair: over the pair, the outputs and XA coupled a
# few tenths of a femtofarad more into one input than into the other, which fed back around the
# amplifier and took 9 dB off its gain in the hold loop.
set links {
    FA    {36.0 sinks pair}
    XA    {37.5 sinks loads}
    OUTP  {39.0 sinks loads}
    VSS   {40.5 sinks loads}
    VDD   {42.0 pair loads}
    PBIAS {43.5 pair loads}
}
foreach {net link} $links {
    lassign $link u from to
    foreach side {-1 1} {
        set name [expr {$side > 0 ? [swap_net $net] : $net}]
        set x [expr {$side * $u}]
        set x1 [expr {$x - $link_width / 2.0}]
        set x2 [expr {$x + $link_width / 2.0}]
        set y1 [track_y $from $name]
        set y2 [track_y $to $name]
        metal4 $name $x1 [expr {$y1 - 0.3}] $x2 [expr {$y2 + 0.3}]
        via3_at $x1 $x2 $y1
        via3_at $x1 $x2 $y2
        lappend reach($from/$name) $x1 $x2
        lappend reach($to/$name) $x1 $x2
    }
}

# MILLER AND OUTPUT CAPACITORS
# C1 (Miller) sits next to the axis and C3 (output) outside it, mirrored on the N half, so both
# halves see the same wiring. Each plate comes down on metal4 to its track. A bottom plate first
# reaches a metal3 tab below the capacitor, where the drop lands clear of the top plate.
proc make_cap {size} {
    return [generate sky130_fd_pr__cap_mim_m3_1 w $size l $size]
}

proc extent {rects} {
    set box [lindex $rects 0]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set box [list [expr {min([lindex $box 0], $x1)}] [expr {min([lindex $box 1], $y1)}] \
            [expr {max([lindex $box 2], $x2)}] [expr {max([lindex $box 3], $y2)}]]
    }
    return $box
}

# Places a capacitor with its metal3 plate from u outwards and from y up. Returns the plate and
# the MIM layer, each as u1 u2 y1 y2.
proc place_cap {side u y size} {
    lassign [make_cap $size] name geometry
    lassign [dict get $geometry bbox] bx1 by1 bx2 by2
    lassign [extent [dict get $geometry metal3]] px1 py1 px2 py2
    lassign [extent [dict get $geometry mimcap]] cx1 cy1 cx2 cy2
    set ou [expr {$u - $px1}]
    set oy [expr {$y - $py1}]
    place_instance $name [dict get $geometry bbox] $side [expr {$side * $ou}] $oy
    return [list [expr {$ou + $px1}] [expr {$ou + $px2}] [expr {$oy + $py1}] [expr {$oy + $py2}] \
        [expr {$ou + $cx1}] [expr {$ou + $cx2}] [expr {$oy + $cy1}] [expr {$oy + $cy2}]]
}

proc top_plate_down {side net u1 u2 from} {
    set y [track_y loads $net]
    set x1 [expr {$side * $u1}]
    set x2 [expr {$side * $u2}]
    metal4 $net $x1 [expr {$y - 0.3}] $x2 $from
    via3_at [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $y
    lappend ::reach(loads/$net) $x1 $x2
}

proc bottom_plate_down {side net u1 u2 plate_y} {
    set x1 [expr {$side * $u1}]
    set x2 [expr {$side * $u2}]
    set tab_y [expr {$plate_y - 1.0}]
    paint_box metal3 $x1 [expr {$tab_y - 0.3}] $x2 $plate_y
    via3_at [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $tab_y
    top_plate_down $side $net $u1 $u2 [expr {$tab_y + 0.3}]
}

set cap_base [expr {$last_track + 2.5}]
foreach side {-1 1} {
    set s [expr {$side > 0}]
    lassign [place_cap $side 1.0 $cap_base $output_cap] px1 px2 py1 py2 cx1 cx2 cy1 cy2
    top_plate_down $side [expr {$s ? "ZB" : "ZA"}] [expr {$cx2 - 6.0}] [expr {$cx2 - 4.0}] [expr {$cy1 + 1.0}]
    bottom_plate_down $side [expr {$s ? "OUTN" : "OUTP"}] [expr {$px1 + 12.0}] [expr {$px1 + 14.0}] $py1
    set cap_top $py2
    lassign [place_cap $side [expr {$px2 + 1.5}] $cap_base $output_cap] px1 px2 py1 py2 cx1 cx2 cy1 cy2
    top_plate_down $side [expr {$s ? "OUTN" : "OUTP"}] [expr {$cx1 + 4.0}] [expr {$cx1 + 6.0}] [expr {$cy1 + 1.0}]
    bottom_plate_down $side VSS [expr {$cx2 - 6.0}] [expr {$cx2 - 4.0}] $py1
    set cap_end $px2
}

# TRACK LINES
foreach key [array names reach] {
    lassign [split $key /] bundle net
    set y [track_y $bundle $net]
    set xs [lsort -real $reach($key)]
    set left [expr {[lindex $xs 0] - 0.3}]
    set right [expr {[lindex $xs end] + 0.3}]
    paint_box metal3 $left [expr {$y - $track_width / 2}] $right [expr {$y + $track_width / 2}]
    set track_span($key) [list $left $right $y]
}

# SUBSTRATE GUARD RING
# Tied to the VSS tracks of the sinks and the loads at both sides.
set guard_x [expr {max($cap_end, $sinks_end, $tail_end, $resistor_end) + 2.0}]
set guard_low [expr {$sinks_bottom - 2.0}]
set guard_high [expr {$cap_top + 1.5}]
foreach {x1 y1 x2 y2} [list \
    -$guard_x $guard_low $guard_x $guard_low \
    -$guard_x $guard_high $guard_x $guard_high \
    -$guard_x $guard_low -$guard_x $guard_high \
    $guard_x $guard_low $guard_x $guard_high] {
    if {$y1 == $y2} {
        tap_strip p [expr {$x1 - 0.25}] $y1 [expr {$x2 + 0.25}] $y2
    } else {
        tap_strip p $x1 [expr {$y1 - 0.25}] $x2 [expr {$y2 + 0.25}]
    }
}
foreach bundle {sinks loads} {
    set y [track_y $bundle VSS]
    lassign $track_span($bundle/VSS) left right
    foreach side {-1 1} {
        set x [expr {$side * $guard_x}]
        via1_at $x $y
        via2_at $x $y
    }
    paint_box metal3 -$guard_x [expr {$y - $track_width / 2}] $guard_x [expr {$y + $track_width / 2}]
    set track_span($bundle/VSS) [list -$guard_x $guard_x $y]
}

# PORTS
# Each port is labelled at the outer end of one of its tracks, the N nets on the right.
set ports {
    VDD loads VSS sinks INP pair INN pair OUTP loads OUTN loads CMC loads PBIAS loads PCAS loads
    NBIAS sinks NCAS sinks PH1 sinks XA sinks XB sinks SENSEA sinks SENSEB sinks
}
set index 0
foreach {port bundle} $ports {
    lassign $track_span($bundle/$port) left right y
    if {$port in {INN OUTN XB SENSEB}} {
        set x [expr {$right - 0.3}]
    } else {
        set x [expr {$left + 0.3}]
    }
    paint_box metal3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $port c metal3
    port make [incr index]
}

# INTERNAL NETS
# Labelled, not made ports, so that a flat extraction keeps the schematic's names for the nets
# that the benches probe.
foreach {net bundle} {TAIL pair FA pair FB pair TA loads TB loads ZA loads ZB loads} {
    lassign $track_span($bundle/$net) left right y
    set x [expr {$net in {FB TB ZB} ? $right - 0.3 : $left + 0.3}]
    paint_box metal3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal3
}

# OUTPUT
box values 0 0 0 0
select top cell
set bounds [box values]
puts [format "ota size %.2f x %.2f um" [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}] \
    [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]]
save $top_cell
gds write $top_cell
quit -noprompt
