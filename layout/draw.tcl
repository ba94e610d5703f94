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

proc mos_cell {kind name width length fingers top_contact joined {coverage 100} {diffusion_coverage 100}} {
    new_cell $name
    set parameters [dict merge [sg13g2::sg13_lv_${kind}_defaults] [list \
        w $width l $length nf $fingers guard 0 topc $top_contact botc [expr {1 - $top_contact}] \
        viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates $joined polycov $coverage \
        diffcov $diffusion_coverage]]
    sg13g2::sg13_lv_${kind}_draw [sg13g2::sg13_lv_${kind}_check $parameters]
}

# ORDER TABLE
proc read_order {path} {
    set file [open $path]
    set places [dict create]
    foreach line [split [read $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 0]]} {
            error "order table: bad line '$line'"
        }
        lassign $line entry row column
        foreach value [list $entry $row $column] limit {63 7 7} {
            if {![string is integer -strict $value] || $value < 0 || $value > $limit} {
                error "order table: value out of range in '$line'"
            }
        }
        if {[dict exists $places $entry]} {error "order table: entry $entry given twice"}
        dict for {other place} $places {
            if {$place eq [list $row $column]} {error "order table: quad $row $column given twice"}
        }
        dict set places $entry [list $row $column]
    }
    close $file
    if {[dict size $places] != 64} {error "order table: [dict size $places] entries, not 64"}
    return $places
}
