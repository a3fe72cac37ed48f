# Layout drawing procedures

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc centred_box {x y size} {
    set half [expr {$size / 2.0}]
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
}

proc via {level x y} {
    switch $level {
        1 {centred_box $x $y 0.26; sky130::via1_draw}
        2 {centred_box $x $y 0.28; sky130::via2_draw}
        3 {centred_box $x $y 0.32; sky130::via3_draw}
    }
}

# Stack vias from metal1 up, on pads large enough for the area rules
proc stack {x y top} {
    for {set level 1} {$level < $top} {incr level} {
        via $level $x $y
        if {$level > 1} {
            centred_box $x $y 0.56
            paint metal$level
        }
    }
}

proc finger_width {w nf} {
    return [format %.2f [expr {double($w) / $nf}]]
}

# Draw each device in a cell of its own, centred on the origin
proc device {cell generator parameters} {
    load $cell
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    set bbox [property FIXED_BBOX]
    return [lmap value $bbox {expr {$value * 0.005}}]
}

proc layer_bbox {cell layer} {
    load $cell
    select top cell
    select area $layer
    set bbox [select bbox]
    select clear
    return [lmap value $bbox {expr {$value * 0.005}}]
}

# Hand-drawn vias between adjacent metals
proc via1 {x y} {
    rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# metal3 pads are stretched along y to meet the 0.24 um2 minimum area
proc via2 {x y} {
    rect m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
