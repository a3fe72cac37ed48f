# pudcyc reference ladder layout

# Remove the last layout first, so that a failed run leaves no GDS behind
file delete ref_ladder.gds

# Device sizes as in cells/ref_ladder.spice, W and L in um
set res_w 1.41;   set res_l 85.5   ;# eight segments and two dummies in one ring
set cap_w 15.65;  set cap_l 15.65  ;# one decoupling capacitor on each tap

# Spacing between the two capacitor plates and below them
set plate_gap 1.2
set bar_height 0.9

# Load the drawing procedures
source [file join [file dirname [info script]] draw.tcl]

# Generate the devices
set strips 10
device ref_ladder_res sky130_fd_pr__res_high_po_1p41 [list w $res_w l $res_l nx $strips guard 1 viagt 100]
device ref_ladder_cap sky130_fd_pr__cap_mim_m3_1 [list w $cap_w l $cap_l]
set heads [layer_bbox ref_ladder_res xpolycontact]
set ring [layer_bbox ref_ladder_res psubdiff]
set plate [layer_bbox ref_ladder_cap metal3]
set top_plate [layer_bbox ref_ladder_cap mimcap]

# Find the strip centres and the contact heads, left to right
set first_x [expr {[lindex $heads 0] + $res_w / 2.0}]
set pitch [expr {([lindex $heads 2] - [lindex $heads 0] - $res_w) / ($strips - 1)}]
# The generator starts each contact head 0.08 inside half the drawn l
set head_inner [expr {$res_l / 2.0 - 0.08}]
set head_outer [lindex $heads 3]
set head_y [expr {($head_inner + $head_outer) / 2.0}]
proc strip_x {index} {
    global first_x pitch
    return [expr {$first_x + $index * $pitch}]
}

# Place the resistor array on the origin
load ref_ladder
box values 0 0 0 0
getcell ref_ladder_res child 0 0

# Join the heads into a serpentine. Strip 0 is the dummy on vrefn, strips 1
# to 8 are the segments from vrefn up, and strip 9 is the dummy on vrefp.
proc join_heads {side left right} {
    global res_w head_inner head_outer
    set sign [expr {$side eq "top" ? 1 : -1}]
    rect metal1 [expr {[strip_x $left] - $res_w / 2.0 + 0.05}] [expr {$sign * ($head_inner + 0.03)}] \
        [expr {[strip_x $right] + $res_w / 2.0 - 0.05}] [expr {$sign * ($head_outer - 0.03)}]
}
foreach pair {{0 1} {2 3} {4 5} {6 7} {8 9}} {
    join_heads bottom {*}$pair
}
foreach pair {{1 2} {3 4} {5 6} {7 8}} {
    join_heads top {*}$pair
}

# Short each dummy end to end with a metal2 strap, which also carries its reference
foreach {index net} {0 vrefn 9 vrefp} {
    set x [strip_x $index]
    via 1 $x $head_y
    via 1 $x [expr {-$head_y}]
    rect metal2 [expr {$x - 0.3}] [expr {-$head_y - 0.3}] [expr {$x + 0.3}] [expr {$head_y + 0.3}]
    dict set port_spot $net [list $x [expr {-$head_y}] metal2]
}

# Place the capacitors above the ring, mirrored about the centre line, so that
# each bottom-plate contact strip is at the outer edge
lassign $plate plate_left plate_bottom plate_right plate_top
set ring_top [lindex $ring 3]
set plate_y [expr {$ring_top + 0.8 + $bar_height - 0.3 - $plate_bottom}]
set cap_x [expr {$plate_gap / 2.0 + $plate_right}]
box values [grid $cap_x]um [grid $plate_y]um [grid $cap_x]um [grid $plate_y]um
getcell ref_ladder_cap child 0 0
set right_bbox [lmap value [select bbox] {expr {$value * 0.005}}]
getcell ref_ladder_cap child 0 0

# Flip the left capacitor, then move it onto the mirror image of the right
# one, because Magic's flip also moves the instance
sideways
set flipped [lmap value [select bbox] {expr {$value * 0.005}}]
move w [grid [expr {[lindex $flipped 2] + [lindex $right_bbox 0]}]]um
move n [grid [expr {[lindex $right_bbox 1] - [lindex $flipped 1]}]]um
select clear

# Bring each tap up to the top plate of its capacitor on metal4
set top_plate_bottom [expr {$plate_y + [lindex $top_plate 1]}]
foreach {left net} {3 vthn 5 vthp} {
    set x [expr {([strip_x $left] + [strip_x [expr {$left + 1}]]) / 2.0}]
    stack $x $head_y 4
    rect metal4 [expr {$x - 0.3}] [expr {$head_y - 0.3}] [expr {$x + 0.3}] [expr {$top_plate_bottom + 2.0}]
    dict set port_spot $net [list $x [expr {$ring_top + 0.5}] metal4]
}

# Tie the ring's top side to a metal3 bar that joins both bottom plates
set bar_bottom [expr {$ring_top + 0.8}]
set bar_top [expr {$bar_bottom + $bar_height}]
rect metal3 [expr {-$cap_x - $plate_right}] $bar_bottom [expr {$cap_x + $plate_right}] $bar_top
set tie_y [expr {$bar_bottom + 0.35}]
foreach x [list [expr {-[strip_x 7]}] 0 [strip_x 7]] {
    rect metal1 [expr {$x - 0.3}] [expr {$ring_top - 0.2}] [expr {$x + 0.3}] [expr {$tie_y + 0.3}]
    stack $x $tie_y 3
}
dict set port_spot vssa [list 0 [expr {($bar_bottom + $bar_top) / 2.0}] metal3]

# Label the ports in schematic order
foreach net {vrefp vrefn vthp vthn vssa} {
    lassign [dict get $port_spot $net] x y layer
    centred_box $x $y 0.2
    label $net c $layer
    port make
}

# Write the layout
select top cell
gds write ref_ladder
quit -noprompt
