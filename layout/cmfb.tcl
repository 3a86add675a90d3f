# DEVICE SIZES
# Kind, width of one finger (um), finger count and length (um), as the kit's generators take them.
# The P half's numbers are used for both halves, which are mirror images (M1 and M9 alike).
set sizes {
    m1 {nfet 1 1 0.15}
    m2 {pfet 2 1 0.35}
    m3 {nfet 0.42 1 0.15}
    m5 {nfet 1 1 0.15}
    m6 {pfet 2 1 0.35}
    m7 {nfet 0.42 1 0.15}
}
set cap_side 12.25         ;# C1 to C4, square side

# FLOORPLAN (um)
set device_gap 0.8         ;# between guard rings, room for one bulk riser
set axis_gap 0.4           ;# half the space between the two halves' first devices
set well_gap 2.0           ;# last nfet ring to the pfets' n-well
set cap_gap 1.5            ;# between the metal3 plates of a half's two capacitors
set track_base 3.0         ;# first track's distance from the devices' centre line
set track_pitch 1.0
set track_width 0.5

# The clocks run below the devices and everything else above them. Gate contacts face down and
# source and drain contacts up, so no gate riser runs beside a riser of CMC or a refresh plate.
# Each fF from PH1 or PH2 onto a refresh plate moves CMC by about 5 mV.
set clock_tracks {PH1 PH1B PH2 PH2B}
set tracks {VSS VDD VCMB VCM R CMC A OUT}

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

# TRACKS
# Every riser is a metal2 line from a via1 to its net's metal3 track.
proc track_y {role} {
    global tracks clock_tracks track_base track_pitch
    set index [lsearch $clock_tracks $role]
    if {$index >= 0} {
        return [expr {-$track_base - $track_pitch * $index}]
    }
    return [expr {$track_base + $track_pitch * [lsearch $tracks $role]}]
}

proc riser {net role x y} {
    global reach
    set top [track_y $role]
    via1_at $x $y
    paint_box metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $top
    via2_at $x $top
    lappend reach($net) $x
    set ::track_role($net) $role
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

proc make_device {kind width fingers length} {
    global cell_cache top_cell
    set key $kind/$width/$fingers/$length
    if {[info exists cell_cache($key)]} {
        return $cell_cache($key)
    }
    set params [list w $width l $length nf $fingers guard 1 topc 0 botc 1 \
        viagl 100 viagr 0 viagt 0 viagb 0]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8_lvt {*}$params]
    load $name
    save $name
    load $top_cell
    set cell_cache($key) [list $name [read_cell $name]]
    return $cell_cache($key)
}

# Places a device with its origin at (side * u, 0), mirrored on the P side, and brings the strips
# and the guard ring up and the gate down to their tracks. Strips alternate between the two nets of
# diffusion, left to right in the generator's frame.
proc device {id side u diffusion gate bulk} {
    global sizes
    lassign [dict get $sizes $id] kind width fingers length
    lassign [make_device $kind $width $fingers $length] name geometry
    lassign [dict get $geometry bbox] bx1 by1 bx2 by2
    set x0 [expr {$side * $u}]
    if {$side < 0} {
        box [snap5 [expr {$x0 - $bx2}]]um [snap5 $by1]um [snap5 [expr {$x0 - $bx2}]]um [snap5 $by1]um
        getcell $name h
    } else {
        box [snap5 [expr {$x0 + $bx1}]]um [snap5 $by1]um [snap5 [expr {$x0 + $bx1}]]um [snap5 $by1]um
        getcell $name
    }

    # source and drain strips
    set contact [expr {$kind eq "nfet" ? "ndiffc" : "pdiffc"}]
    set strips [lsort -real -index 0 [dict get $geometry $contact]]
    set right 0
    set index 0
    foreach strip $strips {
        lassign $strip x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        set right [expr {max($right, $xc)}]
        lassign [lindex $diffusion [expr {$index % 2}]] net role
        riser $net $role [expr {$x0 + $side * $xc}] [expr {$y2 - 0.1}]
        incr index
    }

    # gate contacts tied on metal1 to one riser beside the last strip
    set gate_x [expr {$right + 0.5}]
    foreach contact [dict get $geometry polycont] {
        lassign $contact x1 y1 x2 y2
        set bar_left [expr {$x0 + $side * ($x1 - 0.06)}]
        set bar_right [expr {$x0 + $side * ($gate_x + 0.13)}]
        paint_box metal1 $bar_left [expr {$y1 - 0.03}] $bar_right [expr {$y2 + 0.03}]
        set contact_y [expr {($y1 + $y2) / 2.0}]
    }
    lassign $gate net role
    riser $net $role [expr {$x0 + $side * $gate_x}] $contact_y

    # guard ring, tied on its left side
    set ring_x [expr {$x0 + $side * $bx1}]
    riser [lindex $bulk 0] [lindex $bulk 1] $ring_x [expr {$by2 - 0.45}]
}

# Places devices outwards from u and returns the u after the last one.
proc device_row {side u list} {
    global device_gap sizes
    foreach entry $list {
        lassign $entry id diffusion gate bulk
        lassign [make_device {*}[dict get $sizes $id]] name geometry
        lassign [dict get $geometry bbox] bx1 by1 bx2 by2
        set center [expr {$u - $bx1}]
        device $id $side $center $diffusion $gate $bulk
        set u [expr {$center + $bx2 + $device_gap}]
    }
    return [expr {$u - $device_gap}]
}

# DRAWING
# The script runs in a folder of its own, because Magic loads any cmfb.mag that it finds there
# and would paint over it.
set top_cell cmfb
file delete -force {*}[glob -nocomplain *.mag *.gds]
load $top_cell
box 0 0 0 0
snap internal

# SWITCHES
# Each half, from the axis outwards: the refresh plate's switches M7 and M3, then the transmission
# gates of its lower plate, nfets M5 and M1 and pfets M6 and M2 in one n-well on VDD.
foreach side {-1 1} {
    set s [expr {$side < 0 ? "P" : "N"}]
    set R [list R$s R]
    set A [list A$s A]
    set OUT [list OUT$s OUT]
    set VSS {VSS VSS}
    set VDD {VDD VDD}

    set u [device_row $side $axis_gap [list \
        [list m7 [list $R {CMC CMC}] {PH1 PH1} $VSS] \
        [list m3 [list $R {VCMB VCMB}] {PH2 PH2} $VSS] \
        [list m5 [list $OUT $A] {PH1 PH1} $VSS] \
        [list m1 [list $A {VCM VCM}] {PH2 PH2} $VSS]]]

    set well_start [expr {$u + $well_gap}]
    set u [device_row $side $well_start [list \
        [list m6 [list $OUT $A] {PH1B PH1B} $VDD] \
        [list m2 [list $A {VCM VCM}] {PH2B PH2B} $VDD]]]
    paint_box nwell [expr {$side * ($well_start - 0.3)}] -2.2 [expr {$side * ($u + 0.3)}] 2.2
}

# CAPACITORS
# Per half, the sense capacitor next to the axis and the refresh capacitor beyond it, in a row
# above the tracks. The sense capacitor's lower plate (OUT) reaches the top track on its own
# metal3, the upper plates come down on metal4 to a via3 on their tracks, and the refresh
# capacitor's lower plate (A) comes down on metal4 from the generator's via3 strip at its edge.
proc make_cap {size} {
    global cap_cache top_cell
    if {![info exists cap_cache($size)]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
        load $name
        save $name
        load $top_cell
        set cap_cache($size) [list $name [read_cell $name]]
    }
    return $cap_cache($size)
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

# Places a capacitor with its metal3 plate from u outwards and from y up. Returns the plate, the
# MIM layer and the lower plate's metal4 strip, each as u1 u2 y1 y2.
proc place_cap {side u y size} {
    lassign [make_cap $size] name geometry
    lassign [dict get $geometry bbox] bx1 by1 bx2 by2
    lassign [extent [dict get $geometry metal3]] px1 py1 px2 py2
    lassign [extent [dict get $geometry mimcap]] cx1 cy1 cx2 cy2
    lassign [extent [dict get $geometry via3]] vx1 vy1 vx2 vy2
    set ou [expr {$u - $px1}]
    set oy [expr {$y - $py1}]
    if {$side < 0} {
        box [snap5 [expr {-$ou - $bx2}]]um [snap5 [expr {$oy + $by1}]]um \
            [snap5 [expr {-$ou - $bx2}]]um [snap5 [expr {$oy + $by1}]]um
        getcell $name h
    } else {
        box [snap5 [expr {$ou + $bx1}]]um [snap5 [expr {$oy + $by1}]]um \
            [snap5 [expr {$ou + $bx1}]]um [snap5 [expr {$oy + $by1}]]um
        getcell $name
    }
    return [list [expr {$ou + $px1}] [expr {$ou + $px2}] [expr {$oy + $py1}] [expr {$oy + $py2}] \
        [expr {$ou + $cx1}] [expr {$ou + $cx2}] [expr {$oy + $cy1}] [expr {$oy + $cy2}] \
        [expr {$ou + $vx1}] [expr {$ou + $vx2}] [expr {$oy + $vy1}] [expr {$oy + $vy2}]]
}

proc plate_down {side net role u1 u2 from} {
    set y [track_y $role]
    paint_box metal4 [expr {$side * $u1}] [expr {$y - 0.3}] [expr {$side * $u2}] $from
    paint_box via3 [expr {$side * ($u1 + 0.1)}] [expr {$y - 0.16}] [expr {$side * ($u2 - 0.1)}] [expr {$y + 0.16}]
    lappend ::reach($net) [expr {$side * $u1}] [expr {$side * $u2}]
    set ::track_role($net) $role
}

set cap_base [expr {[track_y OUT] + 1.9}]
foreach side {-1 1} {
    set s [expr {$side < 0 ? "P" : "N"}]

    lassign [place_cap $side 1.0 $cap_base $cap_side] px1 px2 py1 py2 cx1 cx2 cy1 cy2
    paint_box metal3 [expr {$side * ($px1 + 2.0)}] [expr {[track_y OUT] - 0.25}] \
        [expr {$side * ($px1 + 5.0)}] $py1
    lappend reach(OUT$s) [expr {$side * ($px1 + 2.0)}] [expr {$side * ($px1 + 5.0)}]
    plate_down $side CMC CMC [expr {$cx2 - 4.0}] [expr {$cx2 - 2.0}] [expr {$cy1 + 1.0}]

    lassign [place_cap $side [expr {$px2 + $cap_gap}] $cap_base $cap_side] \
        px1 px2 py1 py2 cx1 cx2 cy1 cy2 vx1 vx2 vy1 vy2
    plate_down $side R$s R [expr {$cx2 - 4.0}] [expr {$cx2 - 2.0}] [expr {$cy1 + 1.0}]
    plate_down $side A$s A [expr {$vx1 - 0.1}] [expr {$vx2 + 0.1}] [expr {$vy1 + 1.0}]
}

# TRACK LINES
foreach net [array names reach] {
    set y [track_y $track_role($net)]
    set xs [lsort -real $reach($net)]
    set left [expr {[lindex $xs 0] - 0.3}]
    set right [expr {[lindex $xs end] + 0.3}]
    paint_box metal3 $left [expr {$y - $track_width / 2}] $right [expr {$y + $track_width / 2}]
    set track_span($net) [list $left $right $y]
}

# PORTS
set index 0
foreach port {VDD VSS OUTP OUTN VCM VCMB CMC PH1 PH1B PH2 PH2B} {
    lassign $track_span($port) left right y
    set x [expr {$left < 0 ? $left + 0.3 : $right - 0.3}]
    paint_box metal3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $port c metal3
    port make [incr index]
}

# OUTPUT
box values 0 0 0 0
select top cell
set bounds [box values]
puts [format "cmfb size %.2f x %.2f um" [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}] \
    [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]]
save $top_cell
gds write $top_cell
quit -noprompt
