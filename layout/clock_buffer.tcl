# CLOCK BUFFER
# The clkc driver halves sit on their rails, joined by a metal3 trunk, and the small
# inverters sit between them, so only the middle stretches with the row height.
set ::clock_buffer_min_height 18.3 ;# taper PMOS clears the clk_b bar

proc clock_buffer_metal1 {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc clock_buffer_line {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Via1 with both pads
proc clock_buffer_via1 {x y} {
    pad metal1 $x $y 0.15
    pad metal2 $x $y 0.15
    via via1 $x $y
}

# Via strip on a drain column
proc clock_buffer_drain_vias {x y1 y2 {levels 1}} {
    clock_buffer_line metal2 $x $y1 $y2 0.13
    for {set level 1} {$level <= $levels} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
    }
}

proc clock_buffer_draw {height} {
    if {$height < $::clock_buffer_min_height} {
        error "clock_buffer: height $height is below $::clock_buffer_min_height"
    }
    set width 5.6
    drc off
    snap internal

    # DEVICES
    # The generators place a device on its centre. NMOS have the gate contact on top and
    # PMOS below, so every source column runs straight to its rail or strap.
    mos_cell pmos clock_buffer_driver_p 4 0.13 8 0 1
    mos_cell nmos clock_buffer_driver_n 4 0.13 4 1 1
    mos_cell pmos clock_buffer_taper_p 4 0.13 2 0 1
    mos_cell nmos clock_buffer_taper_n 4 0.13 1 1 1
    mos_cell pmos clock_buffer_input_p 2 0.13 1 0 1
    mos_cell nmos clock_buffer_input_n 1 0.13 1 1 1
    mos_cell pmos clock_buffer_register_p 1 0.13 1 0 1
    mos_cell nmos clock_buffer_register_n 0.5 0.13 1 1 1

    new_cell clock_buffer

    # Device centres
    set driver_n_x 1.65
    set driver_n_y 3.095                   ;# diffusion 0.45 um above the substrate tie
    set taper_n_x 3.6                      ;# drain line clear of the clkc pin and of clkr
    set input_x 1.035
    set register_x 2.565                   ;# drain column on the clkr line
    set input_n_y 6.7
    set register_n_y 6.95                  ;# gate contact level with the input NMOS
    set driver_p_x 2.82                    ;# source columns under clk and the vdd lines
    set driver_p_y [expr {$height - 3.195}]
    set taper_p_x 4.35
    set taper_p_y [expr {$height - 8.3}]
    set input_p_y [expr {$height - 7.3}]
    set register_p_y [expr {$height - 6.8}]

    # Line heights
    set vss_strap_y 5.68                   ;# source strap of the upper NMOS row
    set clk_b_y 7.75
    set clk_y 8.3                          ;# clk stub and clk_1 crossing
    set vdd_strap_y [expr {$height - 5.93}]
    set well_bottom [expr {$height - 10.6}]

    # RAILS AND TIES
    rect metal1 0 0 $width 0.8
    rect metal1 0 [expr {$height - 0.8}] $width $height
    rect psd 0.4 0.25 [expr {$width - 0.4}] 0.55
    rect psc 0.47 0.32 [expr {$width - 0.47}] 0.48
    rect nwell 0 $well_bottom $width $height
    rect nsd 0.4 [expr {$height - 0.6}] [expr {$width - 0.4}] [expr {$height - 0.3}]
    rect nsc 0.47 [expr {$height - 0.53}] [expr {$width - 0.47}] [expr {$height - 0.37}]
    tag vss metal1 0.3 0.7
    tag vdd metal1 0.3 [expr {$height - 0.15}]

    # CLKC DRIVER NMOS
    place clock_buffer_driver_n driver_n $driver_n_x $driver_n_y
    set column_bottom [expr {$driver_n_y - 2.025}]
    set column_top [expr {$driver_n_y + 1.835}]
    foreach offset {-1.02 0 1.02} {
        clock_buffer_metal1 [expr {$driver_n_x + $offset}] 0.4 $column_top
    }
    rect metal2 0.45 0 2.85 4.85
    foreach offset {-0.51 0.51} {
        set x [expr {$driver_n_x + $offset}]
        rect via1 [expr {$x - 0.1}] [expr {$column_bottom + 0.1}] [expr {$x + 0.1}] 4.75
    }
    rect via2 0.6 1.2 2.7 4.65
    tag clkc metal2 0.6 0.6

    # Gate, to clk_1
    set gate_y [expr {$driver_n_y + 2.205}]
    rect metal1 2.3 [expr {$gate_y - 0.16}] 2.6 [expr {$gate_y + 0.2}]
    via via1 2.45 $gate_y
    rect metal2 2.3 [expr {$gate_y - 0.15}] [expr {$taper_n_x - 0.105}] [expr {$gate_y + 0.15}]

    # TAPER NMOS
    place clock_buffer_taper_n taper_n $taper_n_x $driver_n_y
    set drain_x [expr {$taper_n_x - 0.255}]
    set source_x [expr {$taper_n_x + 0.255}]
    clock_buffer_metal1 $source_x 0.4 $column_top
    clock_buffer_drain_vias $drain_x [expr {$column_bottom + 0.2}] [expr {$column_top - 0.2}]
    clock_buffer_line metal2 $drain_x 1.2 [expr {$clk_y + 0.15}]
    rect metal2 [expr {$drain_x - 0.15}] [expr {$clk_y - 0.15}] [expr {$taper_p_x + 0.15}] [expr {$clk_y + 0.15}]

    # Gate, over the strap
    rect metal1 [expr {$source_x - 0.155}] [expr {$gate_y - 0.16}] [expr {$source_x + 0.155}] [expr {$gate_y + 0.2}]
    via via1 $source_x $gate_y
    clock_buffer_line metal2 $source_x [expr {$gate_y - 0.15}] [expr {$clk_b_y + 0.15}]

    # VSS PLATE AND STRAP
    rect metal1 [expr {$source_x - 0.13}] 0.4 [expr {$width - 0.3}] $column_top
    rect metal1 4.2 0.4 [expr {$width - 0.3}] [expr {$vss_strap_y + 0.3}]
    rect metal1 0.65 $vss_strap_y [expr {$width - 0.3}] [expr {$vss_strap_y + 0.3}]

    # INPUT AND REGISTER NMOS
    place clock_buffer_input_n input_n $input_x $input_n_y
    place clock_buffer_register_n register_n $register_x $register_n_y
    clock_buffer_metal1 [expr {$input_x - 0.255}] $vss_strap_y [expr {$input_n_y - 0.4}]
    clock_buffer_metal1 [expr {$register_x - 0.255}] $vss_strap_y [expr {$register_n_y - 0.2}]
    set input_drain [expr {$input_x + 0.255}]
    set register_drain [expr {$register_x + 0.255}]
    clock_buffer_via1 $input_drain [expr {$input_n_y - 0.2}]
    clock_buffer_via1 $register_drain [expr {$register_n_y - 0.095}]

    # MIDDLE
    # Gate lines rise on metal1 from the NMOS gate contacts to the PMOS ones. The clk_b bar
    # joins the input drain line to the taper and register gates.
    set gate_n_y [expr {$input_n_y + 0.545}]
    rect metal1 0.65 $gate_n_y 0.91 [expr {$input_p_y - 1.045}]
    rect metal1 [expr {$register_x - 0.255}] $gate_n_y [expr {$register_x + 0.005}] [expr {$register_p_y - 0.545}]
    rect metal1 [expr {$taper_p_x - 0.51}] [expr {$clk_b_y - 0.15}] [expr {$taper_p_x - 0.25}] [expr {$taper_p_y - 2.045}]

    # clk_b bar
    rect metal1 [expr {$input_drain - 0.15}] [expr {$clk_b_y - 0.15}] [expr {$taper_p_x - 0.25}] [expr {$clk_b_y + 0.15}]
    clock_buffer_via1 $input_drain $clk_b_y
    clock_buffer_via1 $source_x $clk_b_y
    clock_buffer_line metal2 $input_drain [expr {$input_n_y - 0.35}] [expr {$height - 6.3}]
    tag clk_b metal1 2.0 [expr {$clk_b_y - 0.05}]

    # clk stub
    rect metal1 0.65 [expr {$clk_y - 0.15}] 1.95 [expr {$clk_y + 0.15}]
    clock_buffer_via1 1.8 $clk_y
    tag clk_1 metal2 [expr {$drain_x + 0.25}] [expr {$clk_y - 0.05}]

    # CLKC DRIVER PMOS
    # Sources rise into the rail. Drains take via1 and via2 strips up to a metal3 plate,
    # kept below the clkr jog; between the drain strips metal2 lines run down over the
    # source columns.
    place clock_buffer_driver_p driver_p $driver_p_x $driver_p_y
    set column_bottom [expr {$driver_p_y - 1.835}]
    set column_top [expr {$driver_p_y + 2.025}]
    set plate_top [expr {$height - 1.66}]
    foreach offset {-2.04 -1.02 0 1.02 2.04} {
        clock_buffer_metal1 [expr {$driver_p_x + $offset}] [expr {$column_top - 0.1}] [expr {$height - 0.4}]
    }
    foreach offset {-1.53 -0.51 0.51 1.53} {
        clock_buffer_drain_vias [expr {$driver_p_x + $offset}] $column_bottom $plate_top 2
    }
    rect metal3 1.09 $column_bottom 4.55 $plate_top
    rect metal3 0.45 1.0 2.85 $plate_top

    # Gate, from the clk_1 line
    set gate_y [expr {$driver_p_y - 2.205}]
    rect metal1 4.2 [expr {$gate_y - 0.2}] 4.5 [expr {$gate_y + 0.16}]
    via via1 $taper_p_x [expr {$gate_y - 0.05}]
    clock_buffer_line metal2 $taper_p_x [expr {$clk_y - 0.15}] [expr {$gate_y + 0.1}]

    # VDD LINES AND STRAP
    # The small PMOS have no path to the rail past the driver: a metal1 strap under its gate
    # takes vdd from three metal2 lines on its source columns.
    rect metal1 0.5 [expr {$vdd_strap_y - 0.15}] [expr {$width - 0.3}] [expr {$vdd_strap_y + 0.15}]
    foreach offset {-2.04 1.02 2.04} {
        set x [expr {$driver_p_x + $offset}]
        clock_buffer_line metal2 $x [expr {$vdd_strap_y - 0.15}] [expr {$height - 1.3}]
        via via1 $x $vdd_strap_y
        rect via1 [expr {$x - 0.1}] [expr {$column_bottom + 0.1}] [expr {$x + 0.1}] [expr {$height - 1.4}]
    }

    # TAPER PMOS
    place clock_buffer_taper_p taper_p $taper_p_x $taper_p_y
    foreach offset {-0.51 0.51} {
        clock_buffer_metal1 [expr {$taper_p_x + $offset}] [expr {$taper_p_y + 1.9}] $vdd_strap_y
    }
    rect via1 [expr {$taper_p_x - 0.1}] [expr {$taper_p_y - 1.735}] [expr {$taper_p_x + 0.1}] [expr {$taper_p_y + 1.925}]

    # INPUT AND REGISTER PMOS
    place clock_buffer_input_p input_p $input_x $input_p_y
    place clock_buffer_register_p register_p $register_x $register_p_y
    clock_buffer_metal1 [expr {$input_x - 0.255}] [expr {$input_p_y + 0.9}] $vdd_strap_y
    clock_buffer_metal1 [expr {$register_x - 0.255}] [expr {$register_p_y + 0.4}] $vdd_strap_y
    rect via1 [expr {$input_drain - 0.1}] [expr {$input_p_y - 0.735}] [expr {$input_drain + 0.1}] [expr {$input_p_y + 0.925}]
    rect via1 [expr {$register_drain - 0.1}] [expr {$register_p_y - 0.235}] [expr {$register_drain + 0.1}] [expr {$register_p_y + 0.425}]

    # PINS
    # clk drops straight down over a source column of the driver. clkr has no free line at
    # its pin, so it jogs right above the drain strips to the next source column.
    clock_buffer_line metal2 1.8 [expr {$clk_y - 0.15}] $height
    clock_buffer_line metal2 2.4 [expr {$height - 1.45}] $height
    rect metal2 2.25 [expr {$height - 1.45}] [expr {$register_drain + 0.15}] [expr {$height - 1.15}]
    clock_buffer_line metal2 $register_drain [expr {$register_n_y - 0.295}] [expr {$height - 1.15}]
    tag clk metal2 1.8 [expr {$height - 0.5}]
    tag clkr metal2 2.4 [expr {$height - 0.5}]
}
