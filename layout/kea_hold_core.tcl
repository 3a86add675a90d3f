# DEVICE SIZES
# The input switches' devices and C1 are in bootsw.tcl, which the flip switches share.
source [file join [file dirname [info script]] bootsw.tcl]
lappend sizes bp {nfet 5 2 0.15}
set sample_cap 22.4        ;# Cs, 1 pF

# FLOORPLAN (um)
set track_base 7.6
set tracks {VSS VDD PH1 PH1B PHPW PH1E VBP IN G PW PWD P PWB CT BOT TOP}

# DRAWING
# Magic loads any kea_hold_core.mag it finds in the working folder and would paint over it, so
# the cells of an earlier run are removed first. Other blocks' GDS in the same folder are kept.
set top_cell kea_hold_core
file delete -force {*}[glob -nocomplain *.mag] $top_cell.gds
load $top_cell
box 0 0 0 0
snap internal

foreach side {-1 1} {
    set s [expr {$side < 0 ? "P" : "N"}]
    set pins [dict create VIN [list IN$s IN] VOUT [list TOP$s TOP] G [list G$s G] P [list P$s P] \
        CT [list CT$s CT] PW [list PW$s PW] PWB [list PWB$s PWB] PWD [list PWD$s PWD] \
        PH1 {PH1 PH1} PH1B {PH1B PH1B} PHPW {PHPW PHPW} VDD {VDD VDD} VSS {VSS VSS}]
    bootsw_half $side [expr {$strip_width / 2.0}] $pins \
        [list [list bp [list {VBP VBP} [list BOT$s BOT]] {PH1E PH1E} {VSS VSS}]]
}

lassign [deep_nwell] outer_x outer_y
guard_ring [expr {max($row_end(P), $row_end(N)) + 1.0}] [expr {-$outer_y - 1.0}] [expr {$outer_y + 0.9}]

# SAMPLING AND BOOST CAPACITORS
# Both rows of plates sit above the tracks. Cs reaches the top track on its own metal3 plate and
# its top plate comes down on metal4 to a via3 on the BOT track.
set cap_base [expr {[track_y TOP] + 1.9}]
foreach side {-1 1} {
    set s [expr {$side < 0 ? "P" : "N"}]

    lassign [place_cap $side 1.0 $cap_base $sample_cap] px1 px2 py1 py2 cx1 cx2 cy1 cy2
    paint_box metal3 [expr {$side * ($px1 + 4.0)}] [expr {[track_y TOP] - 0.25}] \
        [expr {$side * ($px1 + 8.0)}] $py1
    lappend reach(TOP$s) [expr {$side * ($px1 + 4.0)}] [expr {$side * ($px1 + 8.0)}]
    plate_down $side BOT$s BOT [expr {$cx2 - 4.0}] [expr {$cx2 - 2.0}] [expr {$cy1 + 1.0}]

    boost_cap $side [expr {$px2 + 1.5}] $cap_base [list CT$s CT] [list PWB$s PWB]
}

track_lines

# PORTS
# PH1EB reaches no device in the core. Its pin is a lone metal3 pad on the axis.
paint_box metal3 -0.5 [expr {[track_y TOP] - 0.4}] 0.5 [expr {[track_y TOP] + 0.4}]
set track_span(PH1EB) [list -0.3 0.3 [track_y TOP]]
label_ports {VDD VSS INP INN TOPP TOPN BOTP BOTN VBP PWP PWN PWBP PWBN PWDP PWDN
             PH1 PH1B PH1E PH1EB PHPW}

write_cell $top_cell
quit -noprompt
