# PATHS
set root [file normalize [file join [file dirname [info script]] ..]]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set stage_folder ihp-sg13g2/boxsteer_logic/base
set results $root/build/flow/results/$stage_folder
set reports $root/build/flow/reports/$stage_folder
set output $root/build/flow/report
file mkdir $output
set setup_figures {}
set hold_figures {}

proc count_matches {file pattern} {
  if {![file exists $file]} {
    error "missing report $file"
  }
  set channel [open $file]
  set count [regexp -all -line -- $pattern [read $channel]]
  close $channel
  return $count
}

proc worst_path_slack {corner delay ports} {
  set paths [find_timing_paths -from $ports -path_delay $delay -corner $corner]
  if {[llength $paths] == 0} {
    error "no $delay path from [get_full_name [lindex $ports 0]] at $corner"
  }
  return [get_property [lindex $paths 0] slack]
}

# DESIGN
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
set ::clock_tree_built 1
source $root/flow/boxsteer_logic.sdc

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $output/boxsteer_logic.spef
read_spef $output/boxsteer_logic.spef

# CONSTRAINED PORTS
# Every port must start or end a timed path, so that a constraint that names
# nothing cannot pass as slack.
foreach corner {slow fast} {
  foreach port [get_ports -filter "direction == input"] {
    if {[get_full_name $port] ne "clk"} {
      worst_path_slack $corner max $port
      worst_path_slack $corner min $port
    }
  }
  foreach port [all_outputs] {
    foreach delay {max min} {
      if {[llength [find_timing_paths -to $port -path_delay $delay -corner $corner]] == 0} {
        error "no $delay path to [get_full_name $port] at $corner"
      }
    }
  }
}

# SLACK
foreach corner {slow fast} {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  if {abs($setup) > 1e6 || abs($hold) > 1e6} {
    error "no constrained path at $corner"
  }
  lappend setup_figures $setup
  lappend hold_figures $hold
  puts [format "%s: worst setup slack %.3f ns, worst hold slack %.3f ns" $corner $setup $hold]
  report_checks -path_delay max -corner $corner -format end -group_path_count 3
  report_checks -path_delay min -corner $corner -format end -group_path_count 3
}
report_checks -path_delay max -corner slow -from [get_ports {d[*]}]
report_checks -path_delay min -corner fast -from [get_ports {d[*]}]

# TIMING AT THE PINS
# The SDC lets d change setup_at_pins before the pin's edge and right at it, and the
# slack of the d paths is what the block leaves of that window. Setup at the pins is
# setup_at_pins less the worst setup slack of d, and hold at the pins is the worst
# hold slack of d negated, because the SDC's minimum input delay stands for zero
# hold at the pins. Both are pessimistic by up to 0.081 ns, because the SDC takes
# the worse clock buffer delay for each check.
set data_ports [get_ports {d[*]}]
set reset_port [get_ports rst_n]
set data_setup [expr {min([worst_path_slack slow max $data_ports], [worst_path_slack fast max $data_ports])}]
set data_hold [expr {min([worst_path_slack slow min $data_ports], [worst_path_slack fast min $data_ports])}]
set reset_setup [expr {min([worst_path_slack slow max $reset_port], [worst_path_slack fast max $reset_port])}]
set reset_hold [expr {min([worst_path_slack slow min $reset_port], [worst_path_slack fast min $reset_port])}]
puts [format "d setup at the pins %.3f ns (setup_at_pins %.3f ns, slack %.3f ns)" \
  [expr {$setup_at_pins - $data_setup}] $setup_at_pins $data_setup]
puts [format "d hold at the pins %.3f ns (hold slack %.3f ns)" [expr {-$data_hold}] $data_hold]
puts [format "rst_n recovery at the pins %.3f ns, removal at the pins %.3f ns" \
  [expr {$setup_at_pins - $reset_setup}] [expr {-$reset_hold}]]

# ROUTING AND PLACEMENT
set block [ord::get_db_block]
set drc [count_matches $reports/5_route_drc.rpt {^\s*violation type:}]
set antennas [check_antennas -report_file $output/antennas.log]

set placement 0
if {[catch {check_placement -verbose -report_file_name $output/placement.json}]} {
  set placement [expr {max(1, [count_matches $output/placement.json {"visited"}])}]
}
set unplaced 0
foreach instance [$block getInsts] {
  if {![$instance isPlaced]} {
    incr unplaced
  }
}
set open_nets 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    incr open_nets
  }
}

# The fanout count crashes OpenSTA unless a check report has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
set slew [sta::max_slew_violation_count]
set capacitance [sta::max_capacitance_violation_count]
set fanout [sta::max_fanout_violation_count]

puts "detailed route DRC violations $drc"
puts "antenna violations $antennas"
puts "placement check failures $placement, unplaced instances $unplaced, unrouted nets $open_nets"
puts "max slew $slew, max capacitance $capacitance, max fanout $fanout violations"
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
puts [format "die %.2f um by %.2f um, %d instances" \
  [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}] [llength [$block getInsts]]]

# FIGURES
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup_figures]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold_figures]]
puts "violations = [expr {$drc + $antennas + $placement + $unplaced + $open_nets + $slew + $capacitance + $fanout}]"
