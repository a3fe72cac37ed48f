# pudcyc OTA layout

# Remove the last layout first, so that a failed run leaves no GDS behind
file delete ota.gds

# Device sizes as in cells/ota.spice, W and L in um. A matched pair needs
# nf (fingers of each device) in multiples of 4 for ABBA units of two
# fingers, and every other row an even nf so that its outer strips are sources.
set pair_w 42;   set pair_l 2.6; set pair_nf 4   ;# X1, X2 each, 10.5 um fingers
set load_w 150;  set load_l 1.2; set load_nf 8   ;# X3, X4 each, row as wide as the pair
set drive_w 112; set drive_l 0.5; set drive_nf 14 ;# X6, 8 um fingers
set diode_w 8;   set diode_l 2;  set diode_nf 2  ;# Xb
set tail_w 33.6; set tail_l 2;   set tail_nf 8   ;# X5, fingers near the diode's width
set sink_w 60;   set sink_l 2;   set sink_nf 12  ;# X7, row no wider than the pair
set rz_w 1.41;   set rz_l 30                     ;# Xrz
set rb_w 0.69;   set rb_l 20                     ;# Xrb
set cc_w 25;     set cc_l 25                     ;# Xcc

# Spacing of device rings and channel trunks
set row_gap 1.5
set well_gap 2.5
set trunk_gap 0.6

# Load the drawing procedures
source [file join [file dirname [info script]] draw.tcl]

# Generate the devices
set pair_fingers [expr {2 * $pair_nf + 2}]
set load_fingers [expr {2 * $load_nf + 2}]
set ring_right {guard 1 viagr 100}
set pair_box [device ota_pair sky130_fd_pr__nfet_01v8_lvt [dict merge $ring_right \
    [list w [finger_width $pair_w $pair_nf] l $pair_l nf $pair_fingers]]]
set load_box [device ota_load sky130_fd_pr__pfet_01v8 [dict merge $ring_right \
    [list w [finger_width $load_w $load_nf] l $load_l nf $load_fingers]]]
set drive_box [device ota_drive sky130_fd_pr__pfet_01v8 [dict merge $ring_right \
    [list w [finger_width $drive_w $drive_nf] l $drive_l nf $drive_nf]]]
set diode_box [device ota_diode sky130_fd_pr__nfet_01v8 [dict merge $ring_right \
    [list w [finger_width $diode_w $diode_nf] l $diode_l nf $diode_nf]]]
set tail_box [device ota_tail sky130_fd_pr__nfet_01v8 [dict merge $ring_right \
    [list w [finger_width $tail_w $tail_nf] l $tail_l nf $tail_nf]]]
set sink_box [device ota_sink sky130_fd_pr__nfet_01v8 [dict merge $ring_right \
    [list w [finger_width $sink_w $sink_nf] l $sink_l nf $sink_nf]]]
set rz_box [device ota_rz sky130_fd_pr__res_high_po_1p41 [list w $rz_w l $rz_l guard 1 viagl 100]]
set rb_box [device ota_rb sky130_fd_pr__res_high_po_0p69 [list w $rb_w l $rb_l guard 1 viagl 100]]
set cc_box [device ota_cc sky130_fd_pr__cap_mim_m3_1 [list w $cc_w l $cc_l]]
set cc_plate [layer_bbox ota_cc metal3]
set cc_top [layer_bbox ota_cc mimcap]

# List strip and gate nets of each row, left to right
proc abba {unit a b} {
    return [expr {($unit % 4 == 0 || $unit % 4 == 3) ? $a : $b}]
}

proc matched_row {nf source drain_a drain_b gate_a gate_b dummy_gate} {
    set strips [list $source]
    set gates [list [list $dummy_gate dummy]]
    for {set unit 0} {$unit < $nf} {incr unit} {
        lappend strips $source [abba $unit $drain_a $drain_b]
        lappend gates [abba $unit $gate_a $gate_b] [abba $unit $gate_a $gate_b]
    }
    lappend strips $source $source
    lappend gates [list $dummy_gate dummy]
    return [list $strips $gates]
}

proc plain_row {nf source drain gate} {
    set strips {}
    set gates {}
    for {set finger 0} {$finger < $nf} {incr finger} {
        lappend strips [expr {$finger % 2 ? $drain : $source}]
        lappend gates $gate
    }
    lappend strips [expr {$nf % 2 ? $drain : $source}]
    return [list $strips $gates]
}

# Assign the nets. X1 (inn, n1d) gates are tied above the pair and X2 (inp,
# n1) gates below it, so the two gate buses never cross.
set pair_row [matched_row $pair_nf tail n1d n1 {inn top} {inp bottom} tail]
set load_row [matched_row $load_nf vdda n1d n1 {n1d top} {n1d top} vdda]
set drive_row [plain_row $drive_nf vdda out {n1 top}]
set diode_row [plain_row $diode_nf vssa ibias {ibias top}]
set tail_row [plain_row $tail_nf vssa tail {ibias top}]
set sink_row [plain_row $sink_nf vssa out {ibias top}]

# Stack the transistor rows with their right ring sides aligned
set rows [list \
    [list ota_sink $sink_box $sink_row [finger_width $sink_w $sink_nf] $sink_l n {vssa out}] \
    [list ota_diode $diode_box $diode_row [finger_width $diode_w $diode_nf] $diode_l n {vssa ibias}] \
    [list ota_tail $tail_box $tail_row [finger_width $tail_w $tail_nf] $tail_l n {vssa tail}] \
    [list ota_pair $pair_box $pair_row [finger_width $pair_w $pair_nf] $pair_l n {vssa n1 n1d tail}] \
    [list ota_load $load_box $load_row [finger_width $load_w $load_nf] $load_l p {vdda n1 n1d}] \
    [list ota_drive $drive_box $drive_row [finger_width $drive_w $drive_nf] $drive_l p {vdda out}]]

set ring_x 0.0
set channel_x [expr {$ring_x + 2.0}]
set trunk_nets {vssa ibias tail n1d n1 out vdda}
set trunk_width {vssa 1.0 ibias 0.5 tail 0.5 n1d 0.5 n1 0.5 out 0.5 vdda 1.0}
set position $channel_x
foreach net $trunk_nets {
    set width [dict get $trunk_width $net]
    dict set trunk_x $net [expr {$position + $width / 2.0}]
    dict set trunk_y $net {}
    set position [expr {$position + $width + $trunk_gap}]
}
set channel_end $position

# Place and wire each row

load ota
set cursor 0.0
set previous n
foreach row $rows {
    lassign $row cell bbox nets finger_w length type buses
    lassign $bbox left bottom right top
    set gap [expr {$type eq "n" && $previous eq "n" ? $row_gap : $well_gap}]
    set origin_x [expr {$ring_x - $right}]
    set origin_y [expr {$cursor + $gap - $bottom}]
    set cursor [expr {$origin_y + $top}]
    set previous $type

    # Place the device
    box values [grid $origin_x]um [grid $origin_y]um [grid $origin_x]um [grid $origin_y]um
    getcell $cell child 0 0

    # Find strip and gate positions
    lassign $nets strips gates
    set fingers [llength $gates]
    set pitch [expr {$length + 0.29}]
    set first [expr {$origin_x - ($fingers - 1) * $pitch / 2.0}]
    set gate_y [expr {$finger_w / 2.0 + ($type eq "p" ? 0.32 : 0.275)}]

    # Run source and drain buses across the fingers
    set span [expr {$finger_w / 2.0 - 0.55}]
    set count [llength $buses]
    set index 0
    foreach net $buses {
        set y [expr {$count == 1 ? $origin_y : $origin_y - $span + 2.0 * $span * $index / ($count - 1)}]
        incr index
        set strip 0
        foreach strip_net $strips {
            if {$strip_net eq $net} {
                via 1 [expr {$first - $pitch / 2.0 + $strip * $pitch}] $y
            }
            incr strip
        }
        if {($type eq "n" && $net eq "vssa") || ($type eq "p" && $net eq "vdda")} {
            via 1 $ring_x $y
        }
        set end [dict get $trunk_x $net]
        rect metal2 [expr {$first - $pitch / 2.0 - 0.24}] [expr {$y - 0.24}] [expr {$end + 0.3}] [expr {$y + 0.24}]
        via 2 $end $y
        dict lappend trunk_y $net $y
    }

    # Tie gates to their buses and dummies to their outer strip
    set gate_buses {}
    set finger 0
    foreach gate $gates {
        lassign $gate net side
        set x [expr {$first + $finger * $pitch}]
        if {$side eq "dummy"} {
            set outer [expr {$finger == 0 ? $x - $pitch / 2.0 : $x + $pitch / 2.0}]
            set y [expr {$origin_y + $gate_y}]
            rect metal1 [expr {$outer - 0.115 * ($finger == 0 ? 1 : -1)}] [expr {$origin_y + $finger_w / 2.0 - 0.1}] \
                $x [expr {$y + 0.115}]
        } else {
            set y [expr {$side eq "top" ? $origin_y + $gate_y : $origin_y - $gate_y}]
            via 1 $x $y
            dict set gate_buses $side [list $net $y]
        }
        incr finger
    }
    dict for {side bus} $gate_buses {
        lassign $bus net y
        if {[dict exists $trunk_x $net]} {
            set end [dict get $trunk_x $net]
            via 2 $end $y
            dict lappend trunk_y $net $y
        } else {
            set end [expr {$ring_x + 1.0}]
            dict set port_spot $net [list $end $y metal2]
        }
        rect metal2 [expr {$first - 0.3}] [expr {$y - 0.24}] [expr {$end + 0.3}] [expr {$y + 0.24}]
    }
}
set stack_top $cursor

# Place the nulling resistor, the Miller capacitor beside it and the bias resistor below
set column_x [expr {$channel_end + 2.0}]
lassign $rz_box left bottom right top
set rz_x [expr {$column_x - $left}]
set rz_y [expr {$stack_top - $top}]
set rz_ring [expr {$rz_x + $right}]
box values [grid $rz_x]um [grid $rz_y]um [grid $rz_x]um [grid $rz_y]um
getcell ota_rz child 0 0

lassign $cc_plate left bottom right top
set cc_x [expr {$rz_ring + 2.5 - $left}]
set cc_y [expr {$stack_top - $top}]
set cc_left [expr {$cc_x + $left}]
box values [grid $cc_x]um [grid $cc_y]um [grid $cc_x]um [grid $cc_y]um
getcell ota_cc child 0 0

lassign $rb_box left bottom right top
set rb_x [expr {$cc_left - $left}]
set rb_y [expr {$cc_y + [lindex $cc_plate 1] - 2.5 - $top}]
box values [grid $rb_x]um [grid $rb_y]um [grid $rb_x]um [grid $rb_y]um
getcell ota_rb child 0 0

# Route the column over the channel on metal4
proc link {net x y} {
    global trunk_x trunk_y
    stack $x $y 4
    set end [dict get $trunk_x $net]
    via 3 $end $y
    rect metal4 [expr {$end - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    dict lappend trunk_y $net $y
}

# Pick the height nearest to y, within low and high, that keeps clear of the taken heights
proc clear_of {taken y low high} {
    for {set step 0} {$step < 400} {incr step} {
        set candidate [expr {$y + ($step % 2 ? 1 : -1) * 0.25 * (($step + 1) / 2)}]
        if {$candidate < $low || $candidate > $high} {
            continue
        }
        set free 1
        foreach other $taken {
            if {abs($candidate - $other) < 1.5} {
                set free 0
            }
        }
        if {$free} {
            return $candidate
        }
    }
    error "no free height for a metal4 link near $y"
}

set rz_end [expr {[lindex [layer_bbox ota_rz xpolycontact] 3] - 0.6}]
set rb_end [expr {[lindex [layer_bbox ota_rb xpolycontact] 3] - 0.6}]
set n1_y [expr {$rz_y - $rz_end}]
set nc_y [expr {$rz_y + $rz_end}]
set rz_ground_y [expr {$n1_y + 2.0}]
load ota
link n1 $rz_x $n1_y
link vssa [expr {$rz_x + [lindex $rz_box 0]}] $rz_ground_y
link ibias $rb_x [expr {$rb_y - $rb_end}]
link vssa [expr {$rb_x + [lindex $rb_box 0]}] $rb_y

# Join the top plate to the nulling resistor, and the bottom plate to out
# through a metal3 tab at a height that clears the resistor's links.
stack $rz_x $nc_y 4
rect metal4 [expr {$rz_x - 0.2}] [expr {$nc_y - 0.2}] [expr {$cc_x + [lindex $cc_top 0] + 1.0}] [expr {$nc_y + 0.2}]
set out_y [clear_of [list $n1_y $nc_y $rz_ground_y] $cc_y \
    [expr {$cc_y + [lindex $cc_plate 1] + 1.0}] [expr {$cc_y + [lindex $cc_plate 3] - 1.0}]]
rect metal3 [expr {$cc_left - 1.2}] [expr {$out_y - 0.3}] [expr {$cc_left + 0.1}] [expr {$out_y + 0.3}]
via 3 [expr {$cc_left - 0.8}] $out_y
set end [dict get $trunk_x out]
via 3 $end $out_y
rect metal4 [expr {$end - 0.2}] [expr {$out_y - 0.2}] [expr {$cc_left - 0.6}] [expr {$out_y + 0.2}]
dict lappend trunk_y out $out_y

# Draw the channel trunks
foreach net $trunk_nets {
    set x [dict get $trunk_x $net]
    set half [expr {[dict get $trunk_width $net] / 2.0}]
    set ys [lsort -real [dict get $trunk_y $net]]
    rect metal3 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.5}] [expr {$x + $half}] [expr {[lindex $ys end] + 0.5}]
    dict set port_spot $net [list $x [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}] metal3]
}
dict set port_spot nbias [list $rb_x [expr {$rb_y + $rb_end}] metal1]
dict set port_spot nc [list [expr {$rz_x + 1.0}] $nc_y metal4]

# Label the ports in schematic order, then the inner nets
foreach net {inp inn out ibias nbias vdda vssa n1 n1d tail nc} {
    lassign [dict get $port_spot $net] x y layer
    centred_box $x $y 0.2
    label $net c $layer
    if {$net in {inp inn out ibias nbias vdda vssa}} {
        port make
    }
}

# Write the layout
select top cell
gds write ota
quit -noprompt
