# DEVICE SIZES
# Kind, width of one finger (um), finger count and length (um), as the kit's generators take them.
# The schematic gives the total width, so M1 (W=10, nf=2) is 5 um by 2.
set sizes {
    m1  {nfet 5 2 0.15}
    m2  {nfet 2 1 0.15}
    m3  {nfet 1 1 0.15}
    m4  {pfet 5 1 0.25}
    m5  {nfet 4 1 0.15}
    m6  {nfet 4 1 0.15}
    m7  {pfet 6 1 0.15}
    m8  {pfet 1 1 0.15}
    m9  {nfet 1 1 0.15}
    m10 {nfet 1 1 0.15}
    m11 {nfet 4 1 0.15}
    m12 {nfet 4 1 0.15}
    m13 {nfet 4 1 0.15}
}
set boost_cap 28.0         ;# C1, square side

# FLOORPLAN (um)
set device_gap 0.8         ;# between guard rings, room for one bulk riser
set hole_margin 0.6        ;# guard ring to n-well inside the deep n-well
set strip_width 1.4        ;# n-well between isolated p-wells
set ring_inside 1.2        ;# n-well ring inside the deep n-well edge
set ring_outside 0.5       ;# n-well ring outside the deep n-well edge
set hole_half_height 3.9
set track_pitch 1.0
set track_width 0.5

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
# Every riser is a metal2 line from a via1 up to its net's metal3 track. The calling script sets
# tracks (the roles from the bottom up) and track_base.
proc track_y {role} {
    global tracks track_base track_pitch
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

# A kind is nfet or pfet, with _lvt for the low-threshold devices. Options replace the defaults
# below, which give a guard ring tied on metal1 on its left side.
proc make_device {kind width fingers length {options {}}} {
    global cell_cache top_cell
    set key $kind/$width/$fingers/$length/$options
    if {[info exists cell_cache($key)]} {
        return $cell_cache($key)
    }
    regexp {^([np]fet)(_lvt)?$} $kind -> type flavour
    set params [dict merge [dict create w $width l $length nf $fingers guard 1 topc 1 botc 0 \
        viagl 100 viagr 0 viagt 0 viagb 0] $options]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8${flavour} {*}$params]
    load $name
    save $name
    load $top_cell
    set cell_cache($key) [list $name [read_cell $name]]
    return $cell_cache($key)
}

# Places a device with its origin at (side * u, 0), mirrored on the P side, and brings the strips,
# the gate and the guard ring up to their tracks. Strips alternate between the two nets of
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
    set contact [expr {[string match nfet* $kind] ? "ndiffc" : "pdiffc"}]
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
    set top_y ""
    set bottom_y ""
    foreach contact [dict get $geometry polycont] {
        lassign $contact x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2.0}]
        set bar_left [expr {$x0 + $side * ($x1 - 0.06)}]
        set bar_right [expr {$x0 + $side * ($gate_x + 0.13)}]
        paint_box metal1 $bar_left [expr {$y1 - 0.03}] $bar_right [expr {$y2 + 0.03}]
        if {$yc > 0} {
            set top_y $yc
        } else {
            set bottom_y $yc
        }
    }
    if {$bottom_y ne ""} {
        set link_x [expr {$x0 + $side * $gate_x}]
        paint_box metal1 [expr {$link_x - 0.13}] $bottom_y [expr {$link_x + 0.13}] $top_y
    }
    lassign $gate net role
    riser $net $role [expr {$x0 + $side * $gate_x}] $top_y

    # guard ring, tied on its left side
    set ring_x [expr {$x0 + $side * $bx1}]
    riser [lindex $bulk 0] [lindex $bulk 1] $ring_x [expr {$by2 - 0.45}]
}

# Places devices left to right from u and returns the u after the last one.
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

# BOOTSTRAPPED SWITCH
# One switch from u outwards: its three isolated p-wells, the substrate devices beyond the deep
# n-well (extra ones after them) and the pfets. Pins map each port of bootsw to {net role}.
# Records the p-well holes, the deep n-well's edge, the gap for C1's lower plate and the row's end.
proc bootsw_half {side u pins {extra {}}} {
    global hole_margin strip_width ring_inside ring_outside hole deep_end c1_tap row_end
    set s [expr {$side < 0 ? "P" : "N"}]
    foreach pin {VIN VOUT G P CT PW PWB PWD PH1 PH1B PHPW VDD VSS} {
        set $pin [dict get $pins $pin]
    }

    # isolated p-wells, from the axis outwards
    foreach {well list} [list \
        PWD [list [list m11 [list $G $PWD] $VDD $PWD]] \
        PWB [list [list m6 [list $VIN $PWB] $G $PWB] [list m13 [list $VIN $PWB] $PH1 $PWB] \
                 [list m9 [list $P $PWB] $G $PWB] [list m10 [list $P $PWB] $PH1 $PWB]] \
        PW  [list [list m2 [list $VIN $PW] $G $PW] [list m1 [list $VIN $VOUT] $G $PW]]] {
        set start $u
        set u [device_row $side [expr {$start + $hole_margin}] $list]
        set end [expr {$u + $hole_margin}]
        set hole($well$s) [list $start $end]
        set u [expr {$end + $strip_width}]
    }
    set hole_end [expr {$u - $strip_width}]
    set deep_end($s) [expr {$hole_end + $ring_inside}]

    # substrate devices beyond the deep n-well
    set u [expr {$deep_end($s) + $ring_outside + 1.0}]
    set u [device_row $side $u [concat [list \
        [list m3 [list $PW $VSS] $PHPW $VSS] \
        [list m5 [list $PWB $VSS] $PH1B $VSS] \
        [list m12 [list $PWD $VSS] $PH1B $VSS]] $extra]]

    # pfets: M8 in a VDD n-well, M4 and M7 in one n-well on CT
    set u [expr {max($u + 2.0, $deep_end($s) + 5.5)}]
    set u [device_row $side $u [list [list m8 [list $P $VDD] $PH1 $VDD]]]
    set c1_tap($s) [expr {$u + 1.1}]
    set u [expr {$u + 2.2}]
    set well_start $u
    set u [device_row $side $u [list \
        [list m4 [list $VDD $CT] $G $CT] \
        [list m7 [list $G $CT] $P $CT]]]
    paint_box nwell [expr {$side * ($well_start - 0.3)}] -4.6 [expr {$side * ($u + 0.3)}] 4.6
    set row_end($s) $u
}

# DEEP N-WELL WITH ITS N-WELL RING AND STRIPS
# One deep n-well holds every p-well of both halves. It is filled with n-well and the p-wells are
# cut back out. Returns the outer edge of the ring.
proc deep_nwell {} {
    global deep_end hole hole_half_height ring_inside ring_outside
    set deep_x $deep_end(N)
    set deep_y [expr {$hole_half_height + $ring_inside}]
    paint_box dnwell -$deep_x -$deep_y $deep_x $deep_y
    set outer_x [expr {$deep_x + $ring_outside}]
    set outer_y [expr {$deep_y + $ring_outside}]
    paint_box nwell -$outer_x -$outer_y $outer_x $outer_y
    foreach name [array names hole] {
        lassign $hole($name) start end
        set side [expr {[string index $name end] eq "P" ? -1 : 1}]
        paint_box pwell [expr {$side * $start}] -$hole_half_height [expr {$side * $end}] $hole_half_height
    }
    tap_strip n -$deep_x [expr {$outer_y - 0.75}] $deep_x [expr {$outer_y - 0.75}]
    foreach side {-1 1} {
        riser VDD VDD [expr {$side * ($deep_x - 0.2)}] [expr {$outer_y - 0.75}]
    }
    return [list $outer_x $outer_y]
}

# SUBSTRATE GUARD RING
proc guard_ring {half_width low high} {
    foreach {x1 y1 x2 y2} [list \
        -$half_width $low $half_width $low \
        -$half_width $high $half_width $high \
        -$half_width $low -$half_width $high \
        $half_width $low $half_width $high] {
        if {$y1 == $y2} {
            tap_strip p [expr {$x1 - 0.25}] $y1 [expr {$x2 + 0.25}] $y2
        } else {
            tap_strip p $x1 [expr {$y1 - 0.25}] $x2 [expr {$y2 + 0.25}]
        }
    }
    foreach side {-1 1} {
        riser VSS VSS [expr {$side * ($half_width - 0.5)}] $high
    }
}

# CAPACITORS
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

# Places a capacitor with its metal3 plate from u outwards and from y up. Returns the plate and
# the MIM layer, each as u1 u2 y1 y2.
proc place_cap {side u y size} {
    lassign [make_cap $size] name geometry
    lassign [dict get $geometry bbox] bx1 by1 bx2 by2
    lassign [extent [dict get $geometry metal3]] px1 py1 px2 py2
    lassign [extent [dict get $geometry mimcap]] cx1 cy1 cx2 cy2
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
        [expr {$ou + $cx1}] [expr {$ou + $cx2}] [expr {$oy + $cy1}] [expr {$oy + $cy2}]]
}

proc plate_down {side net role u1 u2 from} {
    set y [track_y $role]
    paint_box metal4 [expr {$side * $u1}] [expr {$y - 0.3}] [expr {$side * $u2}] $from
    paint_box via3 [expr {$side * ($u1 + 0.1)}] [expr {$y - 0.16}] [expr {$side * ($u2 - 0.1)}] [expr {$y + 0.16}]
    lappend ::reach($net) [expr {$side * $u1}] [expr {$side * $u2}]
}

# Boost capacitor C1 with its plate from u outwards and from y up. The top plate comes down on
# metal4 to the CT track, and the lower plate drops to the PWB track on metal2 in the gap between
# M8 and M4, where no other riser runs.
proc boost_cap {side u y ct pwb} {
    global boost_cap c1_tap
    set s [expr {$side < 0 ? "P" : "N"}]
    lassign [place_cap $side $u $y $boost_cap] px1 px2 py1 py2 cx1 cx2 cy1 cy2
    plate_down $side {*}$ct [expr {$cx2 - 4.0}] [expr {$cx2 - 2.0}] [expr {$cy1 + 1.0}]
    set tap $c1_tap($s)
    if {$tap < $px1 + 1.0 || $tap > $px2 - 1.0} {
        error "C1 does not cover the gap between M8 and M4"
    }
    lassign $pwb net role
    paint_box metal3 [expr {$side * ($tap - 0.3)}] [expr {$py1 - 0.8}] [expr {$side * ($tap + 0.3)}] $py1
    via2_at [expr {$side * $tap}] [expr {$py1 - 0.45}]
    paint_box metal2 [expr {$side * ($tap - 0.14)}] [track_y $role] [expr {$side * ($tap + 0.14)}] [expr {$py1 - 0.45}]
    via2_at [expr {$side * $tap}] [track_y $role]
    lappend ::reach($net) [expr {$side * $tap}]
    return [list $px1 $px2 $py1 $py2]
}

# TRACK LINES
proc track_lines {} {
    global reach track_role track_width track_span
    foreach net [array names reach] {
        set y [track_y $track_role($net)]
        set xs [lsort -real $reach($net)]
        set left [expr {[lindex $xs 0] - 0.3}]
        set right [expr {[lindex $xs end] + 0.3}]
        paint_box metal3 $left [expr {$y - $track_width / 2}] $right [expr {$y + $track_width / 2}]
        set track_span($net) [list $left $right $y]
    }
}

# PORTS
# Each port is labelled on its track's outer end.
proc label_ports {ports} {
    global track_span
    set index 0
    foreach port $ports {
        lassign $track_span($port) left right y
        set x [expr {$left < 0 ? $left + 0.3 : $right - 0.3}]
        paint_box metal3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $port c metal3
        port make [incr index]
    }
}

# P-WELL DIODES AND OUTPUT
# Area and perimeter of each isolated p-well, for the pw2dn diodes one level up.
proc write_cell {top_cell} {
    global hole hole_half_height
    foreach name [lsort [array names hole]] {
        lassign $hole($name) start end
        set width [expr {$end - $start}]
        set height [expr {2.0 * $hole_half_height}]
        puts [format "pw2dn %s area=%.2f perim=%.2f" $name [expr {$width * $height}] [expr {2.0 * ($width + $height)}]]
    }
    box values 0 0 0 0
    select top cell
    set bounds [box values]
    puts [format "%s size %.2f x %.2f um" $top_cell [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}] \
        [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]]
    save $top_cell
    gds write $top_cell
}
