# pudcyc comparator layout

# Remove the last layout first, so that a failed run leaves no GDS behind
file delete comparator.gds

# Rows of devices alternate with routing channels. Gates leave each device
# downwards and strips upwards as metal1 stubs, which land on metal2 tracks,
# and metal3 spines join a net's tracks. A decision node of this latch
# carries about 15 fF, and 1 fF of imbalance moves the threshold by about
# 1 mV at the input, so every mirrored pair of nets is drawn as mirror images.

# Size the channels
set track_pitch 0.56
set track_clear 0.6
set device_gap  0.7
set centre_x    20.0
set first_y     1.0

# Size the load resistors, twelve strips a side in ABBA order between two dummies
set strip_l     16.84
set strip_pitch 0.83
set strips      24

# Place the spines (x in um) mirrored about the centre line. Each decision
# node has one spine on each side, so that each of its tracks can share its
# height with its mirror image, and a metal4 bridge joins the two.
array set spine_x {
    strobe 20.0 dec_p {19.2 22.4} dec_n {17.6 20.8} int_p 18.4 int_n 21.6
    flag_p 16.8 flag_n 23.2 drive_p 16.0 drive_n 24.0 hold_p 15.2 hold_n 24.8
    tail 12.0 drain_p 13.2 drain_n 26.8 out 28.0 vdda 38.4 vssa 39.2
}

# Load the drawing procedures
source [file join [file dirname [info script]] draw.tcl]

proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

# Rows, bottom to top, each with the number of leading devices that are
# centred. Each transistor is: cell, type (n, p or lvt), finger w, l, strip
# nets left to right, gate nets left to right. The input pair is one ABBA row
# of 4 um fingers between dummies. The latch and logic rows are mirrored
# about the centre line, with every decision-node gate on its own node's
# side. The clock device is drawn as two halves, because the generator
# staggers the gate contacts of short fingers.
set rows [list \
    [list 1 \
        {comparator_pair lvt 4 1 {tail tail drain_p tail drain_n tail drain_n tail drain_p tail tail} \
            {tail inp inp inn inn inn inn inp inp tail}} \
        {comparator_tail n 6 2 {vssa tail} {nbias}}] \
    [list 6 \
        {comparator_crossnp n 1 0.15 {dec_p int_p} {dec_n}} \
        {comparator_latchp n 2 1 {int_p latch_tail} {drain_p}} \
        {comparator_clockp n 1 0.15 {vssa latch_tail} {strobe}} \
        {comparator_clockn n 1 0.15 {latch_tail vssa} {strobe}} \
        {comparator_latchn n 2 1 {latch_tail int_n} {drain_n}} \
        {comparator_crossnn n 1 0.15 {int_n dec_n} {dec_p}}] \
    [list 6 \
        {comparator_resetip p 0.42 0.15 {vdda int_p} {strobe}} \
        {comparator_resetdp p 1 0.15 {vdda dec_p} {strobe}} \
        {comparator_crosspp p 1 0.15 {vdda dec_p} {dec_n}} \
        {comparator_crosspn p 1 0.15 {dec_n vdda} {dec_p}} \
        {comparator_resetdn p 1 0.15 {dec_n vdda} {strobe}} \
        {comparator_resetin p 0.42 0.15 {int_n vdda} {strobe}}] \
    [list 10 \
        {comparator_holdnp2 n 0.42 0.15 {vssa stack_p} {hold_n}} \
        {comparator_holdnp1 n 0.42 0.15 {stack_p hold_p} {drive_n}} \
        {comparator_drivenp1 n 0.42 0.15 {drive_p gate_p} {flag_p}} \
        {comparator_drivenn2 n 0.42 0.15 {vssa gate_n} {dec_p}} \
        {comparator_flagnp n 0.42 0.15 {vssa flag_p} {dec_p}} \
        {comparator_flagnn n 0.42 0.15 {flag_n vssa} {dec_n}} \
        {comparator_drivenp2 n 0.42 0.15 {gate_p vssa} {dec_n}} \
        {comparator_drivenn1 n 0.42 0.15 {gate_n drive_n} {flag_n}} \
        {comparator_holdnn1 n 0.42 0.15 {hold_n stack_n} {drive_p}} \
        {comparator_holdnn2 n 0.42 0.15 {stack_n vssa} {hold_p}} \
        {comparator_outn n 0.5 0.15 {vssa out} {hold_n}}] \
    [list 10 \
        {comparator_holdpp2 p 0.42 0.15 {vdda hold_p} {hold_n}} \
        {comparator_holdpp1 p 0.42 0.15 {hold_p vdda} {drive_n}} \
        {comparator_drivepp1 p 0.42 0.15 {vdda drive_p} {flag_p}} \
        {comparator_drivepn2 p 0.42 0.15 {drive_n vdda} {dec_p}} \
        {comparator_flagpp p 0.42 0.15 {vdda flag_p} {dec_p}} \
        {comparator_flagpn p 0.42 0.15 {flag_n vdda} {dec_n}} \
        {comparator_drivepp2 p 0.42 0.15 {vdda drive_p} {dec_n}} \
        {comparator_drivepn1 p 0.42 0.15 {drive_n vdda} {flag_n}} \
        {comparator_holdpn1 p 0.42 0.15 {vdda hold_n} {drive_p}} \
        {comparator_holdpn2 p 0.42 0.15 {hold_n vdda} {hold_p}} \
        {comparator_outp p 1 0.15 {vdda out} {hold_n}}]]

# Name the mirror image of a net
proc mirror {net} {
    if {[string match *_p $net]} {
        return [string range $net 0 end-2]_n
    } elseif {[string match *_n $net]} {
        return [string range $net 0 end-2]_p
    }
    return [string map {inp inn inn inp} $net]
}

# Pick the spines that a track joins: the one on the side of its pins, or
# both where its pins lie on both sides
proc track_spines {net xs} {
    global spine_x centre_x
    if {![info exists spine_x($net)]} {
        return {}
    }
    set spines $spine_x($net)
    if {[llength $spines] == 1} {
        return $spines
    }
    set chosen {}
    if {[tcl::mathfunc::min {*}$xs] < $centre_x} {
        lappend chosen [lindex $spines 0]
    }
    if {[tcl::mathfunc::max {*}$xs] > $centre_x} {
        lappend chosen [lindex $spines 1]
    }
    return $chosen
}

# Place one row's devices from the left edge, and list the stubs with
# heights above the row's bottom; place them only when asked
proc lay_row {row left bottom draw} {
    global device_gap centre_x
    set generators {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 lvt sky130_fd_pr__nfet_01v8_lvt}
    set stubs {}
    set well {}
    set x $left
    set top $bottom
    foreach entry $row {
        lassign $entry cell type w l strips gates

        # Put the ring tap on the outer side, so that mirrored devices stay mirrored
        set ring [device ${cell}_size [dict get $generators $type] \
            [list w $w l $l nf [llength $gates] topc 0 botc 1 guard 1 viagr 100]]
        lassign $ring ring_left ring_bottom ring_right ring_top
        set outer [expr {$x + ($ring_right - $ring_left) / 2.0 < $centre_x - 0.01 ? "left" : "right"}]
        set tap [expr {$outer eq "left" ? "viagl" : "viagr"}]
        set cell [expr {$draw ? $cell : "${cell}_plan"}]
        device $cell [dict get $generators $type] \
            [list w $w l $l nf [llength $gates] topc 0 botc 1 guard 1 $tap 100]
        set origin_x [expr {$x - $ring_left}]
        set origin_y [expr {$bottom - $ring_bottom}]
        set diff [layer_bbox $cell [expr {$type eq "p" ? "pdiffusion" : "ndiffusion"}]]
        if {$type eq "p"} {
            lassign [layer_bbox $cell nwell] well_left well_bottom well_right well_top
            lappend well [list [expr {$origin_x + $well_left}] [expr {$origin_y + $well_bottom}] \
                [expr {$origin_x + $well_right}] [expr {$origin_y + $well_top}]]
        }
        load comparator
        if {$draw} {
            place $cell $origin_x $origin_y
        }

        # Strips and the ring tap leave upward, gates downward
        set pitch [expr {$l + 0.29}]
        set first [expr {$origin_x + [lindex $diff 0] + 0.145}]
        set strip_y [expr {$origin_y + [lindex $diff 3] - 0.1}]
        set gate_y [expr {$origin_y + [lindex $diff 1] - ($type eq "p" ? 0.32 : 0.275)}]
        set index 0
        foreach net $strips {
            lappend stubs [list $net [expr {$first + $index * $pitch}] $strip_y up]
            incr index
        }
        set index 0
        foreach net $gates {
            lappend stubs [list $net [expr {$first + ($index + 0.5) * $pitch}] $gate_y down]
            incr index
        }
        lappend stubs [list [expr {$type eq "p" ? "vdda" : "vssa"}] \
            [expr {$origin_x + ($outer eq "left" ? $ring_left : $ring_right)}] \
            [expr {$origin_y + ($ring_bottom + $ring_top) / 2.0}] up]
        set x [expr {$x + $ring_right - $ring_left + $device_gap}]
        set top [expr {max($top, $origin_y + $ring_top)}]
    }

    # Join the PMOS wells into one, as the rings sit closer than the well spacing
    if {$draw && [llength $well]} {
        set well_left [tcl::mathfunc::min {*}[lmap item $well {lindex $item 0}]]
        set well_bottom [tcl::mathfunc::min {*}[lmap item $well {lindex $item 1}]]
        set well_right [tcl::mathfunc::max {*}[lmap item $well {lindex $item 2}]]
        set well_top [tcl::mathfunc::max {*}[lmap item $well {lindex $item 3}]]
        rect nwell $well_left $well_bottom $well_right $well_top
    }
    return [list $top $stubs]
}

# Find the left edge that centres a row's leading devices
proc row_left {row centred} {
    global device_gap centre_x
    set width 0.0
    set index 0
    foreach entry $row {
        if {$index == $centred} {
            break
        }
        lassign $entry cell type w l strips gates
        set generators {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 lvt sky130_fd_pr__nfet_01v8_lvt}
        lassign [device ${cell}_size [dict get $generators $type] \
            [list w $w l $l nf [llength $gates] topc 0 botc 1 guard 1 viagr 100]] left bottom right top
        set width [expr {$width + $right - $left + $device_gap}]
        incr index
    }
    return [expr {$centre_x - ($width - $device_gap) / 2.0}]
}

# Give the tracks of one side of a channel their heights. Mirrored pairs go
# first, sharing one height where their spans allow and taking two
# neighbouring heights where they cross; every other net takes its own.
proc pack_tracks {stubs side} {
    set spans {}
    foreach item $stubs {
        lassign $item net x y item_side
        if {$item_side eq $side} {
            dict lappend spans $net $x
        }
    }
    dict for {net xs} $spans {
        set xs [concat $xs [track_spines $net $xs]]
        dict set spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set done {}
    set shared {}
    set single {}
    foreach net [dict keys $spans] {
        if {$net in $done} {
            continue
        }
        set partner [mirror $net]
        lappend done $net $partner
        if {$partner ne $net && [dict exists $spans $partner]} {
            lassign [dict get $spans $net] a1 a2
            lassign [dict get $spans $partner] b1 b2
            if {$a2 + 0.6 < $b1 || $b2 + 0.6 < $a1} {
                lappend shared [list $net $partner]
            } else {
                lappend single $net $partner
            }
        } else {
            lappend single $net
        }
    }
    return [concat $shared [lmap net $single {list $net}]]
}

# Draw one side's stubs onto their tracks
proc land {stubs side heights} {
    global track_points
    foreach item $stubs {
        lassign $item net x y item_side
        if {$item_side ne $side} {
            continue
        }
        set track_y [dict get $heights $net]
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $track_y
        via1 $x $track_y
        dict lappend track_points "$net $track_y" $x
    }
}

# Stack the packed rows from low upward and return the heights and the top
proc heights {order low} {
    global track_pitch
    set heights {}
    set y $low
    foreach group $order {
        foreach net $group {
            dict set heights $net $y
        }
        set y [expr {$y + $track_pitch}]
    }
    return [list $heights $y]
}

load comparator
set track_points {}
set spine_points {}

# Place the load resistors: strips 1 to 24 are active, 0 and 25 dummies
set resistor_ring [device comparator_loads sky130_fd_pr__res_high_po_0p35 \
    [list w 0.35 l $strip_l nx [expr {$strips + 2}] guard 1 viagl 100 viagr 100]]
lassign $resistor_ring ring_left ring_bottom ring_right ring_top
set resistor_x [expr {$centre_x - 6.0 - ($ring_left + $ring_right) / 2.0}]
set resistor_y [expr {$first_y - $ring_bottom}]
load comparator
place comparator_loads $resistor_x $resistor_y
set head [expr {$strip_l / 2.0 + 1.0}]
proc strip_x {index} {
    global resistor_x strip_pitch strips
    return [expr {$resistor_x + ($index - ($strips + 1) / 2.0) * $strip_pitch}]
}

# Tie the dummies to the ring, which is vssa
foreach end {-1 1} {
    set y [expr {$resistor_y + $end * $head}]
    rect metal1 [expr {$resistor_x + $ring_left}] [expr {$y - 0.15}] [strip_x 0] [expr {$y + 0.15}]
    rect metal1 [strip_x [expr {$strips + 1}]] [expr {$y - 0.15}] [expr {$resistor_x + $ring_right}] [expr {$y + 0.15}]
}

# Chain each side's strips. A sits at positions 0 and 3 of every four, B at
# 1 and 2, so A's bottom links and B's top links span two strips on metal2.
proc join_heads {first second end layer} {
    global resistor_y head
    set y [expr {$resistor_y + $end * $head}]
    set x1 [strip_x [expr {$first + 1}]]
    set x2 [strip_x [expr {$second + 1}]]
    if {$layer eq "metal1"} {
        rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    } else {
        via1 $x1 $y
        via1 $x2 $y
        rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    }
}
for {set block 0} {$block < $strips} {incr block 4} {
    join_heads $block [expr {$block + 3}] -1 metal2
    join_heads [expr {$block + 1}] [expr {$block + 2}] -1 metal1
    if {$block + 4 < $strips} {
        join_heads [expr {$block + 3}] [expr {$block + 4}] 1 metal1
        join_heads [expr {$block + 2}] [expr {$block + 5}] 1 metal2
    }
}
join_heads 0 1 1 metal1

# The resistor row's stubs: both chains start at vdda and end at the drains
set top_head [expr {$resistor_y + $head}]
set below [list \
    [list vdda [strip_x 1] $top_head up] \
    [list drain_n [strip_x [expr {$strips - 1}]] $top_head up] \
    [list drain_p [strip_x $strips] $top_head up] \
    [list vssa [expr {$resistor_x + $ring_right}] $resistor_y up]]
set row_top [expr {$resistor_y + $ring_top}]

# Kickback capacitors beside the resistors, plates next to the vssa spine
device comparator_kick sky130_fd_pr__cap_mim_m3_1 {w 5 l 5}
set plate [layer_bbox comparator_kick metal3]
set cap_x [expr {$spine_x(vssa) - 0.6 - [lindex $plate 2]}]
set cap_y $first_y
load comparator
foreach net {drain_p drain_n} {
    set origin_y [expr {$cap_y - [lindex $plate 1]}]
    place comparator_kick $cap_x $origin_y
    rect metal3 [expr {$cap_x + [lindex $plate 2] - 0.5}] [expr {$origin_y - 1.0}] \
        [expr {$spine_x(vssa) + 0.15}] [expr {$origin_y + 1.0}]
    set link_x [expr {$cap_x + [lindex $plate 0] + 1.5}]
    rect metal4 [expr {$spine_x($net) - 0.2}] [expr {$origin_y - 0.3}] $link_x [expr {$origin_y + 0.3}]
    via3 $spine_x($net) $origin_y
    dict lappend spine_points "$net $spine_x($net)" $origin_y
    dict lappend spine_points "vssa $spine_x(vssa)" $origin_y
    set cap_y [expr {$cap_y + [lindex $plate 3] - [lindex $plate 1] + 1.5}]
}
set row_top [expr {max($row_top, $cap_y)}]

# Place the transistor rows with a channel below each
set channel_middle {}
foreach entry $rows {
    set row [lrange $entry 1 end]
    set left [row_left $row [lindex $entry 0]]
    lassign [lay_row $row $left 0.0 0] height planned
    set lower_order [pack_tracks $below up]
    set upper_order [pack_tracks $planned down]
    set low [expr {$row_top + $track_clear}]
    lassign [heights $lower_order $low] lower y
    lassign [heights $upper_order $y] upper y
    lappend channel_middle [expr {($low + $y) / 2.0}]
    lassign [lay_row $row $left [expr {$y + $track_clear}] 1] row_top stubs
    land $below up $lower
    land $stubs down $upper
    set below $stubs
}

# Top channel
set lower_order [pack_tracks $below up]
lassign [heights $lower_order [expr {$row_top + $track_clear}]] lower y
land $below up $lower
set block_top [expr {$y + $track_clear}]

# Draw the tracks out to their spines
dict for {key xs} $track_points {
    lassign $key net y
    foreach x [track_spines $net $xs] {
        lappend xs $x
        via2 $x $y
        dict lappend spine_points "$net $x" $y
    }
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.13}]
    dict set port_spot $net [list [lindex $xs 0] $y metal2]
}

# Bridge each decision node's two spines on metal4 in the latch's middle channel
set bridge_y [lindex $channel_middle 2]
foreach net {dec_p dec_n} offset {-0.4 0.4} {
    set y [expr {$bridge_y + $offset}]
    lassign $spine_x($net) x1 x2
    via3 $x1 $y
    via3 $x2 $y
    rect metal4 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    dict lappend spine_points "$net $x1" $y
    dict lappend spine_points "$net $x2" $y
}

# Draw the spines
dict for {key ys} $spine_points {
    lassign $key net x
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.31}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.31}]
    dict set port_spot $net [list $x [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}] metal3]
}

# Label the ports in schematic order, then the probed inner nets
foreach net {inp inn strobe out nbias vdda vssa dec_p dec_n drive_p drive_n} {
    lassign [dict get $port_spot $net] x y layer
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
    if {$net in {inp inn strobe out nbias vdda vssa}} {
        port make
    }
}
puts "comparator block top [format %.2f $block_top]"

# Write the layout
select top cell
gds write comparator
quit -noprompt
