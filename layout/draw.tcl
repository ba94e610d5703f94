# DRAWING HELPERS
proc c {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [c $x1]um [c $y1]um [c $x2]um [c $y2]um
    paint $layer
}

proc via {type x y} {
    set half [expr {$type eq "via5" ? 0.31 : 0.1}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pad {layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from metal "bottom" up to metal "top", with landing pads between.
proc stack {x y top {bottom 1}} {
    for {set level $bottom} {$level < $top} {incr level} {
        if {$level > $bottom} {pad metal$level $x $y}
        via via$level $x $y
    }
}

proc place {cell name x y {orientation ""}} {
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [c $x]um [c $y]um
    } else {
        getcell $cell child 0 0 parent [c $x]um [c $y]um $orientation
    }
    identify $name
}

proc tag {text layer x y} {
    box values [c $x]um [c $y]um [c $x]um [c $y]um
    label $text center $layer
}

proc new_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

proc mos_cell {kind name width length fingers top_contact joined {coverage 100}} {
    new_cell $name
    set parameters [dict merge [sg13g2::sg13_lv_${kind}_defaults] [list \
        w $width l $length nf $fingers guard 0 topc $top_contact botc [expr {1 - $top_contact}] \
        viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates $joined polycov $coverage]]
    sg13g2::sg13_lv_${kind}_draw [sg13g2::sg13_lv_${kind}_check $parameters]
}
