# pudcyc phase generator layout

# Remove the last layout first, so that a failed run leaves no GDS behind
file delete phase_gen.gds

source [file join [file dirname [info script]] draw.tcl]

# Block and routing grid
set block_width  40.0
set vssa_strap   0.4    ;# metal2 straps down the left edge, centres
set vdda_strap   1.1
set field_left   2.0    ;# first gate column starts here
set lane_pitch   0.46   ;# metal2, room for a via2 pad beside the next lane
set track_pitch  0.7    ;# metal3, via2 pads 0.4 wide
set track_right  39.55
set diff_gap     0.5    ;# rail centre to the nearest diffusion edge
set edge_margin  0.5

# Columns
# Each column is one NMOS and one PMOS with a common gate:
# {nmos_l pmos_l nmos_w pmos_w gate nmos_left nmos_right pmos_left pmos_right jog}.
# A jog net leaves the right strips of both devices on a metal1 bar through
# the channel. Strips on vssa or vdda run straight to their rail.
proc inverter_column {in out} {
    return [list [list 0.15 0.15 0.65 1.3 $in vssa $out vdda $out $out]]
}

proc nand2_columns {out} {
    return [list \
        [list 0.15 0.15 1 1.3 b vssa mid $out vdda ""] \
        [list 0.15 0.15 1 1.3 a mid $out vdda $out $out]]
}

proc nand3_columns {out} {
    return [list \
        [list 0.15 0.15 1.5 1.3 c vssa n2 vdda $out ""] \
        [list 0.15 0.15 1.5 1.3 b n2 n1 $out vdda ""] \
        [list 0.15 0.15 1.5 1.3 a n1 $out vdda $out $out]]
}

# Gate types: columns, strip joins {zone column} between a column's right
# strip and the next one's left strip, and metal2 bridges {zone from to}
# from a left strip to a right strip
set nand2_joins  {{n 0}}
set nand2_bridge {{p 0 1}}
set nand3_joins  {{n 0} {n 1} {p 0}}
set nand3_bridge {{p 1 2}}

set gate(inv)   [list [inverter_column a y] {} {} {a y}]
set gate(buf)   [list [concat [inverter_column a ab] [inverter_column ab y]] {} {} {a y}]
set gate(nand2) [list [nand2_columns y] $nand2_joins $nand2_bridge {a b y}]
set gate(and2)  [list [concat [nand2_columns yb] [inverter_column yb y]] $nand2_joins $nand2_bridge {a b y}]
set gate(nand3) [list [nand3_columns y] $nand3_joins $nand3_bridge {a b c y}]
set gate(and3)  [list [concat [nand3_columns yb] [inverter_column yb y]] $nand3_joins $nand3_bridge {a b c y}]
set gate(nor2)  [list [list \
    [list 0.15 0.15 0.65 2.6 b y vssa vdda pm ""] \
    [list 0.15 0.15 0.65 2.6 a vssa y pm y y]] {{p 0}} {{n 0 1}} {a b y}]

# Delay cell: the load column's width is the cell's wc (the PMOS side)
proc delay_gate {wc} {
    return [list [concat \
        [list [list 0.15 0.15 1.0 1.0 a vssa m vdda m m]] \
        [list [list 8 8 0.42 $wc m vssa vssa vdda vdda ""]] \
        [inverter_column m y]] {} {} {a y}]
}
set gate(dly)   [delay_gate 4.2]
set gate(late)  [delay_gate 3.4]
set gate(gap)   [delay_gate 5.3]

# Rows from the top
# Each instance gives its name, type and the nets of its pins in the order of
# the type's pin list. The steering inputs enter at the top and the enables
# leave at the bottom, toward the network.
set rows {
    {
        {xiph2 inv {ph2 ph2b}} {xiacq1 inv {acq1 acq1b}} {xiacq2 inv {acq2 acq2b}}
        {xirlow inv {rlow rlowb}} {xnor1 nor2 {ph2 g2 n1}} {xb1e buf {n1 p1e}}
        {xnor2 nor2 {ph2b g1 n2}} {xb2e buf {n2 p2e}} {xip1e inv {p1e p1eb}}
        {xip2e inv {p2e p2eb}} {xodn nor2 {dp dn dnone}} {xidn inv {dnone dany}}
    }
    {
        {xd1m dly {p1e p1m}} {xd1l late {p1m p1l}} {xg1a gap {p1l g1a}} {xb1m buf {p1e s1m}}
    }
    {
        {xg1b gap {g1a g1}} {xd2m dly {p2e p2m}} {xd2l late {p2m p2l}} {xb1x buf {p2m s1x}}
    }
    {
        {xg2a gap {p2l g2a}} {xg2b gap {g2a g2}} {xip2l inv {p2l p2lb}}
        {xac0 and2 {p1l csel0 c0}} {xac1 and2 {p1l csel1 c1}} {xac2 and2 {p1l csel2 c2}}
    }
    {
        {xac3 and2 {p1l csel3 c3}} {xa1i and2 {p1l acq1 s1i}} {xa2i and3 {p1l acq1 rlow s2i}}
        {xaai and3 {p1l acq1 rlow sai}} {xa2y and2 {p1l acq1b s2y}} {xnz1 nand3 {p1l acq1 rlowb z1b}}
        {xnz nand2 {z2b z1b s2z}} {xnz2 nand2 {p2l zk z2b}} {xnzk nand2 {acq2b dany zk}}
        {xa2p and3 {p2l dp acq2b s2p}}
    }
    {
        {xa2n and3 {p2l dn acq2b s2n}} {xn1y nand2 {p2lb acq1 s1y}} {xnaz nand3 {rlow acq1 p2lb saz}}
        {xnk nand2 {acq2 rlowb k2b}} {xn2mb nand2 {p1eb k2b s2m}} {xa2x and2 {p2m k2b s2x}}
        {xaax and3 {p2m acq2 rlow sax}} {xnam nand3 {rlow acq2 p1eb sam}}
        {xa3x and2 {p1m acq1b s3x}} {xn3m nand2 {p2eb acq1b s3m}} {xarst and2 {p1e acq1 srst}}
    }
}

set inputs  {ph2 acq1 acq2 rlow dp dn csel0 csel1 csel2 csel3}
set enables {c0 c1 c2 c3 s1m s1x s1i s1y s2m s2x s2i s2y s2z s2p s2n sam sax sai saz s3m s3x srst}

proc bbox_of {layers} {
    select top cell
    select clear
    select area $layers
    set bbox [select bbox]
    select clear
    return [lmap value $bbox {expr {$value * 0.005}}]
}

# Draw a device cell once for each type, size and contact side, and keep the
# y extent of its diffusion
proc device_cell {kind w l side} {
    global diff_extent
    set name [string map {. p} "pg_dev_${kind}_${w}_${l}_$side"]
    if {[info exists diff_extent($name)]} {
        return $name
    }
    set generator [expr {$kind == "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set contacts [expr {$side == "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    load $name
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] \
        [list w $w l $l guard 0] $contacts]
    set diff [bbox_of [expr {$kind == "n" ? "ndiffusion,ndiffc" : "pdiffusion,pdiffc"}]]
    set diff_extent($name) [list [lindex $diff 1] [lindex $diff 3]]
    load phase_gen
    return $name
}

# Row frame: u runs from the row's vssa rail toward its vdda rail
proc y_of {u} {
    global row_vssa row_sign
    return [expr {$row_vssa + $row_sign * $u}]
}

proc urect {layer x1 u1 x2 u2} {
    rect $layer $x1 [y_of $u1] $x2 [y_of $u2]
}

# Place a device with its near diffusion edge at u_near, growing away from
# its rail, with the gate contact on the channel side
proc place_device {kind w l x u_near toward} {
    global row_sign diff_extent
    set up [expr {$row_sign * $toward > 0}]
    set name [device_cell $kind $w $l [expr {$up ? "top" : "bot"}]]
    lassign $diff_extent($name) low high
    set y_near [y_of $u_near]
    set y [grid [expr {$y_near - ($up ? $low : $high)}]]
    set x [grid $x]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0 parent ${x}um ${y}um
}

proc strip_offset {l} {
    return [expr {$l / 2.0 + 0.145}]
}

proc left_margin {column} {
    set l [expr {max([lindex $column 0], [lindex $column 1])}]
    return [expr {$l / 2.0 + 0.43}]
}

proc right_margin {column} {
    set l [expr {max([lindex $column 0], [lindex $column 1])}]
    if {[lindex $column 9] != ""} {
        return [expr {$l / 2.0 + 0.53}]
    }
    return [expr {$l / 2.0 + 0.43}]
}

proc gate_width {type} {
    global gate
    set width 0
    foreach column [lindex $gate($type) 0] {
        set width [expr {$width + [left_margin $column] + [right_margin $column]}]
    }
    return $width
}

# Column centres and the bars of each net of a gate placed at x
proc gate_bars {type x} {
    global gate
    set centres {}
    set bars {}
    foreach column [lindex $gate($type) 0] {
        set x [expr {$x + [left_margin $column]}]
        lappend centres $x
        lassign $column ln lp wn wp in nl nr pl pr jog
        lappend bars [list $in $x]
        if {$jog != ""} {
            lappend bars [list $jog [expr {$x + [strip_offset $ln] + 0.195}]]
        }
        set x [expr {$x + [right_margin $column]}]
    }
    return [list $centres $bars]
}

# Draw one gate in the current row
proc draw_gate {type x height} {
    global gate diff_gap channel_bottom
    lassign $gate($type) columns joins bridges pins
    lassign [gate_bars $type $x] centres bars
    set n_top  [expr {$diff_gap}]
    set p_near [expr {$height - $diff_gap}]

    foreach column $columns xc $centres {
        lassign $column ln lp wn wp in nl nr pl pr jog
        place_device n $wn $ln $xc $n_top 1
        place_device p $wp $lp $xc $p_near -1
        set sn [strip_offset $ln]
        set sp [strip_offset $lp]
        set n_far [expr {$diff_gap + $wn}]
        set p_far [expr {$height - $diff_gap - $wp}]

        # gate bar through the channel
        urect metal1 [expr {$xc-0.115}] [expr {$n_far+0.2}] [expr {$xc+0.115}] [expr {$p_far-0.2}]

        # sources and loads to the rails
        foreach net [list $nl $nr] side {-1 1} {
            if {$net == "vssa"} {
                set xs [expr {$xc + $side*$sn}]
                urect metal1 [expr {$xs-0.115}] 0 [expr {$xs+0.115}] [expr {$diff_gap + $wn/2.0}]
            }
        }
        foreach net [list $pl $pr] side {-1 1} {
            if {$net == "vdda"} {
                set xs [expr {$xc + $side*$sp}]
                urect metal1 [expr {$xs-0.115}] [expr {$p_near - $wp/2.0}] [expr {$xs+0.115}] $height
            }
        }

        # output jog from both right strips
        if {$jog != ""} {
            set xs [expr {$xc + $sn}]
            urect metal1 [expr {$xs-0.115}] [expr {$n_far-0.35}] [expr {$xs+0.31}] [expr {$n_far-0.12}]
            urect metal1 [expr {$xs+0.08}] [expr {$n_far-0.35}] [expr {$xs+0.31}] [expr {$p_far+0.35}]
            urect metal1 [expr {$xc+$sp-0.115}] [expr {$p_far+0.12}] [expr {$xs+0.31}] [expr {$p_far+0.35}]
        }
    }

    # Join neighbouring strips near the rail side of the diffusion
    foreach join $joins {
        lassign $join zone k
        set xa [expr {[lindex $centres $k] + [strip_offset [lindex $columns $k 0]]}]
        set xb [expr {[lindex $centres [expr {$k+1}]] - [strip_offset [lindex $columns [expr {$k+1}] 0]]}]
        if {$zone == "n"} {
            urect metal1 [expr {$xa-0.115}] [expr {$diff_gap+0.08}] [expr {$xb+0.115}] [expr {$diff_gap+0.31}]
        } else {
            urect metal1 [expr {$xa-0.115}] [expr {$p_near-0.31}] [expr {$xb+0.115}] [expr {$p_near-0.08}]
        }
    }

    # Bridge a left strip to a right strip on metal2 across the diffusion
    foreach bridge $bridges {
        lassign $bridge zone from to
        set column [lindex $columns $from]
        set xa [expr {[lindex $centres $from] - [strip_offset [lindex $column 0]]}]
        set xb [expr {[lindex $centres $to] + [strip_offset [lindex $columns $to 0]]}]
        if {$zone == "n"} {
            set y [y_of [expr {$diff_gap + [lindex $column 2]/2.0}]]
        } else {
            set y [y_of [expr {$p_near - [lindex $column 3]/2.0}]]
        }
        via1 $xa $y
        via1 $xb $y
        rect metal2 $xa [expr {$y-0.13}] $xb [expr {$y+0.13}]
    }

    # Link the bars of inner nets on metal1 at the foot of the channel
    set inner {}
    foreach bar $bars {
        set net [lindex $bar 0]
        if {[lsearch $pins $net] < 0} {
            dict lappend inner $net [lindex $bar 1]
        }
    }
    dict for {net xs} $inner {
        if {[llength $xs] < 2} {
            error "$type: inner net $net has one bar"
        }
        set xs [lsort -real $xs]
        urect metal1 [expr {[lindex $xs 0]-0.115}] $channel_bottom [expr {[lindex $xs end]+0.115}] [expr {$channel_bottom+0.23}]
    }
}

# Place the gates and collect every pin as net, row and x
set pins {}
set row_index 0
set field_right 0
foreach row $rows {
    set x $field_left
    set row_nmos 0
    set row_pmos 0
    foreach instance $row {
        lassign $instance name type nets
        lassign [gate_bars $type $x] centres bars
        set pin_names [lindex $gate($type) 3]
        foreach bar $bars {
            set k [lsearch $pin_names [lindex $bar 0]]
            if {$k >= 0} {
                lappend pins [list [lindex $nets $k] $row_index [lindex $bar 1]]
            }
        }
        foreach column [lindex $gate($type) 0] {
            set row_nmos [expr {max($row_nmos, [lindex $column 2])}]
            set row_pmos [expr {max($row_pmos, [lindex $column 3])}]
        }
        lappend placed($row_index) [list $type $x]
        set x [expr {$x + [gate_width $type]}]
    }
    set row_right($row_index) $x
    set row_wn($row_index) $row_nmos
    set row_wp($row_index) $row_pmos
    set field_right [expr {max($field_right, $x)}]
    incr row_index
}
set row_count $row_index
if {$field_right > $block_width - 0.6} {
    error "gate rows reach $field_right um, past the block's width"
}

# Gather each net's rows and x positions
foreach pin $pins {
    lassign $pin net row x
    dict lappend net_rows $net $row
    dict lappend net_xs $net $x
}
foreach net [concat $inputs $enables] {
    if {![dict exists $net_rows $net]} {
        error "port $net reaches no gate"
    }
}

# Assign tracks
# A net needs a metal3 track when it reaches more than one row or is a port.
# Inputs run to the top edge and enables to the bottom edge. Nets whose row
# spans do not meet share a track, and each net takes the free track nearest
# its pins.
set slots {}
for {set x $track_right} {$x > $field_left + 0.3} {set x [expr {$x - $track_pitch}]} {
    lappend slots [format %.3f $x]
}
set spans {}
dict for {net rows_of_net} $net_rows {
    set first [tcl::mathfunc::min {*}$rows_of_net]
    set last  [tcl::mathfunc::max {*}$rows_of_net]
    if {[lsearch $inputs $net] >= 0} {set first -1}
    if {[lsearch $enables $net] >= 0} {set last $row_count}
    if {$first == $last} continue
    set xs [dict get $net_xs $net]
    set centre [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    lappend spans [list $net $first $last $centre]
}
foreach slot $slots {
    set used($slot) {}
}
foreach span [lsort -integer -index 1 $spans] {
    lassign $span net first last centre
    set best ""
    foreach slot $slots {
        set free 1
        foreach taken $used($slot) {
            if {$first <= [lindex $taken 1] && [lindex $taken 0] <= $last} {
                set free 0
                break
            }
        }
        if {$free && ($best == "" || abs($slot - $centre) < abs($best - $centre))} {
            set best $slot
        }
    }
    if {$best == ""} {
        error "no free metal3 track for $net"
    }
    lappend used($best) [list $first $last]
    set track($net) $best
    set track_span($net) [list $first $last]
}

# Assign lanes
# Each row's nets take metal2 lanes in the channel by left edge, a lane
# reaching from the net's pins to its track.
for {set row 0} {$row < $row_count} {incr row} {
    set intervals {}
    dict for {net rows_of_net} $net_rows {
        if {[lsearch $rows_of_net $row] < 0} continue
        set xs {}
        foreach pin $pins {
            if {[lindex $pin 0] == $net && [lindex $pin 1] == $row} {
                lappend xs [lindex $pin 2]
            }
        }
        if {[info exists track($net)]} {
            lappend xs $track($net)
        }
        set xs [lsort -real $xs]
        lappend intervals [list $net [expr {[lindex $xs 0]-0.2}] [expr {[lindex $xs end]+0.2}] $xs]
    }
    set lane_ends {}
    set lanes($row) {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net low high xs
        set lane 0
        while {$lane < [llength $lane_ends] && [lindex $lane_ends $lane] + 0.15 > $low} {
            incr lane
        }
        if {$lane == [llength $lane_ends]} {
            lappend lane_ends $high
        } else {
            lset lane_ends $lane $high
        }
        lappend lanes($row) [list $net $lane $xs]
    }
    set lane_count($row) [llength $lane_ends]
}

# Row heights: devices, the link strip and the lanes
set total $edge_margin
for {set row 0} {$row < $row_count} {incr row} {
    set bottom [expr {$diff_gap + $row_wn($row) + 0.55}]
    set top [expr {$bottom + 0.62 + ($lane_count($row) - 1) * $lane_pitch + 0.36}]
    set top [expr {max($top, $bottom + 0.9)}]
    set channel($row) $bottom
    set height($row) [grid [expr {$top + 0.435 + $row_wp($row) + $diff_gap}]]
    set total [expr {$total + $height($row)}]
}
set total [expr {$total + $edge_margin}]

# Rails from the top: vdda, vssa, vdda and so on
set rail_y(0) [grid [expr {$total - $edge_margin}]]
for {set row 0} {$row < $row_count} {incr row} {
    set rail_y([expr {$row+1}]) [grid [expr {$rail_y($row) - $height($row)}]]
}

load phase_gen
box values 0 0 0 0

# Draw rows
for {set row 0} {$row < $row_count} {incr row} {
    if {$row % 2 == 0} {
        set row_vssa $rail_y([expr {$row+1}])
        set row_sign 1
    } else {
        set row_vssa $rail_y($row)
        set row_sign -1
    }
    set channel_bottom $channel($row)
    foreach placement $placed($row) {
        lassign $placement type x
        draw_gate $type $x $height($row)
    }

    # n-well over the PMOS side, past the vdda rail
    set h $height($row)
    urect nwell [expr {$field_left-0.4}] [expr {$h - $diff_gap - $row_wp($row) - 0.6}] \
        [expr {$field_right+0.4}] [expr {$h+0.45}]

    # lanes with their vias
    foreach entry $lanes($row) {
        lassign $entry net lane xs
        set y [y_of [expr {$channel_bottom + 0.62 + $lane * $lane_pitch}]]
        rect metal2 [expr {[lindex $xs 0]-0.16}] [expr {$y-0.13}] [expr {[lindex $xs end]+0.16}] [expr {$y+0.13}]
        foreach x $xs {
            if {[info exists track($net)] && $x == $track($net)} {
                via2 $x $y
                lappend track_ys($net) $y
            } else {
                via1 $x $y
            }
        }
    }
}

# Rails, taps and straps
# The vssa rails tap the substrate and the vdda rails the n-wells.
set top_edge $total
set bottom_edge 0
for {set rail 0} {$rail <= $row_count} {incr rail} {
    set y $rail_y($rail)
    set net [expr {$rail % 2 == 0 ? "vdda" : "vssa"}]
    rect metal1 [expr {$vssa_strap-0.2}] [expr {$y-0.24}] [expr {$field_right+0.2}] [expr {$y+0.24}]
    if {$net == "vssa"} {
        rect psd [expr {$field_left-0.1}] [expr {$y-0.2}] [expr {$field_right+0.1}] [expr {$y+0.2}]
        rect psc $field_left [expr {$y-0.085}] $field_right [expr {$y+0.085}]
        set strap $vssa_strap
    } else {
        rect nsd [expr {$field_left-0.1}] [expr {$y-0.2}] [expr {$field_right+0.1}] [expr {$y+0.2}]
        rect nsc $field_left [expr {$y-0.085}] $field_right [expr {$y+0.085}]
        set strap $vdda_strap
    }
    rect locali $field_left [expr {$y-0.085}] $field_right [expr {$y+0.085}]
    rect viali [expr {$field_left+0.1}] [expr {$y-0.085}] [expr {$field_right-0.1}] [expr {$y+0.085}]
    via1 $strap $y
}
foreach strap [list $vssa_strap $vdda_strap] {
    rect metal2 [expr {$strap-0.2}] [expr {$rail_y($row_count)-0.24}] [expr {$strap+0.2}] [expr {$rail_y(0)+0.24}]
}
rect nwell [expr {$field_left-0.4}] [expr {$rail_y(0)-0.5}] [expr {$field_right+0.4}] [expr {$rail_y(0)+0.45}]

# Tracks, ports to the edges
foreach net [array names track] {
    set ys $track_ys($net)
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {[lsearch $inputs $net] >= 0} {set high $top_edge}
    if {[lsearch $enables $net] >= 0} {set low $bottom_edge}
    set x $track($net)
    rect metal3 [expr {$x-0.15}] [expr {$low-0.31}] [expr {$x+0.15}] [expr {$high+0.31}]
    if {$high == $top_edge || $low == $bottom_edge} {
        set y [expr {$high == $top_edge ? $top_edge - 0.3 : $bottom_edge + 0.3}]
        box values [grid [expr {$x-0.15}]]um [grid [expr {$y-0.15}]]um [grid [expr {$x+0.15}]]um [grid [expr {$y+0.15}]]um
        label $net c metal3
    }
}

# Supply labels on the straps
foreach net {vssa vdda} strap [list $vssa_strap $vdda_strap] {
    set y $rail_y(1)
    box values [grid [expr {$strap-0.1}]]um [grid [expr {$y+0.5}]]um [grid [expr {$strap+0.1}]]um [grid [expr {$y+0.7}]]um
    label $net c metal2
}

# Report the size
select top cell
set bbox [lmap value [select bbox] {expr {$value * 0.005}}]
puts "phase_gen: $row_count rows, [llength [array names track]] tracks, bbox $bbox"
for {set row 0} {$row < $row_count} {incr row} {
    puts "row $row: height $height($row), $lane_count($row) lanes, gates to $row_right($row)"
}

gds write phase_gen
quit -noprompt
