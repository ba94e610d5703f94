# DEVICE HELPERS
set cell_width 5.6
set cell_shapes [dict create]

proc cell_device {name kind width length top {fingers 1}} {
    global cell_shapes
    mos_cell $kind $name $width $length $fingers $top [expr {$fingers > 1}]
    dict set cell_shapes $name [list $width $length $top]
}

# Places a device by its gate centre and the lower edge of its channel.
proc cell_put {name instance x bottom} {
    global cell_shapes
    lassign [dict get $cell_shapes $name] width length top
    set shift [expr {$length > 0.2 ? 0.1 : 0.095}]
    set origin [expr {$bottom + $width / 2.0 + ($top ? $shift : -$shift)}]
    place $name $instance $x $origin
}

# A shape, or a via by its centre, and its mirror about the cell's centre line.
proc cell_both {layer x1 y1 {x2 ""} {y2 ""}} {
    global cell_width
    if {$x2 eq ""} {
        via $layer $x1 $y1
        via $layer [expr {$cell_width - $x1}] $y1
        return
    }
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$cell_width - $x2}] $y1 [expr {$cell_width - $x1}] $y2
}

# Via1 and via2 with landings long in y.
proc cell_via1 {x y} {
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    via via1 $x $y
}

proc cell_via2 {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    via via2 $x $y
}

# DEVICES
cell_device cell_n04b nmos 0.4 0.13 0
cell_device cell_n03t nmos 0.3 0.13 1
cell_device cell_n10t nmos 1.0 0.13 1
cell_device cell_n05t nmos 0.5 0.13 1
cell_device cell_n06t_pair nmos 0.6 0.13 1 2
cell_device cell_n06b_pair nmos 0.6 0.13 0 2
cell_device cell_nkt nmos 0.15 0.5 1
cell_device cell_nkb nmos 0.15 0.5 0
cell_device cell_n12t_pair nmos 1.2 0.13 1 2
cell_device cell_p12b_pair pmos 1.2 0.13 0 2
cell_device cell_p10b_pair pmos 1.0 0.13 0 2
cell_device cell_p12b pmos 1.2 0.13 0
cell_device cell_pkt pmos 0.15 0.5 1
cell_device cell_pkb pmos 0.15 0.5 0
cell_device cell_p10b pmos 1.0 0.13 0
cell_device cell_p03t pmos 0.3 0.13 1
cell_device cell_p05b pmos 0.5 0.13 0
cell_device cell_p05t pmos 0.5 0.13 1
cell_device cell_p06b pmos 0.6 0.13 0

# CELL
proc cell_draw {} {
    global cell_width cell_height

    new_cell cell

    # FLOOR PLAN
    # Vias of different nets stay more than 0.22 um apart in x or y: Magic's GDS reader
    # merges vias at that spacing into one contact, which shorts the nets on extraction.
    # Metal2 carries the vertical lines on fixed tracks; metal3 carries the pins' lines up the
    # left edge, clkc up the right and decode and decode_b through the middle.
    set track [dict create x_on 0.86 on_b 1.27 gp 2.5 gn 3.1 off_b 4.33 x_off 4.74]
    # Between the latch and the precharge devices the lines run one place further out, so
    # that gp and gn lie between state and state_b, which are quiet at the precharge edge.
    set lane [dict create x_on 0.45 on_b 0.86 on 1.27 state 1.68 gp 2.09 \
        gn 3.51 state_b 3.92 off 4.33 off_b 4.74 x_off 5.15]
    set column [dict create row 0.44 row_next 0.86 col 1.27 decode_b 1.68 decode 3.92 clkc 4.74]
    set decode_bottom 1.45
    set latch_bottom 3.7
    set set_bottom 6.3                 ;# on and off drivers
    set clear_bottom 8.15              ;# state and state_b pull-downs
    set keeper_n_bottom 10.04
    set driver_n_bottom 11.04
    set driver_p_bottom 13.03          ;# gate contacts 0.19 um above the NMOS ones
    set keeper_p_bottom 15.08
    set clear_p_bottom 16.23           ;# state and state_b pull-ups
    set set_p_bottom 18.13             ;# on and off pull-ups
    set precharge_bottom 19.88         ;# M14 and M15
    set latch_p_bottom 21.79
    set decode_p_bottom 23.38
    set cell_height 25.5
    set well_bottom [expr {$driver_n_bottom + 1.52}]

    # RAILS AND SUBSTRATE TIE
    rect metal1 0 0 $cell_width 0.8
    rect psd 0.3 0.25 5.3 0.55
    rect psc 0.37 0.32 5.23 0.48

    # Supply straps up both edges, clear of every metal2 track's via landings.
    rect metal1 0.3 0.8 0.55 [expr {$driver_n_bottom + 0.67}]
    rect metal1 5.1 0.8 5.3 [expr {$driver_n_bottom + 0.67}]

    # DECODE ROW
    # The decode NMOS take their gate contacts below, right over the pins; M8 and M9 on top.
    cell_put cell_n04b m4 1.18 $decode_bottom
    cell_put cell_n04b m5 2.22 $decode_bottom
    cell_put cell_n04b m6 2.73 $decode_bottom
    cell_put cell_n03t m8 3.77 $decode_bottom
    cell_put cell_n10t m9 4.79 $decode_bottom

    # Sources: the outer vss columns of M5 and M6 step out past the gate contacts to the rail.
    rect metal1 1.75 0.8 1.91 1.68
    rect metal1 1.75 1.52 1.835 1.68
    rect metal1 3.04 0.8 3.2 1.68
    rect metal1 3.115 1.52 3.645 1.68
    rect metal1 3.385 0.8 3.645 1.68
    rect metal1 4.915 0.8 5.175 1.52

    # pull_down_mid joins M4 and the middle column over the top.
    rect metal1 1.305 1.78 1.565 2.12
    rect metal1 2.345 1.78 2.605 2.12
    rect metal1 1.305 1.96 2.605 2.12

    # PINS AND INPUT LINES
    # Each pin meets its gate contact just above the rail and climbs on metal3. The lines step
    # left one after the other, so none crosses another, and run up the left edge to the PMOS.
    rect metal2 0.45 0 0.75 0.7
    rect metal2 1.05 0 1.35 1.3
    rect metal2 1.65 0 1.95 0.81
    rect metal2 1.65 0.61 2.32 0.81
    rect metal2 2.12 0.61 2.32 1.3
    rect metal2 2.25 0 2.55 0.4
    rect metal2 2.25 0.2 2.83 0.4
    rect metal2 2.63 0.2 2.83 1.745
    foreach x {1.18 2.22 2.73} {
        rect metal1 [expr {$x - 0.13}] 0.98 [expr {$x + 0.13}] 1.33
        via via1 $x 1.155
    }
    via via2 1.18 1.155
    via via2 2.22 1.155
    via via2 2.73 1.6                  ;# lets clkc pass under the col line
    rect metal3 0.34 1.055 1.325 1.255
    rect metal3 2.12 1.01 2.32 1.675
    rect metal3 0.76 1.475 2.32 1.675
    rect metal3 2.63 1.455 2.83 2.085
    rect metal3 1.17 1.885 2.83 2.085

    # clkc crosses under the other lines on the rail and climbs the right edge. It stays
    # 0.21 um clear of the rail via window's landings, left of x 3.19 and above y 1.0.
    via via2 0.6 0.55
    rect metal3 0.455 0.45 3.19 0.65
    rect metal3 2.99 0.45 3.19 1.2
    rect metal3 2.99 1.0 4.84 1.2

    # M9 gate: the clkc line drops onto its gate contact.
    rect metal1 4.635 2.59 4.92 2.91
    rect metal2 4.59 2.495 4.89 2.975
    via via1 4.74 2.735
    via via2 4.74 2.735

    # decode_b: M4 drain to the M8 gate on a metal1 line, up on metal3.
    rect metal1 0.795 1.78 1.055 2.55
    rect metal1 0.795 2.34 3.9 2.55
    rect metal1 3.69 2.05 3.85 2.34
    rect metal2 1.58 2.1 1.78 2.82
    via via1 1.68 2.445
    via via2 1.68 2.445

    # decode: M8 drain, up on metal3.
    rect metal1 3.895 1.21 4.155 1.68
    cell_via1 4.025 1.355
    rect metal2 3.925 1.21 4.125 2.145
    rect metal2 3.82 1.855 4.125 2.145
    cell_via2 3.92 2.0

    # LATCH INPUT ROW
    # One diffusion: on_b, M16, x_on, M10, tail, M11, x_off, M17, off_b. Every gate contact is
    # on top, so the three inner columns leave downwards on metal1.
    foreach name {m16 m10 m11 m17} x {2.035 2.545 3.055 3.565} {
        cell_put cell_n10t $name $x $latch_bottom
    }

    # tail runs under the row to M9.
    rect metal1 2.67 2.995 2.93 3.77
    rect metal1 2.67 2.995 4.455 3.155
    rect metal1 4.295 2.22 4.455 3.155
    rect metal1 4.295 2.22 4.665 2.38

    # x_on and x_off drop below the row and turn out to their tracks.
    rect metal1 2.16 3.25 2.42 3.77
    rect metal1 0.755 3.25 2.42 3.54
    cell_via1 [dict get $track x_on] 3.395
    rect metal1 3.18 3.335 3.44 3.77
    rect metal1 3.18 3.335 4.885 3.545
    cell_via1 [dict get $track x_off] 3.44

    # on_b and off_b leave the outer columns sideways under the gate contacts.
    rect metal1 1.165 4.355 1.91 4.645
    cell_via1 [dict get $track on_b] 4.5
    rect metal1 3.69 4.355 4.435 4.645
    cell_via1 [dict get $track off_b] 4.5

    # Gate contacts widened for their vias.
    foreach x1 {1.905 2.395 2.925} {
        rect metal1 $x1 4.84 [expr {$x1 + 0.29}] 5.16
    }

    # LATCH CROSS-COUPLING
    # on_b reaches the M17 gate over the row on metal1; off_b reaches M16 on metal2 above
    # the decode and decode_b drops.
    rect metal1 1.565 4.355 1.725 5.5
    rect metal1 1.565 5.34 3.695 5.5
    rect metal1 3.435 4.84 3.695 5.5
    via via1 2.08 5.0
    rect metal2 1.98 4.855 2.18 5.97
    rect metal2 1.98 5.77 4.43 5.97

    # decode and decode_b onto the M10 and M11 gates from their metal3 lines.
    via via1 2.5 5.0
    rect metal2 2.4 4.83 2.6 5.555
    via via2 2.5 5.41
    rect metal3 2.355 5.31 4.02 5.51
    via via1 3.1 5.0
    via via2 3.1 5.0
    rect metal2 2.95 4.855 3.25 5.335
    rect metal3 1.58 4.9 3.245 5.1

    # SET NMOS
    # M21 and M23 sit between their on_b and on lanes: the gate contact takes on_b, the
    # drain column lies on the on lane.
    set b $set_bottom
    cell_put cell_n05t m21 1.015 $b
    cell_put cell_n05t m23 4.585 $b
    cell_both metal1 0.45 [expr {$b + 0.07}] 0.89 [expr {$b + 0.43}]
    cell_both via1 1.27 [expr {$b + 0.25}]
    cell_both metal1 0.755 [expr {$b + 0.64}] 1.16 [expr {$b + 0.96}]
    cell_both via1 0.86 [expr {$b + 0.8}]

    # CLEAR NMOS
    # M25 takes its gate on top and M27 below, so on and off cross on different levels.
    # Each pair of sources joins on the side away from its gate contacts.
    set b $clear_bottom
    cell_put cell_n06t_pair m25 1.68 $b
    cell_put cell_n06b_pair m27 3.92 $b
    foreach x {1.17 2.19} {
        rect metal1 [expr {$x - 0.13}] [expr {$b - 0.27}] [expr {$x + 0.13}] [expr {$b + 0.1}]
    }
    rect metal1 0.45 [expr {$b - 0.27}] 2.32 [expr {$b - 0.11}]
    foreach x {3.41 4.43} {
        rect metal1 [expr {$x - 0.13}] [expr {$b + 0.5}] [expr {$x + 0.13}] [expr {$b + 0.87}]
    }
    rect metal1 3.28 [expr {$b + 0.71}] 5.1 [expr {$b + 0.87}]
    cell_both via1 1.68 [expr {$b + 0.3}]
    set on_y [expr {$b - 0.595}]
    rect metal1 1.12 [expr {$on_y - 0.105}] 4.0 [expr {$on_y + 0.105}]
    rect metal1 3.84 [expr {$on_y - 0.105}] 4.0 [expr {$b - 0.14}]
    via via1 [dict get $lane on] $on_y
    set off_y [expr {$b + 1.165}]
    rect metal1 1.17 [expr {$b + 0.74}] 2.19 [expr {$off_y + 0.105}]
    rect metal1 1.17 [expr {$off_y - 0.105}] 4.48 [expr {$off_y + 0.105}]
    via via1 [dict get $lane off] $off_y

    # NMOS KEEPERS
    # M29 takes its gate below and M31 above, so state and state_b cross on different levels.
    # A keeper's gate contact sits only 0.145 um from its own source and drain contacts, so
    # each line meets it from the side away from them.
    set b $keeper_n_bottom
    cell_put cell_nkb m29 1.21 $b
    cell_put cell_nkt m31 4.39 $b
    rect metal1 0.98 [expr {$b - 0.4}] 4.065 [expr {$b - 0.19}]
    via via1 [dict get $lane state_b] [expr {$b - 0.295}]
    rect metal1 3.79 [expr {$b - 0.4}] 4.05 [expr {$b + 0.155}]
    rect metal1 0.45 [expr {$b - 0.005}] 0.87 [expr {$b + 0.155}]
    rect metal1 4.73 [expr {$b - 0.005}] 5.1 [expr {$b + 0.155}]
    rect metal1 1.55 [expr {$b - 0.005}] 1.81 [expr {$b + 0.545}]
    via via1 [dict get $lane state] [expr {$b + 0.32}]
    rect metal1 1.55 [expr {$b + 0.335}] 4.62 [expr {$b + 0.545}]

    # DRIVERS
    # Each driver's drain column carries the via to its gate lane; the sources join on the
    # side away from the gates, and the gates face each other across the well edge.
    set n $driver_n_bottom
    set p $driver_p_bottom
    cell_put cell_n12t_pair m32 2.035 $n
    cell_put cell_n12t_pair m34 3.565 $n
    cell_put cell_p12b_pair m33 2.035 $p
    cell_put cell_p12b_pair m35 3.565 $p
    foreach x {1.525 2.545} {
        cell_both metal1 [expr {$x - 0.13}] [expr {$n - 0.27}] [expr {$x + 0.13}] [expr {$n + 0.1}]
        cell_both metal1 [expr {$x - 0.13}] [expr {$p + 1.0}] [expr {$x + 0.13}] [expr {$p + 1.47}]
    }
    cell_both metal1 0.45 [expr {$n - 0.27}] 2.675 [expr {$n - 0.11}]
    cell_both metal1 0.45 [expr {$p + 1.31}] 2.675 [expr {$p + 1.47}]
    foreach y [list [expr {$n + 0.6}] [expr {$p + 0.6}]] {
        cell_both metal1 1.905 [expr {$y - 0.15}] 2.2 [expr {$y + 0.15}]
        cell_both via1 [dict get $lane gp] $y
    }
    cell_both metal1 1.525 [expr {$n + 1.34}] 2.545 [expr {$p - 0.14}]
    cell_both via1 [dict get $lane state] [expr {($n + 1.5 + $p - 0.3) / 2.0}]
    # The gate heads of each finger would leave a 0.05 um notch; the poly is joined instead.
    foreach x {1.78 2.29} {
        cell_both poly [expr {$x - 0.15}] [expr {$n + 1.27}] [expr {$x + 0.15}] [expr {$p - 0.21}]
    }

    # PMOS KEEPERS
    # Mirror of the NMOS keepers: M30 takes its gate below, M28 above.
    set b $keeper_p_bottom
    cell_put cell_pkt m28 1.21 $b
    cell_put cell_pkb m30 4.39 $b
    rect metal1 1.55 [expr {$b - 0.395}] 4.62 [expr {$b - 0.185}]
    rect metal1 1.55 [expr {$b - 0.395}] 1.81 [expr {$b + 0.155}]
    via via1 [dict get $lane state] [expr {$b - 0.12}]
    rect metal1 0.45 [expr {$b - 0.005}] 0.87 [expr {$b + 0.155}]
    rect metal1 4.73 [expr {$b - 0.005}] 5.1 [expr {$b + 0.155}]
    rect metal1 0.98 [expr {$b + 0.335}] 4.065 [expr {$b + 0.545}]
    rect metal1 3.79 [expr {$b - 0.005}] 4.05 [expr {$b + 0.545}]
    via via1 [dict get $lane state_b] [expr {$b + 0.29}]

    # CLEAR PMOS
    set b $clear_p_bottom
    cell_put cell_p10b_pair m24 1.68 $b
    cell_put cell_p10b_pair m26 3.92 $b
    cell_both metal1 0.755 [expr {$b - 0.42}] 0.965 [expr {$b - 0.12}]
    cell_both metal1 0.755 [expr {$b - 0.3}] 1.3 [expr {$b - 0.12}]
    cell_both via1 0.86 [expr {$b - 0.27}]
    cell_both via1 1.68 [expr {$b + 0.5}]
    foreach x {1.17 2.19} {
        cell_both metal1 [expr {$x - 0.13}] [expr {$b + 0.8}] [expr {$x + 0.13}] [expr {$b + 1.28}]
    }
    cell_both metal1 0.45 [expr {$b + 1.12}] 2.32 [expr {$b + 1.28}]

    # SET PMOS
    set b $set_p_bottom
    cell_put cell_p10b m20 1.015 $b
    cell_put cell_p10b m22 4.585 $b
    cell_both metal1 0.755 [expr {$b - 0.42}] 1.16 [expr {$b - 0.11}]
    cell_both via1 0.86 [expr {$b - 0.265}]
    cell_both via1 1.27 [expr {$b + 0.55}]
    cell_both metal1 0.45 [expr {$b + 0.07}] 0.89 [expr {$b + 0.93}]

    # INTERNAL PRECHARGE
    # M14 and M15 sit on the x_on and x_off tracks. Their sources reach the vdd straps below;
    # M14's source also feeds the middle sources of the latch PMOS through metal2.
    set b $precharge_bottom
    cell_put cell_p03t m14 1.115 $b
    cell_put cell_p03t m15 4.485 $b
    foreach name {x_on x_off} {
        set x [dict get $track $name]
        rect metal1 [expr {$x - 0.13}] [expr {$b - 0.09}] [expr {$x + 0.13}] [expr {$b + 0.26}]
        via via1 $x [expr {$b + 0.1}]
    }
    rect metal1 1.24 [expr {$b - 0.5}] 1.71 [expr {$b + 0.26}]
    rect metal1 1.575 [expr {$b - 0.14}] 1.785 [expr {$b + 0.26}]
    via via1 1.68 [expr {$b + 0.1}]
    rect metal1 3.89 [expr {$b - 0.5}] 4.36 [expr {$b + 0.26}]
    cell_both metal1 0.45 [expr {$b - 0.5}] 1.71 [expr {$b - 0.3}]

    # clkc reaches M14, M15, M12 and M13 on one metal1 line; off_b crosses to the M18 gate
    # above it.
    set clkc_y [expr {$b + 0.89}]
    set off_b_y [expr {$b + 1.32}]
    rect metal1 0.81 [expr {$clkc_y - 0.105}] 4.885 [expr {$clkc_y + 0.105}]
    foreach x {1.115 4.485} {
        rect metal1 [expr {$x - 0.08}] [expr {$b + 0.44}] [expr {$x + 0.08}] $clkc_y
    }
    set x [dict get $column clkc]
    via via1 $x $clkc_y
    via via2 $x $clkc_y
    rect metal2 [expr {$x - 0.1}] [expr {$clkc_y - 0.145}] [expr {$x + 0.1}] [expr {$clkc_y + 0.575}]
    rect metal1 1.78 [expr {$off_b_y - 0.105}] 4.435 [expr {$off_b_y + 0.105}]
    rect metal1 4.225 [expr {$off_b_y - 0.145}] 4.435 [expr {$off_b_y + 0.145}]
    via via1 [dict get $track off_b] $off_b_y

    # LATCH PMOS
    # Four single devices: on_b and off_b join across pairs of drains, and the inner sources
    # meet in the middle.
    set b $latch_p_bottom
    cell_put cell_p05b m12 0.89 $b
    cell_put cell_p05b m18 1.91 $b
    cell_put cell_p05t m19 3.69 $b
    cell_put cell_p05b m13 4.71 $b
    foreach x {0.89 4.71} {
        rect metal1 [expr {$x - 0.08}] $clkc_y [expr {$x + 0.08}] [expr {$b - 0.14}]
    }
    rect metal1 1.83 $off_b_y 1.99 [expr {$b - 0.14}]
    rect metal1 1.015 [expr {$b + 0.07}] 1.785 [expr {$b + 0.29}]
    via via1 [dict get $track on_b] [expr {$b + 0.18}]
    rect metal1 3.815 [expr {$b + 0.07}] 4.585 [expr {$b + 0.29}]
    via via1 [dict get $track off_b] [expr {$b + 0.18}]
    rect metal1 2.035 [expr {$b + 0.07}] 3.565 [expr {$b + 0.29}]
    rect metal1 1.985 [expr {$b + 0.05}] 2.195 [expr {$b + 0.34}]
    via via1 2.09 [expr {$b + 0.195}]
    rect metal2 1.58 [expr {$precharge_bottom - 0.045}] 1.78 [expr {$precharge_bottom + 0.5}]
    rect metal2 1.58 [expr {$precharge_bottom + 0.3}] 2.19 [expr {$precharge_bottom + 0.5}]
    rect metal2 1.99 [expr {$precharge_bottom + 0.3}] 2.19 [expr {$b + 0.34}]
    rect metal1 0.45 [expr {$b + 0.07}] 0.765 [expr {$b + 0.43}]
    rect metal1 4.835 [expr {$b + 0.07}] 5.1 [expr {$b + 0.43}]

    # on_b crosses to the M19 gate over the row.
    set on_b_y [expr {$b + 0.745}]
    rect metal1 1.125 [expr {$on_b_y - 0.105}] 3.82 [expr {$on_b_y + 0.105}]
    via via1 [dict get $track on_b] $on_b_y

    # DECODE PMOS
    # M2 and M3 share pull_up_mid, M1 and M7 their vdd column. Gate contacts face down; each
    # input line stacks onto its own. decode_b joins the two diffusions in metal1.
    set b $decode_p_bottom
    cell_put cell_p12b m2 0.85 $b
    cell_put cell_p12b m3 1.36 $b
    cell_put cell_p06b m1 2.39 $b
    cell_put cell_p06b m7 2.9 $b
    set pad [expr {$b - 0.3}]
    foreach {x left right} {0.85 0.745 0.965 1.27 1.165 1.375 2.09 1.985 2.52 3.51 2.77 3.615} {
        rect metal1 $left [expr {$b - 0.3}] $right [expr {$b - 0.14}]
        rect metal1 [expr {$x - 0.105}] [expr {$b - 0.56}] [expr {$x + 0.105}] [expr {$b - 0.14}]
        rect metal2 [expr {$x - 0.1}] [expr {$pad - 0.145}] [expr {$x + 0.1}] [expr {$pad + 0.575}]
        via via1 $x $pad
        via via2 $x $pad
    }
    # The row_next via sits 0.01 um left of its line to clear the col via; the row line runs
    # at 0.44 to make room.
    rect metal3 0.75 [expr {$pad - 0.35}] 0.96 [expr {$pad + 0.145}]
    rect metal1 1.485 [expr {$b + 0.07}] 2.265 [expr {$b + 0.53}]
    set inside [expr {$b + 0.3}]
    rect metal2 1.58 [expr {$inside - 0.36}] 1.78 [expr {$inside + 0.36}]
    via via1 1.68 $inside
    via via2 1.68 $inside
    rect metal1 3.025 [expr {$b + 0.07}] 4.065 [expr {$b + 0.28}]
    rect metal2 3.82 [expr {$inside - 0.36}] 4.02 [expr {$inside + 0.36}]
    via via1 3.92 [expr {$b + 0.175}]
    via via2 3.92 [expr {$b + 0.175}]
    foreach x {0.595 2.645} {
        rect metal1 [expr {$x - 0.13}] [expr {$b + 0.5}] [expr {$x + 0.13}] [expr {$cell_height - 0.8}]
    }

    # decode_b turns right below the devices to the M7 gate; the row line climbs over them first.
    set db_y [expr {$b - 0.86}]
    rect metal3 1.58 [expr {$db_y - 0.1}] 3.61 [expr {$db_y + 0.1}]
    rect metal3 3.41 [expr {$db_y - 0.1}] 3.61 [expr {$pad + 0.145}]
    set row_y [expr {$b + 0.79}]
    rect metal3 0.34 [expr {$row_y - 0.1}] 2.19 [expr {$row_y + 0.1}]
    rect metal3 1.99 [expr {$pad - 0.145}] 2.19 [expr {$row_y + 0.1}]

    # N-WELL, TIE AND VDD RAIL
    set top $cell_height
    rect nwell 0 $well_bottom $cell_width $top
    rect metal1 0 [expr {$top - 0.8}] $cell_width $top
    rect nsd 0.3 [expr {$top - 0.55}] 5.3 [expr {$top - 0.25}]
    rect nsc 0.37 [expr {$top - 0.48}] 5.23 [expr {$top - 0.32}]
    rect metal1 0.3 [expr {$well_bottom + 0.35}] 0.54 $top
    rect metal1 5.1 [expr {$well_bottom + 0.35}] 5.3 $top

    # GATE PINS
    # gp and gn rise on metal2 and turn left on metal3 over the rail, each run 1.9 um long.
    # gn turns 0.21 um below the landings of the rail's via window.
    foreach {name pin y} [list gp 0.6 [expr {$top - 0.43}] gn 1.2 [expr {$top - 0.91}]] {
        set x [dict get $track $name]
        rect metal2 [expr {$x - 0.1}] [expr {$set_p_bottom + 0.8}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        via via2 $x $y
        rect metal3 [expr {$pin - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
        via via2 $pin $y
        rect metal2 [expr {$pin - 0.15}] [expr {$y - 0.145}] [expr {$pin + 0.15}] $top
    }

    # LANES
    # Each line steps out to its lane above the latch and back below the precharge devices,
    # x_on and x_off first on the way out and last on the way back. state and state_b run on
    # past their last vias to shield gp and gn from on and off.
    set rejoin_y [expr {$set_p_bottom + 0.905}]
    set return_y [expr {$set_p_bottom + 1.315}]
    foreach {name out back} [list x_on 5.2 $return_y on_b 5.77 $rejoin_y] {
        set x [dict get $track $name]
        set inner [dict get $lane $name]
        foreach y [list $out $back] {
            cell_both metal2 [expr {$inner - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.2}]
        }
        cell_both metal2 [expr {$inner - 0.1}] $out [expr {$inner + 0.1}] [expr {$back + 0.2}]
    }
    foreach name {gp gn} {
        set x [dict get $track $name]
        set inner [dict get $lane $name]
        rect metal2 [expr {min($x, $inner) - 0.1}] [expr {$set_p_bottom + 0.8}] \
            [expr {max($x, $inner) + 0.1}] [expr {$set_p_bottom + 1.0}]
    }

    # TRACKS
    # Each line from its first via to its last.
    foreach {name layer x from to} [list \
        x_on metal2 [dict get $track x_on] 3.25 5.4 \
        x_off metal2 [dict get $track x_off] 3.295 5.4 \
        x_on metal2 [dict get $track x_on] $return_y [expr {$precharge_bottom + 0.245}] \
        x_off metal2 [dict get $track x_off] $return_y [expr {$precharge_bottom + 0.245}] \
        on_b metal2 [dict get $track on_b] 4.355 5.97 \
        off_b metal2 [dict get $track off_b] 4.355 5.97 \
        on_b metal2 [dict get $track on_b] $rejoin_y [expr {$on_b_y + 0.145}] \
        off_b metal2 [dict get $track off_b] $rejoin_y [expr {$latch_p_bottom + 0.325}] \
        on metal2 [dict get $lane on] [expr {$set_bottom + 0.105}] [expr {$set_p_bottom + 0.695}] \
        off metal2 [dict get $lane off] [expr {$set_bottom + 0.105}] [expr {$set_p_bottom + 0.695}] \
        state metal2 [dict get $lane state] [expr {$clear_bottom + 0.155}] [expr {$set_p_bottom + 0.695}] \
        state_b metal2 [dict get $lane state_b] [expr {$clear_bottom + 0.155}] [expr {$set_p_bottom + 0.695}] \
        gp metal2 [dict get $lane gp] [expr {$driver_n_bottom + 0.455}] [expr {$set_p_bottom + 1.0}] \
        gn metal2 [dict get $lane gn] [expr {$driver_n_bottom + 0.455}] [expr {$set_p_bottom + 1.0}] \
        row metal3 [dict get $column row] 1.055 [expr {$row_y + 0.1}] \
        row_next metal3 [dict get $column row_next] 1.475 [expr {$pad + 0.145}] \
        col metal3 [dict get $column col] 1.885 [expr {$pad + 0.145}] \
        decode_b metal3 [dict get $column decode_b] 2.3 [expr {$inside + 0.145}] \
        decode metal3 [dict get $column decode] 2.0 [expr {$decode_p_bottom + 0.32}] \
        clkc metal3 [dict get $column clkc] 1.0 [expr {$clkc_y + 0.145}]] {
        rect $layer [expr {$x - 0.1}] $from [expr {$x + 0.1}] $to
    }

    # LABELS
    # Ports, then the internal nets by their schematic names; none sits on a contact.
    foreach {name layer x y} [list \
        vss metal1 2.8 0.7 \
        vdd metal1 2.8 [expr {$cell_height - 0.1}] \
        clkc metal2 0.6 0.2 \
        row metal2 1.2 0.3 \
        row_next metal2 1.8 0.3 \
        col metal2 2.4 0.1 \
        gp metal2 0.6 [expr {$cell_height - 0.1}] \
        gn metal2 1.2 [expr {$cell_height - 0.1}] \
        decode metal2 4.025 1.7 \
        decode_b metal1 2.8 2.445 \
        pull_down_mid metal1 1.9 2.04 \
        pull_up_mid metal1 1.105 [expr {$decode_p_bottom + 0.43}] \
        tail metal1 3.6 3.075 \
        x_on metal1 1.5 3.4 \
        x_off metal1 4.0 3.44 \
        on_b metal1 2.6 5.42 \
        off_b metal2 3.0 5.87 \
        on metal1 2.6 [expr {$clear_bottom - 0.595}] \
        off metal1 3.0 [expr {$clear_bottom + 1.165}] \
        state_b metal1 2.6 [expr {$keeper_n_bottom - 0.295}] \
        state metal1 3.0 [expr {$keeper_n_bottom + 0.44}]] {
        tag $name $layer $x $y
    }
}

cell_draw
