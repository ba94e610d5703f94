# FLOOR PLAN
# x is the array's own coordinate, so every gate pair leaves the row's top edge right under
# its track in the array's gate channel.
set root [file normalize [file join [file dirname [info script]] ..]]
set order_file [file join $root layout switching_order.txt]
set output [file join $root build layout cell_row.gds]

set quads 8
set column_pitch 50.4              ;# the array's quad columns
set first_column 10.1
set first_track 35.7               ;# gp of quad row 0, from the column's left edge
set track_pitch 0.6                ;# gp and gn alternate
set cell_pitch 5.6
set slot_offset -0.7               ;# keeps the ninth cell's pins 0.6 um left of its tracks
set pins {gp 0.6 gn 1.2}           ;# gate pins on the cells' top edge
set gate_layers {gp 2 gn 4}        ;# metal of each gate's risers and verticals
set inputs {clkc 0.6 row 1.2 row_next 1.8 col 2.4}
set rail_vias {3.6 5.0}            ;# TopVia1 spacing
set lane_run 36.0                  ;# every in-row gate run, longer than the farthest cell's
set lane_pitch 1.2                  ;# a vdd shield between every two lanes
set line_pitch 0.6
set clock_line {-3.0 -1.0}         ;# metal3, under the cells
set first_line -4.0
set strap_half 1.2                 ;# TopMetal1 over each rail

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

# LEAF CELLS
drc off
snap internal
source [file join [file dirname [info script]] cell.tcl]
source [file join [file dirname [info script]] clock_buffer.tcl]
clock_buffer_draw $cell_height
set height $cell_height
set first_lane [expr {$height + 2.0}]
set top [expr {$first_lane + 18 * $lane_pitch}]

# DECODER LINES
# Cell k = 8r + c takes row r, row r + 1 and column c. Row 0 is the tied-high line, row 8
# and column 7 the tied-low line. The LSB cells take high, low and their bit.
set lines {row1 row2 row3 row4 row5 row6 row7 col0 col1 col2 col3 col4 col5 col6 lsb0 lsb1 high low}
proc line_y {name} {
    global lines first_line line_pitch
    set index [lsearch $lines $name]
    if {$index < 0} {error "decoder line $name unknown"}
    return [expr {$first_line - $index * $line_pitch}]
}

proc taps {cell} {
    if {$cell == 63} {return {high low lsb0}}
    if {$cell == 64} {return {high low lsb1}}
    set row [expr {$cell / 8}]
    set column [expr {$cell % 8}]
    return [list [expr {$row == 0 ? "high" : "row$row"}] [expr {$row == 7 ? "low" : "row[expr {$row + 1}]"}] \
        [expr {$column == 7 ? "low" : "col$column"}]]
}

# SLOTS
# Slot s of a quad column holds the cell whose gate pair uses track pair s of that column's
# channel: quad row s, and slot 8 the second LSB cell.
set slots [dict create]
dict for {entry place} [read_order $order_file] {
    lassign $place row column
    if {$entry == 63} {
        dict set slots 64 [list $column $row]
        dict set slots 63 [list $column 8]
    } else {
        dict set slots $entry [list $column $row]
    }
}
set buffer_slot {3 8}

proc slot_x {column slot} {
    global first_column column_pitch slot_offset cell_pitch
    return [expr {$first_column + $column * $column_pitch + $slot_offset + $slot * $cell_pitch}]
}

proc track_x {column slot gate} {
    global first_column column_pitch first_track track_pitch
    set offset [expr {$gate eq "gp" ? 0 : 1}]
    return [expr {$first_column + $column * $column_pitch + $first_track + (2 * $slot + $offset) * $track_pitch}]
}

# Lanes fall as the slot rises, so no riser meets another cell's track.
proc lane_y {slot gate} {
    global first_lane lane_pitch
    set offset [expr {$gate eq "gp" ? 1 : 0}]
    return [expr {$first_lane + (2 * (8 - $slot) + $offset) * $lane_pitch}]
}

new_cell cell_row
set left [expr {[slot_x 0 0] - 3.0}]
set right [expr {[slot_x [expr {$quads - 1}] 8] + 3.0}]

# CELLS
dict for {cell place} $slots {
    lassign $place column slot
    set x [slot_x $column $slot]
    place cell xcell$cell $x 0
    foreach {name offset} $inputs {
        set pin [expr {$x + $offset}]
        if {$name eq "clkc"} {
            rect metal2 [expr {$pin - 0.15}] [expr {[lindex $clock_line 0] + 0.5}] [expr {$pin + 0.15}] 0
            via via2 $pin [expr {[lindex $clock_line 0] + 0.8}]
            continue
        }
        set line [lindex [taps $cell] [lsearch {row row_next col} $name]]
        set y [line_y $line]
        rect metal2 [expr {$pin - 0.15}] [expr {$y - 0.2}] [expr {$pin + 0.15}] 0
        via via2 $pin $y
    }

    # GATE RUNS
    # Each gate rises to its own metal3 lane, which runs lane_run to the left of its track
    # whatever the cell's distance, so every in-row gate run has one length and one load. gp
    # rises on metal2 and gn on metal4: at 0.3 um apart on one layer, each pair coupled by
    # 9 fF, which switching in opposite directions doubled, and the spread reached 54 ps.
    foreach {gate offset} $pins {
        set pin [expr {$x + $offset}]
        set track [track_x $column $slot $gate]
        set y [lane_y $slot $gate]
        set metal metal[dict get $gate_layers $gate]
        if {$track - $pin < 0.59 || $track - $pin > $lane_run} {error "cell $cell: $gate pin at $pin, track at $track"}
        if {$gate eq "gn"} {
            rect metal2 [expr {$pin - 0.15}] [expr {$height - 0.2}] [expr {$pin + 0.15}] [expr {$height + 0.6}]
            stack $pin [expr {$height + 0.4}] 4 2
        }
        rect $metal [expr {$pin - 0.15}] $height [expr {$pin + 0.15}] [expr {$y + 0.15}]
        rect metal3 [expr {$track - $lane_run}] [expr {$y - 0.15}] [expr {$track + 0.15}] [expr {$y + 0.15}]
        rect $metal [expr {$track - 0.15}] [expr {$y - 0.15}] [expr {$track + 0.15}] $top
        foreach at [list $pin $track] {
            via [expr {$gate eq "gp" ? "via2" : "via3"}] $at $y
        }
        tag $gate$cell $metal $track [expr {$top - 0.2}]
    }
}

# CLOCK BUFFER
set buffer_x [eval slot_x $buffer_slot]
place clock_buffer xclock $buffer_x 0
rect metal2 [expr {$buffer_x + 0.45}] [lindex $clock_line 0] [expr {$buffer_x + 2.85}] 0
for {set x 0.7} {$x < 2.7} {set x [expr {$x + 0.5}]} {
    foreach y {-2.5 -2.0 -1.5} {via via2 [expr {$buffer_x + $x}] $y}
}
foreach {name offset} {clk 1.8 clkr 2.4} {
    set x [expr {$buffer_x + $offset}]
    rect metal2 [expr {$x - 0.15}] $height [expr {$x + 0.15}] $top
    tag $name metal2 $x [expr {$top - 0.2}]
}

# LANE SHIELDS
# vdd lines on metal3 above and below every lane, tied at both ends of the row.
set shields {}
for {set index 0} {$index <= 18} {incr index} {
    lappend shields [expr {$first_lane + ($index - 0.5) * $lane_pitch}]
}
foreach y $shields {
    rect metal3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}
foreach x [list [expr {$left + 0.8}] [expr {$right - 0.8}]] {
    rect metal2 [expr {$x - 0.2}] [expr {$height - 0.6}] [expr {$x + 0.2}] [expr {[lindex $shields end] + 0.2}]
    via via1 $x [expr {$height - 0.4}]
    foreach y $shields {via via2 $x $y}
}

# CELL CLOCK
# One metal3 line from the buffer both ways, under every cell.
rect metal3 [expr {[slot_x 0 0] - 0.5}] [lindex $clock_line 0] [expr {[slot_x [expr {$quads - 1}] 7] + 6.0}] [lindex $clock_line 1]
tag clkc metal3 [expr {$buffer_x + 4.0}] [expr {[lindex $clock_line 0] + 1.0}]

foreach name $lines {
    set y [line_y $name]
    rect metal3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    if {$name ni {high low}} {tag $name metal3 [expr {$left + 0.3}] $y}
}

# RAILS
# Metal1 rails join the cells' own. TopMetal1 straps carry the supply along the row, with a
# stack onto the rails in every cell.
foreach y [list 0.4 [expr {$height - 0.4}]] {
    rect metal1 $left [expr {$y - 0.4}] $right [expr {$y + 0.4}]
    rect metal6 $left [expr {$y - $strap_half}] $right [expr {$y + $strap_half}]
}
foreach x [concat [lmap place [dict values $slots] {eval slot_x $place}] [list $buffer_x]] {
    foreach offset $rail_vias {
        foreach y [list 0.4 [expr {$height - 0.4}]] {
            stack [expr {$x + $offset}] $y 5
            pad metal5 [expr {$x + $offset}] $y 0.5
            via via5 [expr {$x + $offset}] $y
        }
    }
}
tag vdd metal6 [expr {$buffer_x + 2.8}] [expr {$height - 0.4}]
tag vss metal6 [expr {$buffer_x + 2.8}] 0.4

# The tied lines meet the rails at the left end.
foreach name {high low} x [list [expr {$left + 0.8}] [expr {$left + 1.6}]] {
    set y [line_y $name]
    set rail [expr {$name eq "high" ? $height - 0.4 : 0.4}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$rail + 0.2}]
    via via2 $x $y
    via via1 $x $rail
}

select top cell
gds write $output
quit -noprompt
