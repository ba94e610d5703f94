# REPLICA ROW
# Source cells left to right, each the unit's two-finger source (drain, vdd, drain). A finger
# is on the replica (a), on the copy (b) or a dummy (x).
set source_cells {{x a} {b b} {a a} {b b} {a a} {b x}}

# FLOOR PLAN
set root [file normalize [file join [file dirname [info script]] ..]]
set output [file join $root build layout bias.gds]
set block_file [file join $root build layout bias_extblock.gds]

set cell_pitch 7.7                 ;# the array's tile width
set first_cell 3.85
set drain_offset 3.38              ;# outer contact columns of a source cell
set well_right [expr {[llength $source_cells] * $cell_pitch}]
set well_bottom -0.4
set well_top 10.8

# Heights, with the lower vdd rail on y = 0 as in the array's tile.
set source_y 2.5
set vbp_y 0.8
set copy_y 4.6                     ;# bias_n drain line
set replica_y 5.3                  ;# replica drain line
set cascode_y 7.0
set vbc_y 8.7
set iref_y 9.3
set rail_y 10.3
set strip_y 12.3                   ;# mirror and resistor, outside the well
set tie_y 13.9
set plate_via_y 15.0
set cap_y 28.9

set cascode_x [expr {$first_cell + 2 * $cell_pitch}]
set diode_x [expr {$first_cell + 4 * $cell_pitch + 0.69}]  ;# source column over the cell's vdd column
set mirror_x 8.0
set resistor_x 30.0
set cap_x {13.1 40.3}
set cap_half 13.1
set vdd_straps {14.0 44.0}
set vbp_trunk 48.0
set iref_riser 50.0
set vdd_riser 52.0
set port_x 54.0
set ring_offset 0.45                ;# NW.f, as in the array

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

# EXTBLOCK
# Magic has no layer for EXTBlock (111/0) and leaves it out of the rppd, so the KLayout deck
# does not see a resistor there. A one-rectangle GDS is written here and read back read-only,
# which makes Magic copy it unchanged into the output.
proc gds_record {type data_type {data ""}} {
    return [binary format Sc2 [expr {4 + [string length $data]}] [list $type $data_type]]$data
}

proc gds_string {text} {
    if {[string length $text] % 2} {append text \0}
    return $text
}

proc write_block_gds {path cell x1 y1 x2 y2} {
    set points [lmap value [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {expr {round($value * 1000)}}]
    set stamp [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set units [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]
    set file [open $path wb]
    puts -nonewline $file [join [list \
        [gds_record 0 2 [binary format S 600]] \
        [gds_record 1 2 $stamp] \
        [gds_record 2 6 [gds_string extblock]] \
        [gds_record 3 5 $units] \
        [gds_record 5 2 $stamp] \
        [gds_record 6 6 [gds_string $cell]] \
        [gds_record 8 0] \
        [gds_record 13 2 [binary format S 111]] \
        [gds_record 14 2 [binary format S 0]] \
        [gds_record 16 3 [binary format I10 $points]] \
        [gds_record 17 0] \
        [gds_record 7 0] \
        [gds_record 4 0]] ""]
    close $file
}

# DEVICES
drc off
snap internal
# Half-width gate contacts, as in the array's unit.
mos_cell pmos source_device 3 3 2 0 0 50
mos_cell pmos replica_cascode 3 0.5 5 1 1
mos_cell pmos vbc_diode 1 1 1 1 0
mos_cell nmos mirror 1 2 4 0 1
new_cell filter
sg13g2::rppd_draw [sg13g2::rppd_check [dict merge [sg13g2::rppd_defaults] \
    {w 1 l 20 bar 0 guard 0 doports 0}]]
new_cell decoupling
sg13g2::cap_cmim_draw [sg13g2::cap_cmim_check [dict merge [sg13g2::cap_cmim_defaults] \
    {w 25 l 25 doports 0}]]

# EXTBlock covers the resistor's pSD, 1.36 um by 21.22 um with the resistor on its side.
set block [list [expr {$resistor_x - 10.61}] [expr {$strip_y - 0.68}] \
    [expr {$resistor_x + 10.61}] [expr {$strip_y + 0.68}]]
write_block_gds $block_file filter_extblock {*}$block
gds readonly true
gds read $block_file
gds readonly false

new_cell bias

# WELL AND RAILS
rect nwell 0 $well_bottom $well_right $well_top
foreach y [list 0 $rail_y] {
    rect nsd 0.3 [expr {$y - 0.15}] [expr {$well_right - 0.3}] [expr {$y + 0.15}]
    rect nsc 0.37 [expr {$y - 0.08}] [expr {$well_right - 0.37}] [expr {$y + 0.08}]
}
rect metal1 0 -0.4 $well_right 0.4
rect metal1 0 [expr {$rail_y - 0.4}] [expr {$vdd_riser + 0.2}] [expr {$rail_y + 0.4}]

# SOURCE ROW
# Every finger keeps the unit's gate contact and its via to the vbp line. A dummy's gate and
# outer column go down to the rail, and the end dummies' columns also rise to the upper rail.
set lines [dict create a {} b {}]
set gate_vias {}
foreach fingers $source_cells index [lsearch -all $source_cells *] {
    set x [expr {$first_cell + $index * $cell_pitch}]
    place source_device source$index $x $source_y
    rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 1.2
    foreach finger $fingers side {-1 1} {
        set inner [expr {$x + $side * 0.925}]
        set outer [expr {$x + $side * 2.455}]
        set column [expr {$x + $side * $drain_offset}]
        if {$finger eq "x"} {
            rect metal1 $inner 0 $outer 0.955
            rect metal1 [expr {$column - 0.13}] 0 [expr {$column + 0.13}] $rail_y
            continue
        }
        rect metal1 $inner [expr {$vbp_y - 0.15}] $outer 0.955
        via via1 [expr {$x + $side * 1.69}] $vbp_y
        lappend gate_vias [expr {$x + $side * 1.69}]
        set line [expr {$finger eq "a" ? $replica_y : $copy_y}]
        rect metal1 [expr {$column - 0.13}] 3.9 [expr {$column + 0.13}] [expr {$line + 0.15}]
        via via1 $column $line
        dict lappend lines $finger $column
    }
}

# Gate line, out to the vbp trunk
rect metal2 [expr {[lindex $gate_vias 0] - 0.2}] [expr {$vbp_y - 0.15}] [expr {$vbp_trunk + 0.2}] [expr {$vbp_y + 0.15}]

# REPLICA CASCODE
# Five of the unit cascode's fingers above the third cell. Sources drop to the replica line,
# drains rise to the iref line, and the gate contact takes vbc on metal3.
place replica_cascode cascode $cascode_x $cascode_y
for {set column 0} {$column <= 5} {incr column} {
    set x [expr {$cascode_x + ($column - 2.5) * 0.88}]
    if {$column % 2 == 0} {
        rect metal1 [expr {$x - 0.13}] [expr {$replica_y - 0.15}] [expr {$x + 0.13}] [expr {$cascode_y - 1.4}]
        via via1 $x $replica_y
        dict lappend lines a $x
    } else {
        via via1 $x [expr {$cascode_y + 1.1}]
        rect metal2 [expr {$x - 0.13}] [expr {$cascode_y + 0.95}] [expr {$x + 0.13}] [expr {$iref_y + 0.15}]
    }
}
set gate_x [expr {$cascode_x - 0.44}]
rect metal1 [expr {$gate_x - 0.2}] [expr {$cascode_y + 1.545}] [expr {$gate_x + 0.2}] [expr {$cascode_y + 1.85}]
via via1 $gate_x $vbc_y
pad metal2 $gate_x $vbc_y
via via2 $gate_x $vbc_y

# Drain lines
foreach finger {a b} y [list $replica_y $copy_y] {
    set columns [lsort -real [dict get $lines $finger]]
    set left [lindex $columns 0]
    if {$finger eq "b"} {set left [expr {$mirror_x - 4.76}]}
    rect metal2 [expr {$left - 0.2}] [expr {$y - 0.15}] [expr {[lindex $columns end] + 0.2}] [expr {$y + 0.15}]
}

# VBC DIODE
# Its source column sits on the vdd column of the cell below.
place vbc_diode diode $diode_x $cascode_y
set source_x [expr {$diode_x - 0.69}]
set drain_x [expr {$diode_x + 0.69}]
rect metal1 [expr {$source_x - 0.13}] 3.9 [expr {$source_x + 0.13}] [expr {$cascode_y - 0.4}]
rect metal1 [expr {$diode_x + 0.3}] [expr {$cascode_y + 0.545}] [expr {$drain_x + 0.13}] [expr {$cascode_y + 0.705}]
rect metal1 [expr {$drain_x - 0.13}] [expr {$cascode_y + 0.2}] [expr {$drain_x + 0.13}] [expr {$cascode_y + 0.705}]
via via1 $drain_x [expr {$cascode_y - 0.1}]
rect metal2 [expr {$drain_x - 0.15}] [expr {$cascode_y - 0.3}] [expr {$drain_x + 0.15}] $vbc_y
pad metal2 $drain_x $vbc_y
via via2 $drain_x $vbc_y

# NMOS MIRROR
# Columns bias_n, vss, vbc, vss, bias_n under one gate, so the diode takes the outer fingers
# and the output the inner two (A B B A).
place mirror mirror $mirror_x $strip_y
foreach offset {-4.76 4.76} {
    set x [expr {$mirror_x + $offset}]
    rect metal1 [expr {$x - 0.13}] [expr {$strip_y - 0.705}] [expr {$x + 0.13}] [expr {$strip_y - 0.2}]
}
foreach offset {-2.38 2.38} {
    set x [expr {$mirror_x + $offset}]
    rect metal1 [expr {$x - 0.13}] [expr {$strip_y + 0.4}] [expr {$x + 0.13}] $tie_y
}
set bias_x [expr {$mirror_x - 4.76}]
via via1 $bias_x [expr {$strip_y + 0.1}]
pad metal2 $bias_x [expr {$strip_y + 0.1}]
via via2 $bias_x [expr {$strip_y + 0.1}]
via via2 $bias_x $copy_y
rect metal3 [expr {$bias_x - 0.2}] [expr {$copy_y - 0.2}] [expr {$bias_x + 0.2}] [expr {$strip_y + 0.3}]
via via1 $mirror_x [expr {$strip_y + 0.1}]
rect metal2 [expr {$mirror_x - 0.15}] [expr {$vbc_y - 0.2}] [expr {$mirror_x + 0.15}] [expr {$plate_via_y + 0.2}]
via via2 $mirror_x $vbc_y

# VBC LINE
rect metal3 [expr {$mirror_x - 0.2}] [expr {$vbc_y - 0.15}] $port_x [expr {$vbc_y + 0.15}]
tag vbc metal3 [expr {$port_x - 0.2}] $vbc_y

# FILTER RESISTOR
# On its side in the strip, iref at the west end and vbp at the east end.
place filter filter $resistor_x $strip_y 90
place filter_extblock extblock 0 0
set iref_end [expr {$resistor_x - 10.24}]
set vbp_end [expr {$resistor_x + 10.24}]
rect metal2 [expr {$iref_end - 0.15}] [expr {$iref_y - 0.15}] [expr {$iref_end + 0.15}] $strip_y
rect metal2 $vbp_end [expr {$strip_y - 0.15}] [expr {$vbp_trunk + 0.2}] [expr {$strip_y + 0.15}]

# IREF
rect metal2 [expr {$cascode_x - 1.32 - 0.13}] [expr {$iref_y - 0.15}] [expr {$iref_riser + 0.2}] [expr {$iref_y + 0.15}]
via via2 $iref_riser $iref_y
rect metal3 [expr {$iref_riser - 0.2}] [expr {$iref_y - 0.2}] [expr {$iref_riser + 0.2}] 11.65
rect metal3 [expr {$iref_riser - 0.2}] 11.35 $port_x 11.65
tag iref metal3 [expr {$port_x - 0.2}] 11.5

# VBP TRUNK
# On metal4, so the vbc line and the port stubs on metal3 can cross it.
rect metal4 [expr {$vbp_trunk - 0.2}] [expr {$vbp_y - 0.2}] [expr {$vbp_trunk + 0.2}] [expr {$plate_via_y + 0.2}]
foreach y [list $vbp_y $strip_y] {
    stack $vbp_trunk $y 4 2
}
via via3 $vbp_trunk 2.0
rect metal3 [expr {$vbp_trunk - 0.2}] 1.85 $port_x 2.15
tag vbp metal3 [expr {$port_x - 0.2}] 2.0

# DECOUPLING CAPACITORS
# vbc on the west plate, vbp on the east one. Each bottom plate gets a metal5 tab down to its
# via, 1.4 um below the MIM, and a TopMetal1 strap takes each top plate to the upper rail.
foreach x $cap_x name {cap_vbc cap_vbp} via_x [list $mirror_x $vbp_trunk] strap $vdd_straps {
    place decoupling $name $x $cap_y
    if {$via_x == $mirror_x} {
        stack $via_x $plate_via_y 5 2
    } else {
        via via4 $via_x $plate_via_y
    }
    rect metal5 [expr {$via_x - 0.3}] [expr {$plate_via_y - 0.3}] [expr {$via_x + 0.3}] [expr {$cap_y - $cap_half + 0.5}]
    stack $strap $rail_y 5
    pad metal5 $strap $rail_y 0.5
    via via5 $strap $rail_y
    rect metal6 [expr {$strap - 1.0}] [expr {$rail_y - 1.0}] [expr {$strap + 1.0}] $cap_y
}

# VDD PORT
stack $vdd_riser $rail_y 3
rect metal3 [expr {$vdd_riser - 0.2}] [expr {$rail_y - 0.15}] $port_x [expr {$rail_y + 0.15}]
tag vdd metal3 [expr {$port_x - 0.2}] $rail_y

# SUBSTRATE TIE
# A p+ ring round the block and a strip over the mirror and the resistor, labelled vss on the
# ring's east side.
set ring_left [expr {-$ring_offset}]
set ring_right [expr {$port_x + 0.6}]
set ring_bottom [expr {$well_bottom - $ring_offset}]
set ring_top [expr {$cap_y + $cap_half + 0.6}]
foreach {layer half} {psd 0.15 psc 0.08 metal1 0.19} {
    rect $layer [expr {$ring_left - $half}] [expr {$ring_bottom - $half}] [expr {$ring_right + $half}] [expr {$ring_bottom + $half}]
    rect $layer [expr {$ring_left - $half}] [expr {$ring_top - $half}] [expr {$ring_right + $half}] [expr {$ring_top + $half}]
    rect $layer [expr {$ring_left - $half}] $ring_bottom [expr {$ring_left + $half}] $ring_top
    rect $layer [expr {$ring_right - $half}] $ring_bottom [expr {$ring_right + $half}] $ring_top
}
rect psd 1.0 [expr {$tie_y - 0.15}] 46.0 [expr {$tie_y + 0.15}]
rect psc 1.07 [expr {$tie_y - 0.08}] 45.93 [expr {$tie_y + 0.08}]
rect metal1 $ring_left [expr {$tie_y - 0.19}] $ring_right [expr {$tie_y + 0.19}]
tag vss metal1 [expr {$ring_right + 0.17}] [expr {($ring_bottom + $ring_top) / 2}]

select top cell
gds write $output
quit -noprompt
