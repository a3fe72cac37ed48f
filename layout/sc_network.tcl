# sc_network layout

# Sizes
set unit_size   11.02  ;# half unit, 249.6 fF; two make one 500 fF unit of the schematic
set c1_size     11.01  ;# C1's half units, 0.18 % less area, as in the schematic
set pitch_x     17.5   ;# unit pitch; the wide channel keeps a top-plate wire off the next unit
set pitch_y     13.0
set columns     8      ;# six core columns and a dummy column each side
set rows        4      ;# two core rows and a dummy row each side
set cell_height 16.0   ;# switch cell, vssa rail at 0 and vdda rail here
set tg_width    7.4
set tee_width   12.2
set first_column 1.15  ;# devices 2.3 apart, so that neighbouring guard rings keep diff/tap spacing
set column_pitch 2.3
set bus_pitch   1.0
set res_pitch   3.56   ;# resistor rows, guard rings 0.4 apart

# Switch devices, as in the schematic
set pass_n   {w 5 l 0.15}
set pass_p   {w 6 l 0.35}
set top_n    {w 3 l 0.15}    ;# top-plate switches to VMID, small for less injection
set top_p    {w 3.6 l 0.35}
set shunt_n  {w 2 l 0.15}
set shunt_p  {w 2 l 0.35}
set driver_n {w 1 l 0.15}
set driver_p {w 2 l 0.15}

# Array core, rows 2 and 1 from the left
# C1 and C2 form the cross-coupled quad at the centre, and d is an inner dummy.
set core_top    {ca c3 c1 c2 d ca}
set core_bottom {ca d c2 c1 c3 ca}
array set top_net    {c1 t1 c2 t2 ca ta c3 t3 d vssa}
array set bottom_net {c1 b1 c2 b2 ca ba c3 y d vssa}

# Switch banks
# Each entry gives the cell, the enable and the a and b nets. The top bank
# holds every switch on a top plate, the bottom bank every switch on a
# bottom plate.
set top_bank {
    {tee srst x y vmid}
    {tgtop sam tam vmid} {tgtop s3m t3m vmid} {tgtop s1m t1m vmid} {tg s1x t1 x}
    {tg s2x t2 x} {tgtop s2m t2m vmid} {tg s3x t3 x} {tg sax ta x}
}

# Sampling resistors, top row first
# Each entry gives the inner net, the top plate, the side of the switch on
# which the body lies and the strip length. Two strips in series make the
# schematic's length, 126 um for the single units and 63 um for CA, which
# has twice their capacitance.
set resistors {
    {tam ta right 31.5} {t3m t3 right 63} {t1m t1 right 63} {t2m t2 left 63}
}
set bottom_bank {
    {tg c0 col0 cin} {tg c1 col1 cin} {tg c2 col2 cin} {tg c3 col3 cin}
    {tg s1i b1 cin} {tg sai ba cin} {tg s2i b2 cin} {tg s1y b1 y}
    {tg s2y b2 y} {tg s2z b2 vmid} {tg saz ba vmid} {tg s2p b2 vrefp}
    {tg s2n b2 vrefn}
}
# Place banks clear of the channel wires
# The clash check below stops the script if a switch terminal meets one.
set top_bank_x    24.3
set bottom_bank_x 12.5

# Band buses, nearest the array first. The resistor rows lie between the
# top-plate buses and the amplifier buses of the top band.
set plate_buses  {vssa ta t3 t1 t2}
set amp_buses    {x vmid y}
set top_buses    [concat $plate_buses $amp_buses]
set bottom_buses {vssa ba b1 b2 y cin vmid vrefp vrefn}

# Side links on the left, nearest the array first
set left_links {vssa y vmid}
set left_x     {-9.0 -11.0 -12.0}
set vdda_x     -14.0

# Start from no saved cells, so that stale ones are never read back, and
# from no GDS, so that a script that stops half way leaves none behind
foreach old [concat [glob -nocomplain sc_network*.mag] [glob -nocomplain sc_network.gds]] {
    file delete $old
}

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via1 {x y} {
    rect m2contact [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}

# metal3 pads are stretched along y to meet the 0.24 um2 minimum area
proc via2 {x y} {
    rect m3contact [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect metal2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.31}] [expr {$x+0.2}] [expr {$y+0.31}]
}

proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.31}] [expr {$x+0.2}] [expr {$y+0.31}]
    rect metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

proc via4 {x y} {
    rect via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
    rect metal4 [expr {$x-0.6}] [expr {$y-0.6}] [expr {$x+0.6}] [expr {$y+0.6}]
    rect metal5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
}

proc device_cell {name type size extra} {
    load $name
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $size $extra]
    save $name
}

proc place {name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0 parent ${x}um ${y}um
}

proc label_on {name layer x y} {
    box values [expr {$x-0.1}]um [expr {$y-0.1}]um [expr {$x+0.1}]um [expr {$y+0.1}]um
    label $name c $layer
}

# Switch cell pieces. NMOS sit on the vssa rail with their gate contact on
# top, PMOS hang from the vdda rail with their gate contact below, and the
# gate lines run as metal2 between the two rows. Offsets such as 0.63, 0.155
# and 0.22 are where the kit's generators put the guard ring, the ends of the
# diffusion strips and the strips themselves, for a gate contact on one end.
set level(enb_low)  6.6
set level(enp)      7.2
set level(enb)      7.8
set level(enp_high) 8.4
set level(en)       9.0

proc nmos {name x size} {
    set w [dict get $size w]
    set y [expr {$w/2.0 + 0.63}]
    place $name $x $y
    return $y
}

proc pmos {name x size} {
    global cell_height
    set w [dict get $size w]
    set y [expr {$cell_height - $w/2.0 - 0.655}]
    place $name $x $y
    return $y
}

# join the drain or source strips of an NMOS and the PMOS above it
proc strip_jog {x side n_top p_bottom} {
    set inner [expr {$x + $side*0.105}]
    set outer [expr {$x + $side*0.53}]
    set edge  [expr {$x + $side*0.30}]
    rect metal1 [expr {min($inner,$outer)}] [expr {$n_top-0.23}] [expr {max($inner,$outer)}] $n_top
    rect metal1 [expr {min($edge,$outer)}] [expr {$n_top-0.23}] [expr {max($edge,$outer)}] [expr {$p_bottom+0.23}]
    rect metal1 [expr {min($inner,$outer)}] $p_bottom [expr {max($inner,$outer)}] [expr {$p_bottom+0.23}]
}

# inverter, output on the right jog
proc inverter {x} {
    global cell_height driver_n driver_p
    set yn [nmos sc_network_driver_n $x $driver_n]
    set yp [pmos sc_network_driver_p $x $driver_p]
    set wn [dict get $driver_n w]
    set wp [dict get $driver_p w]

    # sources to the rails
    rect metal1 [expr {$x-0.335}] 0 [expr {$x-0.105}] [expr {$yn-$wn/2.0}]
    rect metal1 [expr {$x-0.335}] [expr {$yp+$wp/2.0}] [expr {$x-0.105}] $cell_height

    # gate and output
    rect metal1 [expr {$x-0.115}] [expr {$yn+$wn/2.0+0.005}] [expr {$x+0.115}] [expr {$yp-$wp/2.0-0.025}]
    strip_jog $x 1 [expr {$yn+$wn/2.0-0.155}] [expr {$yp-$wp/2.0+0.18}]
}

# Draw a pass pair
# The a side takes the left strips and the b side the right ones. The
# procedure returns the heights of the a and b contacts on the NMOS strips.
proc pass_pair {x kind nsize psize n_gate_level p_gate_level} {
    set yn [nmos sc_network_${kind}_n $x $nsize]
    set yp [pmos sc_network_${kind}_p $x $psize]
    set wn [dict get $nsize w]
    set wp [dict get $psize w]
    set n_top    [expr {$yn+$wn/2.0-0.155}]
    set p_bottom [expr {$yp-$wp/2.0+0.18}]
    strip_jog $x -1 $n_top $p_bottom
    strip_jog $x 1 $n_top $p_bottom

    # gates up and down to their lines
    set n_pad [expr {$yn+$wn/2.0+0.005}]
    set p_pad [expr {$yp-$wp/2.0-0.025}]
    rect metal1 [expr {$x-0.115}] $n_pad [expr {$x+0.115}] [expr {$n_gate_level+0.16}]
    via1 $x $n_gate_level
    rect metal1 [expr {$x-0.115}] [expr {$p_gate_level-0.16}] [expr {$x+0.115}] $p_pad
    via1 $x $p_gate_level

    set n_bottom [expr {$yn-$wn/2.0-0.155}]
    set span [expr {$n_top-0.23-$n_bottom}]
    return [list [expr {$n_bottom+0.3*$span}] [expr {$n_bottom+0.75*$span}]]
}

# a or b contact on an NMOS strip, up to metal3
proc strip_contact {x y} {
    via1 $x $y
    via2 $x $y
}

# drop to the cell's bottom edge on metal3
proc drop {x_from y x_to} {
    rect metal3 [expr {min($x_from,$x_to)-0.2}] [expr {$y-0.2}] [expr {max($x_from,$x_to)+0.2}] [expr {$y+0.2}]
    rect metal3 [expr {$x_to-0.2}] -0.5 [expr {$x_to+0.2}] [expr {$y+0.2}]
}

proc rails {width} {
    global cell_height
    foreach y [list 0 $cell_height] {
        rect metal1 0 [expr {$y-0.2}] $width [expr {$y+0.2}]
        rect locali 0 [expr {$y-0.085}] $width [expr {$y+0.085}]
        rect viali 0.2 [expr {$y-0.085}] [expr {$width-0.2}] [expr {$y+0.085}]
    }
    rect nwell 0 [expr {$cell_height-7.575}] $width [expr {$cell_height+0.265}]
}

proc column {k} {
    return [expr {$::first_column + ($k-1)*$::column_pitch}]
}

# driver in the first two columns, gate lines from their output jogs
proc driver {last} {
    global level
    set c1 [column 1]
    set c2 [column 2]
    inverter $c1
    inverter $c2
    via1 $c1 $level(en)
    via2 $c1 $level(en)
    rect metal3 [expr {$c1-0.2}] [expr {$level(en)-0.2}] [expr {$c1+0.2}] [expr {$::cell_height+0.5}]
    via1 $c2 $level(enb)
    via1 [expr {$c1+0.415}] $level(enb)
    via1 [expr {$c2+0.415}] $level(enp)
    rect metal2 [expr {$c1+0.255}] [expr {$level(enb)-0.13}] [expr {$last+0.16}] [expr {$level(enb)+0.13}]
    rect metal2 [expr {$c2+0.255}] [expr {$level(enp)-0.13}] [expr {$last+0.16}] [expr {$level(enp)+0.13}]
}

# Device cells from the kit's generators
device_cell sc_network_driver_n sky130_fd_pr__nfet_01v8 $driver_n {topc 1 botc 0}
device_cell sc_network_driver_p sky130_fd_pr__pfet_01v8 $driver_p {topc 0 botc 1}
device_cell sc_network_pass_n sky130_fd_pr__nfet_01v8_lvt $pass_n {topc 1 botc 0}
device_cell sc_network_pass_p sky130_fd_pr__pfet_01v8_lvt $pass_p {topc 0 botc 1}
device_cell sc_network_top_n sky130_fd_pr__nfet_01v8_lvt $top_n {topc 1 botc 0}
device_cell sc_network_top_p sky130_fd_pr__pfet_01v8_lvt $top_p {topc 0 botc 1}
device_cell sc_network_shunt_n sky130_fd_pr__nfet_01v8_lvt $shunt_n {topc 1 botc 0}
device_cell sc_network_shunt_p sky130_fd_pr__pfet_01v8_lvt $shunt_p {topc 0 botc 1}

# Transmission gates with their drivers, the smaller one for the top plates
proc gate_cell {name kind nsize psize} {
    global level tg_width
    load $name
    set c3 [column 3]
    driver $c3
    lassign [pass_pair $c3 $kind $nsize $psize $level(enp) $level(enb)] ya yb
    strip_contact [expr {$c3-0.22}] $ya
    drop [expr {$c3-0.22}] $ya [expr {$c3-1.3}]
    strip_contact [expr {$c3+0.22}] $yb
    drop [expr {$c3+0.22}] $yb [expr {$c3+1.3}]
    rails $tg_width
    save $name
}
gate_cell sc_network_tg pass $pass_n $pass_p
gate_cell sc_network_tgtop top $top_n $top_p

# Reset tee: x to mid, mid to y, and the shunt from mid to vmid with
# inverted gates on the outer lines
load sc_network_tee
set c3 [column 3]
set c4 [column 4]
set c5 [column 5]
driver $c4
via1 [expr {[column 1]+0.415}] $level(enb_low)
via1 [expr {[column 2]+0.415}] $level(enp_high)
rect metal2 [expr {[column 1]+0.255}] [expr {$level(enb_low)-0.13}] [expr {$c5+0.16}] [expr {$level(enb_low)+0.13}]
rect metal2 [expr {[column 2]+0.255}] [expr {$level(enp_high)-0.13}] [expr {$c5+0.16}] [expr {$level(enp_high)+0.13}]
lassign [pass_pair $c3 pass $pass_n $pass_p $level(enp) $level(enb)] ya1 yb1
lassign [pass_pair $c4 pass $pass_n $pass_p $level(enp) $level(enb)] ya2 yb2
lassign [pass_pair $c5 shunt $shunt_n $shunt_p $level(enb_low) $level(enp_high)] ya3 yb3
strip_contact [expr {$c3-0.22}] $ya1
drop [expr {$c3-0.22}] $ya1 [expr {$c3-1.3}]
strip_contact [expr {$c4+0.22}] $yb2
drop [expr {$c4+0.22}] $yb2 [expr {$c4+1.3}]
strip_contact [expr {$c5+0.22}] $yb3
drop [expr {$c5+0.22}] $yb3 [expr {$c5+1.3}]

# Join the mid node
# The shunt reaches it on metal2.
set xm [expr {($c3+$c4)/2.0}]
strip_contact [expr {$c3+0.22}] $yb1
strip_contact [expr {$c4-0.22}] $ya2
rect metal3 [expr {$c3+0.02}] [expr {$yb1-0.2}] [expr {$xm+0.2}] [expr {$yb1+0.2}]
rect metal3 [expr {$xm-0.2}] [expr {$ya2-0.2}] [expr {$c4-0.02}] [expr {$ya2+0.2}]
via1 [expr {$c5-0.22}] $ya3
rect metal2 [expr {$xm-0.2}] [expr {$ya3-0.13}] [expr {$c5-0.06}] [expr {$ya3+0.13}]
via2 $xm $ya3
rect metal3 [expr {$xm-0.2}] [expr {$ya3-0.2}] [expr {$xm+0.2}] [expr {$yb1+0.2}]
rails $tee_width
save sc_network_tee

# Capacitor units
device_cell sc_network_unit sky130_fd_pr__cap_mim_m3_1 [list w $unit_size l $unit_size] {}
device_cell sc_network_unit_c1 sky130_fd_pr__cap_mim_m3_1 [list w $c1_size l $c1_size] {}

# Draw resistor pairs
# Two strips share one guard ring and are joined at one end in the top cell.
foreach length [lsort -unique [lmap entry $resistors {lindex $entry 3}]] {
    device_cell sc_network_res_[string map {. p} $length] sky130_fd_pr__res_high_po_0p69 [list w 0.69 l $length nx 2] {guard 1}
}

# Top cell
load sc_network

# Place the array, C1's units from their own cell
for {set i 0} {$i < $rows} {incr i} {
    for {set j 0} {$j < $columns} {incr j} {
        set name d
        if {$j > 0 && $j < $columns-1} {
            if {$i == 2} {set name [lindex $core_top [expr {$j-1}]]}
            if {$i == 1} {set name [lindex $core_bottom [expr {$j-1}]]}
        }
        set cell [expr {$name == "c1" ? "sc_network_unit_c1" : "sc_network_unit"}]
        place $cell [expr {$j*$pitch_x}] [expr {$i*$pitch_y}]
    }
}

# Tie the outer dummies: top plate to bottom plate, and a metal5 ring over them
for {set i 0} {$i < $rows} {incr i} {
    for {set j 0} {$j < $columns} {incr j} {
        if {$i > 0 && $i < $rows-1 && $j > 0 && $j < $columns-1} continue
        set x [expr {$j*$pitch_x}]
        set y [expr {$i*$pitch_y}]
        rect metal4 [expr {$x+4.4}] [expr {$y-1.0}] [expr {$x+6.1}] [expr {$y+1.0}]
        via4 [expr {$x-0.73}] $y
    }
}
set ring_left   -0.73
set ring_right  [expr {($columns-1)*$pitch_x-0.73}]
set ring_bottom 0
set ring_top    [expr {($rows-1)*$pitch_y}]
foreach y [list $ring_bottom $ring_top] {
    rect metal5 [expr {$ring_left-0.8}] [expr {$y-0.8}] [expr {$ring_right+0.8}] [expr {$y+0.8}]
}
foreach x [list $ring_left $ring_right] {
    rect metal5 [expr {$x-0.8}] [expr {$ring_bottom-0.8}] [expr {$x+0.8}] [expr {$ring_top+0.8}]
}

# Set band geometry
# 5.71 is half the height of a unit's bottom plate.
set array_top    [expr {($rows-1)*$pitch_y + 5.71}]
set array_bottom -5.71
set top_band_y   [expr {$array_top + 1.8}]
set bottom_band_y [expr {$array_bottom - 1.8}]
set i 0
foreach net $plate_buses {
    set top_bus($net) [expr {$top_band_y + $i*$bus_pitch}]
    incr i
}

# Stack the resistor rows 2.5 clear of the buses on each side
set res_first_y [expr {$top_bus([lindex $plate_buses end]) + 2.5 + ([llength $resistors]-1)*$res_pitch}]
set i 0
foreach entry $resistors {
    set res_y([lindex $entry 0]) [expr {$res_first_y - $i*$res_pitch}]
    incr i
}
set i 0
foreach net $amp_buses {
    set top_bus($net) [expr {$res_first_y + 2.5 + $i*$bus_pitch}]
    incr i
}
set i 0
foreach net $bottom_buses {
    set bottom_bus($net) [expr {$bottom_band_y - $i*$bus_pitch}]
    incr i
}
set top_bank_y    [expr {$top_bus([lindex $top_buses end]) + $bus_pitch + 0.8}]
set bottom_bank_y [expr {$bottom_band_y - [llength $bottom_buses]*$bus_pitch - 0.8}]

# Collect bus taps as band, net and x
set taps {}

# Collect metal3 verticals as band, net, x, y0 and y1
set verticals {}

# Route the core units out
# Each unit leaves through the channel on its right, top plates up on
# metal4 and bottom plates down on metal3. Row 1 top plates pass row 2, and
# row 2 bottom plates pass row 1, on the far side of the channel. In the
# quad a top-plate wire of C1 passes a bottom plate of C2 as one of C2
# passes C1, but the two runs are not of equal length. Extracted, t1 couples
# 1.61 fF to b2 and t2 couples 1.42 fF to b1, which adds about 0.03 % to
# C2/C1.
set j 1
foreach upper $core_top lower $core_bottom {
    set x  [expr {$j*$pitch_x}]
    set y2 [expr {2*$pitch_y}]
    set y1 [expr {$pitch_y}]

    # bottom plates
    foreach y [list $y1 $y2] name [list $lower $upper] xb [list [expr {$x+7.04}] [expr {$x+7.84}]] {
        set net $bottom_net($name)
        set ybus $bottom_bus($net)
        rect metal3 [expr {$x+6.0}] [expr {$y-5.71}] [expr {$xb+0.2}] [expr {$y+5.71}]
        rect metal3 [expr {$xb-0.2}] [expr {$ybus-0.2}] [expr {$xb+0.2}] $y
        via2 $xb $ybus
        lappend taps [list bottom $net $xb]
        lappend verticals [list bottom $net $xb $ybus $array_bottom]
    }

    # top plates, each with a jog over its own unit into the channel
    foreach y [list $y2 $y1] name [list $upper $lower] xt [list [expr {$x+7.0}] [expr {$x+8.4}]] y_jog [list [expr {$y2+6.225}] [expr {$y1+6.25}]] {
        set net $top_net($name)
        set ybus $top_bus($net)
        rect metal4 [expr {$x+2.0}] $y [expr {$x+4.0}] $y_jog
        rect metal4 [expr {$x+2.0}] [expr {$y_jog-0.225}] [expr {$xt+0.2}] [expr {$y_jog+0.225}]
        rect metal4 [expr {$xt-0.2}] [expr {$y_jog-0.225}] [expr {$xt+0.2}] [expr {$ybus+0.2}]
        via3 $xt $ybus
        via2 $xt $ybus
        lappend taps [list top $net $xt]
        lappend verticals [list top $net $xt [expr {$ybus-0.2}] [expr {$ybus+0.2}]]
    }
    incr j
}

# Place the switch banks. Bottom bank cells are mirrored so that their
# terminals face the band and their enables face away from the array. The
# tee is turned left to right, so that its y terminal is nearest the y link
# and its bus crosses no other terminal of the tee.
proc place_bank {bank x0 y0 flip band} {
    global tg_width tee_width cell_height taps verticals top_bus bottom_bus res_y res_x
    set x $x0
    foreach entry $bank {
        set kind [lindex $entry 0]
        set enable [lindex $entry 1]
        set nets [lrange $entry 2 end]
        if {$kind == "tg" || $kind == "tgtop"} {
            set width $tg_width
            set drops [list [expr {[column 3]-1.3}] [expr {[column 3]+1.3}]]
            set en_x [column 1]
        } else {
            set width $tee_width
            set drops [list [expr {$width-[column 3]+1.3}] [expr {$width-[column 4]-1.3}] [expr {$width-[column 5]-1.3}]]
            set en_x [expr {$width-[column 1]}]
        }
        box values ${x}um ${y0}um ${x}um ${y0}um
        if {$flip} {
            getcell sc_network_$kind v child 0 0 parent ${x}um ${y0}um
            set sign -1
        } elseif {$kind == "tee"} {
            set xr [expr {$x+$width}]
            getcell sc_network_$kind h child 0 0 parent ${xr}um ${y0}um
            set sign 1
        } else {
            getcell sc_network_$kind child 0 0 parent ${x}um ${y0}um
            set sign 1
        }

        # enable out on metal3, away from the array
        set ye [expr {$y0 + $sign*($cell_height+0.5)}]
        set ye2 [expr {$y0 + $sign*($cell_height+1.5)}]
        set xe [expr {$x+$en_x}]
        rect metal3 [expr {$xe-0.2}] [expr {min($ye,$ye2)}] [expr {$xe+0.2}] [expr {max($ye,$ye2)}]
        label_on $enable metal3 $xe [expr {$ye2-$sign*0.3}]

        # terminals down (or up) to their bus
        foreach net $nets dx $drops {
            set xd [expr {$x+$dx}]
            set yedge [expr {$y0 - $sign*0.5}]
            if {[string match col* $net]} {
                set yend [expr {$yedge - $sign*1.0}]
                rect metal3 [expr {$xd-0.2}] [expr {min($yedge,$yend)}] [expr {$xd+0.2}] [expr {max($yedge,$yend)}]
                label_on $net metal3 $xd [expr {$yend+$sign*0.3}]
                continue
            }
            if {[info exists res_y($net)]} {
                set yhead [expr {$res_y($net) + 0.585}]
                rect metal3 [expr {$xd-0.2}] $yhead [expr {$xd+0.2}] $yedge
                set res_x($net) $xd
                lappend verticals [list $band $net $xd $yhead $yedge]
                continue
            }
            if {$band == "top"} {
                set ybus $top_bus($net)
            } else {
                set ybus $bottom_bus($net)
            }
            rect metal3 [expr {$xd-0.2}] [expr {min($yedge,$ybus-0.2)}] [expr {$xd+0.2}] [expr {max($yedge,$ybus+0.2)}]
            via2 $xd $ybus
            lappend taps [list $band $net $xd]
            lappend verticals [list $band $net $xd [expr {min($yedge,$ybus)}] [expr {max($yedge,$ybus)}]]
        }
        set x [expr {$x+$width}]
    }
    return $x
}
set top_bank_end    [place_bank $top_bank $top_bank_x $top_bank_y 0 top]
set bottom_bank_end [place_bank $bottom_bank $bottom_bank_x $bottom_bank_y 1 bottom]

# Draw the resistors, turned so that the strips run along x, with the open
# end under the switch. The upper strip's head takes the switch and the
# lower strip's head drops to the top-plate bus. Half a strip and 0.9975
# is the distance from the middle of a strip to the centre of its head, and
# half a strip and 2.9 reaches past the implant of the guard ring.
set res_spans {}
foreach entry $resistors {
    lassign $entry inner plate side length
    set res_head [expr {$length/2.0 + 0.9975}]
    set reach [expr {$length/2.0 + 2.9}]
    set xs $res_x($inner)
    set yc $res_y($inner)
    set sign [expr {$side == "right" ? 1 : -1}]
    set xc [expr {$xs - 0.5 + $sign*$res_head}]
    box values ${xc}um ${yc}um ${xc}um ${yc}um
    getcell sc_network_res_[string map {. p} $length] 90 child 0 0 parent ${xc}um ${yc}um
    lappend res_spans [list [expr {$xc-$reach}] [expr {$xc+$reach}]]

    # join the strips at the far end
    set far_x [expr {$xc + $sign*$res_head}]
    rect metal1 [expr {$far_x-1.05}] [expr {$yc-0.88}] [expr {$far_x+1.05}] [expr {$yc+0.88}]

    # take the switch on the upper head
    set yu [expr {$yc+0.585}]
    strip_contact $xs $yu
    label_on $inner metal3 $xs $yu

    # drop the lower head to its top-plate bus
    set xp [expr {$xs-1.0}]
    set yl [expr {$yc-0.585}]
    set ybus $top_bus($plate)
    strip_contact $xp $yl
    rect metal3 [expr {$xp-0.2}] [expr {$ybus-0.2}] [expr {$xp+0.2}] $yl
    via2 $xp $ybus
    lappend taps [list top $plate $xp]
    lappend verticals [list top $plate $xp $ybus $yl]
}

# Tie the guard rings to the vssa rail of the top bank with one metal1
# strap, placed midway along the span that every resistor covers
set span_left  [tcl::mathfunc::max {*}[lmap span $res_spans {lindex $span 0}]]
set span_right [tcl::mathfunc::min {*}[lmap span $res_spans {lindex $span 1}]]
if {$span_right - $span_left < 10} {
    error "resistor rows share too short a span for the guard strap"
}
set strap_x [expr {($span_left+$span_right)/2.0}]
set strap_bottom $top_bank_y
foreach entry $resistors {
    set yc $res_y([lindex $entry 0])
    foreach y [list [expr {$yc-1.495}] [expr {$yc+1.495}]] {
        rect viali [expr {$strap_x-0.085}] [expr {$y-0.085}] [expr {$strap_x+0.085}] [expr {$y+0.085}]
        set strap_bottom [expr {min($strap_bottom, $y-0.2)}]
    }
}
rect metal1 [expr {$strap_x-0.145}] $strap_bottom [expr {$strap_x+0.145}] $top_bank_y

# Side links on metal4, from band to band
foreach net $left_links x $left_x {
    set link_x($net) $x
}
foreach net $left_links {
    set x $link_x($net)
    set y0 $bottom_bus($net)
    set y1 $top_bus($net)
    if {$net == "vssa"} {
        set y0 $bottom_bank_y
        set y1 $top_bank_y
    }
    rect metal4 [expr {$x-0.2}] [expr {$y0-0.2}] [expr {$x+0.2}] [expr {$y1+0.2}]
    foreach band {top bottom} {
        if {$band == "top"} {
            set ybus $top_bus($net)
        } else {
            set ybus $bottom_bus($net)
        }
        via3 $x $ybus
        via2 $x $ybus
        lappend taps [list $band $net $x]
    }
}

# Clash check of the metal3 verticals of each band
foreach a $verticals {
    foreach b $verticals {
        lassign $a band_a net_a xa ya0 ya1
        lassign $b band_b net_b xb yb0 yb1
        if {$band_a != $band_b} continue
        if {$net_a == $net_b && abs($xa-$xb) < 0.4} continue
        if {abs($xa-$xb) < 0.7 && $ya0 < $yb1+0.7 && $yb0 < $ya1+0.7} {
            error "metal3 clash in the $band_a band: $net_a at $xa and $net_b at $xb"
        }
    }
}

# Buses on metal2, as long as their taps need
foreach band {top bottom} {
    if {$band == "top"} {
        set nets $top_buses
    } else {
        set nets $bottom_buses
    }
    foreach net $nets {
        set xs {}
        foreach tap $taps {
            if {[lindex $tap 0] == $band && [lindex $tap 1] == $net} {
                lappend xs [lindex $tap 2]
            }
        }
        if {[llength $xs] == 0} {
            error "bus $net in the $band band has no taps"
        }
        set xs [lsort -real $xs]
        set bus_x0($band,$net) [lindex $xs 0]
        if {$band == "top"} {
            set ybus $top_bus($net)
        } else {
            set ybus $bottom_bus($net)
        }
        rect metal2 [expr {[lindex $xs 0]-0.2}] [expr {$ybus-0.2}] [expr {[lindex $xs end]+0.2}] [expr {$ybus+0.2}]
    }
}

# Dummy ring to vssa: metal5 out to the vssa link
set ring_tap_y [expr {1.5*$pitch_y}]
rect metal5 [expr {$link_x(vssa)-0.8}] [expr {$ring_tap_y-0.8}] $ring_left [expr {$ring_tap_y+0.8}]
via4 $link_x(vssa) $ring_tap_y

# Rails: vssa of both banks to the vssa link, vdda of both banks to its own link
foreach y0 [list $top_bank_y $bottom_bank_y] x0 [list $top_bank_x $bottom_bank_x] sign {1 -1} {
    rect metal1 [expr {$link_x(vssa)-0.2}] [expr {$y0-0.2}] [expr {$x0+0.5}] [expr {$y0+0.2}]
    via1 $link_x(vssa) $y0
    via2 $link_x(vssa) $y0
    via3 $link_x(vssa) $y0
    set yv [expr {$y0 + $sign*$cell_height}]
    rect metal1 [expr {$vdda_x-0.2}] [expr {$yv-0.2}] [expr {$x0+0.5}] [expr {$yv+0.2}]
    via1 $vdda_x $yv
    via2 $vdda_x $yv
    via3 $vdda_x $yv
}
set vdda_top    [expr {$top_bank_y + $cell_height}]
set vdda_bottom [expr {$bottom_bank_y - $cell_height}]
rect metal4 [expr {$vdda_x-0.2}] [expr {$vdda_bottom-0.2}] [expr {$vdda_x+0.2}] [expr {$vdda_top+0.2}]

# Label ports and inner nets on their buses
foreach net $top_buses {
    label_on $net metal2 $bus_x0(top,$net) $top_bus($net)
}
foreach net {ba b1 b2 cin vrefp vrefn} {
    label_on $net metal2 $bus_x0(bottom,$net) $bottom_bus($net)
}
label_on vdda metal1 [expr {$vdda_x+1.0}] $vdda_top

# Write GDS
select top cell
gds write sc_network
quit -noprompt
