# SWITCH PAIR
# The devices of xschem/switch_pair.sch, placed left to right in one well on the tail: drain,
# gate and source nets, then total width, length and fingers as in the schematic.
set switch_devices {
    {outp gn outp 4 0.13 2}
    {outp gp tail 8 0.13 2}
    {outn gn tail 8 0.13 2}
    {outn gp outn 4 0.13 2}
}
set switch_cap {5 5}               ;# MIM from vdd (top plate) to the tail, w and l; {} for none
set output_contacts 2              ;# per output column

# FLOOR PLAN
set root [file normalize [file join [file dirname [info script]] ..]]
set order_file [file join $root layout switching_order.txt]
set output [file join $root build layout array.gds]

set tile_width 7.7
set tile_height 9.0
set quad_height [expr {2 * $tile_height}]
set quads 8
set well_gap 1.8                   ;# NW.b1, wells on different nets
set track_pitch 0.6
set track_widths {metal2 0.32 metal5 0.24}  ;# the wider metal2 line matches the metal5 line's load
set tracks 22                      ;# 18 gate lines and two vdd shields at each side
set strap_width 2.0
set tie_gap 0.3                    ;# NW.f, n-well to substrate tie
set spine_width 2.0
set bias_channel 2.4               ;# vbc and vbp spines left of every quad column

# Heights in the tile, whose rail lies on its lower edge.
set source_y 2.5
set cascode_y 6.25
set vbp_y 0.8
set vbc_y 4.4                      ;# the line, clear of the switch pair's wiring
set vbc_pad_y 7.95
set drain_top 8.85

# Offsets from the quad centre.
set out_offset 1.2                  ;# drain vias
set line_offset 3.5                 ;# outp and outn lines, far apart to keep their coupling low
set shield_offset 5.0               ;# vdd lines between the outputs and the gate stubs
set tail_offsets {-0.3 0.3}
set stub_offsets {{5.9 6.45} {7.0 7.55}}  ;# gp on metal3 and gn on metal4, for each slot

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

# DEVICES
drc off
snap internal
# Half-width gate contacts leave room for the vdd strip to pass between them.
mos_cell pmos source_device 3 3 2 0 0 50
mos_cell pmos cascode_device 3 0.5 2 1 0
# Output columns keep only the Metal1 that their contacts need, because Magic gives one
# feedthrough dummy the whole Metal1 area of the output net as a junction. The kit floors the
# coverage at 20 percent and applies it to the tail column too.
set switch_cells [dict create]
foreach device $switch_devices {
    lassign $device drain gate source width length fingers
    set key [list $width $length $fingers]
    if {![dict exists $switch_cells $key]} {
        set name switch_device[dict size $switch_cells]
        set finger [expr {double($width) / $fingers}]
        set column [expr {$output_contacts * 0.34 - 0.18}]  ;# 0.16 um contacts, 0.18 um apart
        set coverage [expr {max(20, ceil(100 * $column / ($finger - 0.14)))}]  ;# of the finger less its 0.07 um ends
        mos_cell pmos $name $finger $length $fingers 1 [expr {$fingers > 1}] 100 $coverage
        dict set switch_cells $key $name
    }
}
if {$switch_cap ne ""} {
    new_cell tail_cap
    lassign $switch_cap width length
    sg13g2::cap_cmim_draw [sg13g2::cap_cmim_check [dict merge [sg13g2::cap_cmim_defaults] \
        [list w $width l $length doports 0]]]
}

# UNIT TILE
# One source under its cascode on the shared vdd well, with the well tie and rail on the lower
# edge. A dummy has every node tied to vdd in metal. With drain_on_vdd the cascode drain goes
# to the rail instead of the tail bar. The wiring follows the generated devices' contacts at
# source_y and cascode_y.
proc tile {name kind} {
    global tile_width tile_height source_y cascode_y vbp_y vbc_y vbc_pad_y drain_top
    new_cell $name
    set x [expr {$tile_width / 2}]
    set dummy [expr {$kind eq "dummy"}]

    rect nwell 0 -0.4 $tile_width $tile_height
    place source_device source $x $source_y
    place cascode_device cascode $x $cascode_y

    # Tie and rail
    rect nsd 0.3 -0.15 [expr {$tile_width - 0.3}] 0.15
    rect nsc 0.37 -0.08 [expr {$tile_width - 0.37}] 0.08
    rect metal1 0 -0.4 $tile_width 0.4

    # Source
    foreach side {-1 1} {
        set inner [expr {$x + $side * 0.925}]
        set outer [expr {$x + $side * 2.455}]
        rect metal1 $inner [expr {$dummy ? 0 : $vbp_y - 0.15}] $outer 0.955
        rect metal1 [expr {$x + $side * 3.25}] 4.0 [expr {$x + $side * 3.51}] 4.52
        if {!$dummy} {via via1 [expr {$x + $side * 1.69}] $vbp_y}
    }
    rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 1.2
    rect metal1 [expr {$x - 3.51}] 4.24 [expr {$x + 3.51}] 4.52
    if {$dummy} {
        rect metal1 [expr {$x - 0.13}] 4.0 [expr {$x + 0.13}] 4.24
    } else {
        rect metal2 [expr {$x - 1.89}] [expr {$vbp_y - 0.15}] [expr {$x + 1.89}] [expr {$vbp_y + 0.15}]
        via via2 $x $vbp_y
    }

    # Cascode
    rect metal1 [expr {$x - 0.13}] 4.52 [expr {$x + 0.13}] 4.75
    rect metal1 [expr {$x - 0.67}] 7.795 [expr {$x + 0.67}] 8.1
    if {$dummy} {
        rect metal1 [expr {$x - 1.01}] 7.5 [expr {$x + 1.01}] 8.1
        return
    }
    via via1 $x $vbc_pad_y
    pad metal2 $x $vbc_pad_y
    rect metal2 [expr {$x - 0.15}] [expr {$vbc_y - 0.15}] [expr {$x + 0.15}] $vbc_pad_y
    via via2 $x $vbc_y
    set top [expr {$kind eq "drain_on_vdd" ? 7.6 : $drain_top}]
    foreach side {-1 1} {
        set drain [expr {$x + $side * 0.88}]
        via via1 $drain 7.38
        rect metal2 [expr {$drain - 0.13}] 7.2 [expr {$drain + 0.13}] $top
    }
    if {$kind eq "drain_on_vdd"} {
        foreach side {-1 1} {
            rect metal2 [expr {$x + $side * 0.75}] 7.2 [expr {$x + $side * 2.9}] 7.5
            rect metal2 [expr {$x + $side * 2.6}] -0.15 [expr {$x + $side * 2.9}] 7.5
            via via1 [expr {$x + $side * 2.75}] 0
        }
    }
}

tile unit_tile unit
tile dummy_tile dummy
tile dummy_unit_tile drain_on_vdd

# SWITCH PAIR CELL
# Origin at the well's lower left corner, level with the quad centre. Each device is centred on
# its output vias, every gate rises in metal1 above the tallest device, and a metal2 riser takes
# it to its stub, on metal3 for gp and metal4 for gn.
# The kit's generator draws a device with gate contacts on top only 0.095 um below its origin,
# and centres the diffusion contacts on the finger.
proc device_geometry {device} {
    global tail_offsets out_offset
    lassign $device drain gate source width length fingers
    set pitch [expr {$length + 0.38}]
    set finger [expr {double($width) / $fingers}]
    set centre [expr {$drain eq "outp" ? $out_offset : -$out_offset}]
    if {$source eq "tail"} {
        foreach tail $tail_offsets {
            if {abs($tail - $centre) > $finger / 2 - 0.27} {error "switch device $device is too short for its vias"}
        }
    }
    return [list $pitch [expr {$fingers * $pitch + 0.3}] [expr {$centre + 0.095}] \
        [expr {$centre - $finger / 2}] [expr {$centre + $finger / 2}]]
}

set switch_layout {}
set x 0.41
foreach device $switch_devices {
    lassign [device_geometry $device] pitch diffusion y bottom top
    lappend switch_layout [list $device [expr {$x + $diffusion / 2}] $y $pitch $bottom $top]
    set x [expr {$x + $diffusion + 0.4}]
}
set slot_width [expr {$x - 0.4 + 0.41}]
set gate_via_y [expr {[tcl::mathfunc::max {*}[lmap placed $switch_layout {lindex $placed 5}]] + 0.65}]
set tie_y [expr {[tcl::mathfunc::min {*}[lmap placed $switch_layout {lindex $placed 4}]] - 0.63}]
set switch_top [expr {[tcl::mathfunc::max {*}[lmap placed $switch_layout {lindex $placed 5}]] + 0.4}]

# Contact columns of a placed device: {x net}, left to right.
proc switch_columns {placed} {
    lassign $placed device centre y pitch
    lassign $device drain gate source width length fingers
    set columns {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend columns [list [expr {$centre + ($i - $fingers / 2.0) * $pitch}] [expr {$i % 2 ? $source : $drain}]]
    }
    return $columns
}

proc switch_pair {name slot} {
    global switch_layout switch_cells slot_width gate_via_y tie_y switch_top switch_cap
    global tail_offsets out_offset line_offset stub_offsets tile_height well_gap
    new_cell $name
    set tail_y [lindex $tail_offsets $slot]
    set stubs [dict create gp [lindex $stub_offsets $slot 0] gn [lindex $stub_offsets $slot 1]]
    set outputs [dict create outp $out_offset outn [expr {-$out_offset}]]

    rect nwell 0 [expr {$tie_y - 0.42}] $slot_width $switch_top

    # Tie to the tail
    rect nsd 0.3 [expr {$tie_y - 0.15}] [expr {$slot_width - 0.3}] [expr {$tie_y + 0.15}]
    rect nsc 0.37 [expr {$tie_y - 0.08}] [expr {$slot_width - 0.37}] [expr {$tie_y + 0.08}]
    rect metal1 0.3 [expr {$tie_y - 0.15}] [expr {$slot_width - 0.3}] [expr {$tie_y + 0.15}]

    set count 0
    foreach placed $switch_layout {
        lassign $placed device centre y pitch bottom top
        lassign $device drain gate source width length fingers
        place [dict get $switch_cells [list $width $length $fingers]] device[incr count] $centre $y
        set ends [dict create]
        foreach column [switch_columns $placed] {
            lassign $column x net
            if {$net eq "tail"} {
                rect metal1 [expr {$x - 0.13}] $tie_y [expr {$x + 0.13}] [expr {$top - 0.07}]
                via via1 $x $tail_y
            } else {
                stack $x [dict get $outputs $net] 3
                dict lappend ends $net $x
            }
        }
        dict for {net xs} $ends {
            set out [dict get $outputs $net]
            foreach layer {metal2 metal3} {
                rect $layer [expr {[lindex $xs 0] - 0.2}] [expr {$out - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$out + 0.2}]
            }
            set line [expr {$out > 0 ? $line_offset : -$line_offset}]
            set x [lindex $xs 0]
            rect metal3 [expr {$x - 0.2}] [expr {min($out, $line) - 0.2}] [expr {$x + 0.2}] [expr {max($out, $line) + 0.2}]
            via via3 $x $line
        }

        set first [expr {$centre - ($fingers - 1) / 2.0 * $pitch}]
        set last [expr {$centre + ($fingers - 1) / 2.0 * $pitch}]
        rect metal1 [expr {$first - 0.13}] [expr {$top + 0.14}] [expr {$last + 0.13}] [expr {$top + 0.3}]
        rect metal1 [expr {$first - 0.13}] [expr {$top + 0.14}] [expr {$first + 0.13}] [expr {$gate_via_y + 0.15}]
        via via1 $first $gate_via_y
        set stub [dict get $stubs $gate]
        rect metal2 [expr {$first - 0.15}] [expr {$gate_via_y - 0.15}] [expr {$first + 0.15}] [expr {$stub + 0.15}]
        via via2 $first $stub
        if {$gate eq "gn"} {
            rect metal3 [expr {$first - 0.24}] [expr {$stub - 0.15}] [expr {$first + 0.24}] [expr {$stub + 0.15}]
            via via3 $first $stub
        }
    }

    # Tail capacitor
    # The MIM lies over the switches. Its plate on metal5 meets the tail bar through vias in the
    # well gap to the left, 0.81 um or more from the MIM (MIM.i), and a TopMetal1 bar joins its
    # top plate to the vdd straps on the rails above and below.
    if {$switch_cap eq ""} return
    set centre [expr {$slot_width / 2}]
    place tail_cap cap $centre 0
    set drop [expr {-$well_gap / 2}]
    for {set level 2} {$level <= 4} {incr level} {
        via via$level $drop $tail_y
        if {$level < 4} {pad metal[expr {$level + 1}] $drop $tail_y}
    }
    rect metal5 [expr {$drop - 0.25}] [expr {$tail_y - 0.25}] $centre [expr {$tail_y + 0.25}]
    rect metal6 [expr {$centre - 1.0}] [expr {-$tile_height}] [expr {$centre + 1.0}] $tile_height
}

switch_pair switch_pair_0 0
switch_pair switch_pair_1 1

# ARRAY
set places [read_order $order_file]
set tail_columns [concat {*}[lmap placed $switch_layout {switch_columns $placed}]]
set first_gate [lindex $switch_layout 0 1]
set first_gate [expr {$first_gate - ([lindex $switch_layout 0 0 5] - 1) / 2.0 * [lindex $switch_layout 0 3]}]
set slot_x [list [expr {2 * $tile_width + $well_gap}] [expr {2 * $tile_width + 2 * $well_gap + $slot_width}]]
set channel_x [expr {[lindex $slot_x 1] + $slot_width + 0.6}]
set column_pitch [expr {ceil(($channel_x + ($tracks + 1) * $track_pitch) * 2) / 2 + $bias_channel}]
set left 0.0
set first_column [expr {$tile_width + $bias_channel}]
set right_ring [expr {$first_column + $quads * $column_pitch}]
set right [expr {$right_ring + $tile_width}]
set bottom [expr {-$tile_height}]
set top [expr {$quads * $quad_height + $tile_height}]
set track_bottom [expr {$bottom - 1.0}]
set track_top [expr {($quads - 1) * $quad_height + $tile_height + [lindex $stub_offsets 1 1] + 0.4}]

new_cell array

proc column_x {column} {
    global first_column column_pitch
    return [expr {$first_column + $column * $column_pitch}]
}

proc track_x {column track} {
    global channel_x track_pitch
    return [expr {[column_x $column] + $channel_x + ($track + 2.5) * $track_pitch}]
}

# Tracks alternate between metal2 and metal5, so lines on one layer lie two pitches apart.
proc track_layer {track} {
    return [expr {$track % 2 ? "metal5" : "metal2"}]
}

proc track {column track} {
    global track_widths track_bottom track_top
    set x [track_x $column $track]
    set half [expr {[dict get $track_widths [track_layer $track]] / 2}]
    rect [track_layer $track] [expr {$x - $half}] $track_bottom [expr {$x + $half}] $track_top
    return $x
}

# Tile columns: the ring at each side and two in every quad column.
set tile_columns [list $left]
for {set column 0} {$column < $quads} {incr column} {
    lappend tile_columns [column_x $column] [expr {[column_x $column] + $tile_width}]
}
lappend tile_columns $right_ring

# RING
set ring 0
foreach x $tile_columns {
    place dummy_tile ring[incr ring] $x 0 v
    place dummy_tile ring[incr ring] $x [expr {$quads * $quad_height}]
}
for {set row 0} {$row < $quads} {incr row} {
    set y [expr {$row * $quad_height}]
    foreach x [list $left $right_ring] {
        place dummy_tile ring[incr ring] $x $y
        place dummy_tile ring[incr ring] $x [expr {$y + $quad_height}] v
    }
}

# QUADS
# Tiles go lower left, lower right, upper left, upper right. An MSB quad feeds one tail bar
# across the centre. The LSB quad splits it: the lower half is tail64 with both lower tiles,
# the upper half tail63 with the upper left tile, beside the dummy unit.
set gate_lines {}
dict for {entry place} $places {
    lassign $place row column
    set x [column_x $column]
    set y [expr {$row * $quad_height}]
    set centre [expr {$y + $tile_height}]
    set lsb [expr {$entry == 63}]
    set kinds [expr {$lsb ? {unit_tile unit_tile unit_tile dummy_unit_tile} : {unit_tile unit_tile unit_tile unit_tile}}]
    foreach kind $kinds position {0 1 2 3} {
        set tile_x [expr {$x + ($position % 2) * $tile_width}]
        if {$position < 2} {
            place $kind tile${entry}_$position $tile_x $y
        } else {
            place $kind tile${entry}_$position $tile_x [expr {$y + $quad_height}] v
        }
    }
    set cells [expr {$lsb ? {64 63} : [list $entry]}]
    foreach cell $cells slot {0 1} {
        if {$cell eq ""} break
        set origin [expr {$x + [lindex $slot_x $slot]}]
        place switch_pair_$slot switch$cell $origin $centre
        set end [expr {$origin + [lindex [lsearch -all -inline -index 1 $tail_columns tail] end 0] + 0.2}]
        set tail [expr {$centre + [lindex $tail_offsets $slot]}]
        if {$lsb} {
            rect metal2 [expr {$x + 2.99}] [expr {$tail - 0.15}] $end [expr {$tail + 0.15}]
        } else {
            rect metal2 [expr {$x + 2.99}] [expr {$centre - 0.45}] $end [expr {$centre + 0.45}]
        }
        tag tail$cell metal2 [expr {$x + 6.0}] $tail
        set tracks_used [expr {$slot == 0 ? [list [expr {2 * $row}] [expr {2 * $row + 1}]] : {16 17}}]
        foreach gate {gp gn} track $tracks_used offset [lindex $stub_offsets $slot] {
            lappend gate_lines [list $gate$cell $column $track [expr {$centre + $offset}]]
        }
    }
}

# GATE CHANNELS
# Every gate line runs the full height of its channel, and every stub crosses the whole channel
# from the leftmost riser, so all lines have one length and one set of crossings.
set stub_left [expr {[lindex $slot_x 0] + $first_gate - 0.2}]
set stub_right [expr {$channel_x + ($tracks + 0.5) * $track_pitch}]
set used [dict create]
proc stub {column layer y} {
    global stub_left stub_right
    rect $layer [expr {[column_x $column] + $stub_left}] [expr {$y - 0.15}] [expr {[column_x $column] + $stub_right}] [expr {$y + 0.15}]
}
foreach line $gate_lines {
    lassign $line name column track stub_y
    set x [track $column $track]
    if {[track_layer $track] eq "metal2"} {
        stub $column metal3 $stub_y
        via via2 $x $stub_y
    } else {
        stub $column metal4 $stub_y
        via via4 $x $stub_y
    }
    tag $name [track_layer $track] $x [expr {$track_bottom + 0.2}]
    dict set used $column,$track 1
}

# An MSB quad has stubs on vdd where the LSB quad has its second pair, so every stub has the
# same neighbours. They meet the outermost shields.
dict for {entry place} $places {
    if {$entry == 63} continue
    lassign $place row column
    lassign [lindex $stub_offsets 1] upper_p upper_n
    set centre [expr {$row * $quad_height + $tile_height}]
    stub $column metal3 [expr {$centre + $upper_p}]
    via via2 [track_x $column [expr {$tracks - 4}]] [expr {$centre + $upper_p}]
    stub $column metal4 [expr {$centre + $upper_n}]
    via via4 [track_x $column [expr {$tracks - 3}]] [expr {$centre + $upper_n}]
}

# The shields on metal2 meet the rails, those on metal5 the TopMetal1 straps.
for {set column 0} {$column < $quads} {incr column} {
    for {set track -2} {$track < $tracks - 2} {incr track} {
        if {[dict exists $used $column,$track]} continue
        set x [track $column $track]
        for {set row 0} {$row < $quads} {incr row} {
            via [expr {[track_layer $track] eq "metal2" ? "via1" : "via5"}] $x [expr {$row * $quad_height}]
        }
    }
}

# VDD
# Rails on metal1 at every quad edge, straps on metal5 over every tile column and on TopMetal1
# over every rail, stacked vias at each crossing.
for {set row 0} {$row <= $quads} {incr row} {
    set y [expr {$row * $quad_height}]
    rect metal1 $left [expr {$y - 0.4}] $right [expr {$y + 0.4}]
    rect metal6 $left [expr {$y - $strap_width / 2}] $right [expr {$y + $strap_width / 2}]
}
foreach x $tile_columns {
    set middle [expr {$x + $tile_width / 2}]
    rect metal5 [expr {$middle - $strap_width / 2}] $bottom [expr {$middle + $strap_width / 2}] $top
    for {set row 0} {$row <= $quads} {incr row} {
        set y [expr {$row * $quad_height}]
        stack $middle $y 5
        via via5 $middle $y
    }
}
tag vdd metal6 [expr {$left + $tile_width / 2 + 1.5}] [expr {$quads * $quad_height}]

# SUBSTRATE TIE
# A p+ ring just outside the wells, contacted all round and labelled vss on metal1. Without it
# Magic leaves the wiring's capacitance to substrate on a floating node.
set ring_offset [expr {$tie_gap + 0.15}]
set ring_left [expr {$left - $ring_offset}]
set ring_right [expr {$right + $ring_offset}]
set ring_bottom [expr {$bottom - $ring_offset}]
set ring_top [expr {$top + $ring_offset}]
foreach {layer half} {psd 0.15 psc 0.08 metal1 0.19} {
    rect $layer [expr {$ring_left - $half}] [expr {$ring_bottom - $half}] [expr {$ring_right + $half}] [expr {$ring_bottom + $half}]
    rect $layer [expr {$ring_left - $half}] [expr {$ring_top - $half}] [expr {$ring_right + $half}] [expr {$ring_top + $half}]
    rect $layer [expr {$ring_left - $half}] $ring_bottom [expr {$ring_left + $half}] $ring_top
    rect $layer [expr {$ring_right - $half}] $ring_bottom [expr {$ring_right + $half}] $ring_top
}
tag vss metal1 [expr {$left + $tile_width / 2}] $ring_bottom

# BIAS LINES
# Two vbp and two vbc lines on metal3 along every row of each quad column, fed from metal2 spines
# left of the column and joined by metal3 buses over the top ring. No bias line crosses a gate
# channel: gp on metal2 and gn on metal5 crossing metal3 put 28 fF more of gp than of gn on vbp,
# and a full-scale step moved vbp by 0.9 mV and the settled codes by up to 1 LSB.
set bias_buses [dict create vbp [expr {$top - 3.0}] vbc [expr {$top - 5.0}]]
set bias_spines [dict create vbp -0.7 vbc [expr {0.7 - $bias_channel}]]
set bias_heights [dict create vbp [list $vbp_y [expr {$quad_height - $vbp_y}]] \
    vbc [list $vbc_y [expr {$quad_height - $vbc_y}]]]
set first_spine [expr {[column_x 0] + [dict get $bias_spines vbc]}]
set last_spine [expr {[column_x [expr {$quads - 1}]] + [dict get $bias_spines vbp]}]
dict for {name bus} $bias_buses {
    rect metal3 [expr {$first_spine - 0.5}] [expr {$bus - 0.25}] [expr {$last_spine + 0.5}] [expr {$bus + 0.25}]
    tag $name metal3 [expr {$first_spine + 0.5}] $bus
    for {set column 0} {$column < $quads} {incr column} {
        set spine [expr {[column_x $column] + [dict get $bias_spines $name]}]
        rect metal2 [expr {$spine - 0.2}] 0 [expr {$spine + 0.2}] [expr {$bus + 0.25}]
        via via2 $spine $bus
        for {set row 0} {$row < $quads} {incr row} {
            foreach height [dict get $bias_heights $name] {
                set y [expr {$row * $quad_height + $height}]
                rect metal3 [expr {$spine - 0.3}] [expr {$y - 0.15}] [expr {[column_x $column] + 2 * $tile_width - 0.3}] [expr {$y + 0.15}]
                via via2 $spine $y
            }
        }
    }
}

# OUTPUTS
# An outp and outn line on metal4 along every row of quads, joined by metal3 spines at the
# right edge. A vdd line outside each keeps the gn stubs, also on metal4, from coupling to outp
# more than the gp stubs do, which would add to the switches' feedthrough.
set outp_spine [expr {$right + 2.0}]
set outn_spine [expr {$right + 7.0}]
foreach spine [list $outp_spine $outn_spine] name {outp outn} {
    rect metal3 [expr {$spine - $spine_width / 2}] 0 [expr {$spine + $spine_width / 2}] [expr {$quads * $quad_height}]
    tag $name metal3 $spine [expr {$quads * $quad_height / 2}]
}
for {set row 0} {$row < $quads} {incr row} {
    set centre [expr {$row * $quad_height + $tile_height}]
    foreach spine [list $outp_spine $outn_spine] offset [list $line_offset [expr {-$line_offset}]] {
        set y [expr {$centre + $offset}]
        rect metal4 $left [expr {$y - 0.25}] [expr {$spine + $spine_width / 2}] [expr {$y + 0.25}]
        foreach dx {-0.5 0 0.5} {via via3 [expr {$spine + $dx}] $y}
    }
    foreach offset [list $shield_offset [expr {-$shield_offset}]] {
        set y [expr {$centre + $offset}]
        rect metal4 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
        foreach x $tile_columns {via via4 [expr {$x + $tile_width / 2}] $y}
    }
}

select top cell
gds write $output
quit -noprompt
