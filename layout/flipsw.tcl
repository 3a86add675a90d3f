# DEVICE SIZES
# The flip switches are the input switch's cell, drawn by the same procedures.
source [file join [file dirname [info script]] bootsw.tcl]

# The output short's two nfets and two pfets are each drawn as one finger across the axis, with
# OUTP on the left strip and OUTN on the right, so that both outputs see the same diffusion and
# gate overlap. The schematic's halves are parallel, and LVS merges them into these devices.
set short_n {nfet_lvt 8 0.15}   ;# M1 and M2, 4 um each
set short_p {pfet_lvt 4 0.35}   ;# M3 and M4, 2 um each

# FLOORPLAN (um)
set centre_half 2.0        ;# half the n-well strip on the axis, keeps risers off the short's lanes
set gate_lane 0.6          ;# lanes of the short, either side of the axis
set out_lane 1.1
set vss_lane 1.6
set vdd_lane 2.1
set track_base 7.6
# The bootsw pins PH1, PH1B and PHPW are driven by PH2, PH2B and PH1 here.
set tracks {VSS VDD PH2 PH2B PH1 PH1B OUT G PW PWD P PWB CT TOP}

# DRAWING
# Magic loads any flipsw.mag it finds in the working folder and would paint over it, so the cells
# of an earlier run are removed first.
set top_cell flipsw
file delete -force {*}[glob -nocomplain *.mag *.gds]
load $top_cell
box 0 0 0 0
snap internal

foreach side {-1 1} {
    set s [expr {$side < 0 ? "P" : "N"}]
    set pins [dict create VIN [list OUT$s OUT] VOUT [list TOP$s TOP] G [list G$s G] \
        P [list P$s P] CT [list CT$s CT] PW [list PW$s PW] PWB [list PWB$s PWB] \
        PWD [list PWD$s PWD] PH1 {PH2 PH2} PH1B {PH2B PH2B} PHPW {PH1 PH1} VDD {VDD VDD} \
        VSS {VSS VSS}]
    bootsw_half $side $centre_half $pins
}

lassign [deep_nwell] outer_x outer_y

set guard_x [expr {max($row_end(P), $row_end(N)) + 1.0}]
guard_ring $guard_x [expr {-$outer_y - 1.0}] [expr {$outer_y + 0.9}]
set cap_base [expr {[track_y TOP] + 1.9}]

# OUTPUT SHORT ON THE AXIS
# Both devices sit above the tracks between the two C1, the pfet lower, and drop to their tracks
# on metal2 lanes. Each guard ring is tied on its top row, and its strips reach their lanes on
# metal1 across the ring's sides, which carry no metal.
proc lane {net role x y} {
    paint_box metal2 [expr {$x - 0.13}] [track_y $role] [expr {$x + 0.13}] [expr {$y + 0.16}]
    via2_at $x [track_y $role]
    lappend ::reach($net) $x
    set ::track_role($net) $role
}

# Places a device centred on (0, y), gate contact below. Returns the strips left to right, the
# gate contact's centre and the top row of the guard ring, relative to y.
proc centre_device {size y} {
    lassign $size kind width length
    lassign [make_device $kind $width 1 $length {topc 0 botc 1 viagl 0 viagt 100}] name geometry
    lassign [dict get $geometry bbox] bx1 by1 bx2 by2
    box [snap5 $bx1]um [snap5 [expr {$y + $by1}]]um [snap5 $bx1]um [snap5 [expr {$y + $by1}]]um
    getcell $name
    set contact [expr {[string match nfet* $kind] ? "ndiffc" : "pdiffc"}]
    set strips [lsort -real -index 0 [dict get $geometry $contact]]
    lassign [lindex [dict get $geometry polycont] 0] x1 y1 x2 y2
    set ring_top [lindex [extent [dict get $geometry metal1]] 3]
    return [list $strips [expr {($y1 + $y2) / 2.0}] [expr {$ring_top - 0.115}]]
}

proc strips_to_lanes {strips y} {
    global out_lane
    foreach strip $strips side {-1 1} {
        lassign $strip x1 y1 x2 y2
        set edge [expr {$side < 0 ? $x1 : $x2}]
        paint_box metal1 $edge [expr {$y - 0.15}] [expr {$side * ($out_lane + 0.13)}] [expr {$y + 0.15}]
        via1_at [expr {$side * $out_lane}] $y
    }
}

proc ring_to_lanes {net x y} {
    paint_box metal1 -$x [expr {$y - 0.115}] $x [expr {$y + 0.115}]
    foreach side {-1 1} {
        via1_at [expr {$side * $x}] $y
        lane $net $net [expr {$side * $x}] $y
    }
}

# pfet in its own n-well, tied to VDD. The n-well reaches 2.92 um from the pfet's centre, so it
# starts on the capacitors' base line.
set pfet_y [expr {$cap_base + 2.92}]
lassign [centre_device $short_p $pfet_y] strips gate_y ring_y
strips_to_lanes $strips $pfet_y
via1_at 0 [expr {$pfet_y + $gate_y - 0.1}]
lane PH1B PH1B 0 [expr {$pfet_y + $gate_y - 0.1}]
ring_to_lanes VDD $vdd_lane [expr {$pfet_y + $ring_y}]

# nfet, its guard ring tied to VSS. PH1 splits just above the pfet's n-well, and the nfet's gate
# via sits 0.4 um above the split.
set split_y [expr {$pfet_y + 3.2}]
set nfet_y [expr {$split_y + 4.9}]
lassign [centre_device $short_n $nfet_y] strips gate_y ring_y
strips_to_lanes $strips $nfet_y
foreach side {-1 1} {
    lane OUT[expr {$side < 0 ? "P" : "N"}] OUT [expr {$side * $out_lane}] $nfet_y
}
ring_to_lanes VSS $vss_lane [expr {$nfet_y + $ring_y}]

# PH1 leaves the nfet's gate on the axis and splits into two lanes that pass the pfet
set gate_via [expr {$nfet_y + $gate_y - 0.1}]
via1_at 0 $gate_via
paint_box metal2 -0.13 [expr {$split_y - 0.13}] 0.13 $gate_via
paint_box metal2 [expr {-$gate_lane - 0.13}] [expr {$split_y - 0.13}] [expr {$gate_lane + 0.13}] [expr {$split_y + 0.13}]
foreach side {-1 1} {
    lane PH1 PH1 [expr {$side * $gate_lane}] [expr {$split_y - 0.03}]
}

# BOOST CAPACITORS
# Each C1 sits above the tracks, flush with the guard ring's outer edge, over the gap between M8
# and M4 where its lower plate drops.
lassign [extent [dict get [lindex [make_cap $boost_cap] 1] metal3]] px1 py1 px2 py2
foreach side {-1 1} {
    set s [expr {$side < 0 ? "P" : "N"}]
    boost_cap $side [expr {$guard_x + 0.25 - ($px2 - $px1)}] $cap_base [list CT$s CT] [list PWB$s PWB]
}

track_lines
label_ports {VDD VSS TOPP TOPN OUTP OUTN PH1 PH1B PH2 PH2B PWP PWN PWBP PWBN PWDP PWDN}

write_cell $top_cell
quit -noprompt
