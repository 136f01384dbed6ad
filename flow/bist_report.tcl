# Figures of the routed controller

set results $::env(BIST_RESULTS)
set figures [open $::env(BIST_FIGURES) w]

proc figure {channel name value} {
  puts "$name = $value"
  puts $channel "$name = $value"
}

# Time one corner with its own Liberty and the extracted parasitics
if {$::env(BIST_CORNER) ne "route"} {
  read_liberty $::env(BIST_LIBERTY)
  read_db $results/6_final.odb
  read_spef $results/6_final.spef
  set ::clock_tree_built 1
  source $::env(BIST_SDC)
  set_propagated_clock [all_clocks]

  report_checks -path_delay max -format full_clock_expanded -digits 3
  report_checks -path_delay min -format full_clock_expanded -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators

  # An unconstrained design gives an infinite slack, which must never pass
  foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e3} {
      error "$name at $::env(BIST_CORNER): no constrained path ($slack)"
    }
    figure $figures $name [format %.4f $slack]
  }
  close $figures
  exit
}

# Check routing and antennas and count the cells on the final design
read_db $results/6_final.odb
drt::check_drc -output_file $::env(BIST_DRC_REPORT)
set markers [open $::env(BIST_DRC_REPORT)]
set drc 0
while {[gets $markers line] >= 0} {
  if {[string match "violation type:*" [string trim $line]]} { incr drc }
}
close $markers
set antennas [check_antennas -report_file $::env(BIST_ANTENNA_REPORT)]
if {![string is integer -strict $antennas]} { error "check_antennas returned '$antennas'" }

set cells 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set units [$block getDbUnitsPerMicron]
if {$cells == 0} { error "the final design has no cells" }

figure $figures drc_violations $drc
figure $figures antenna_violations $antennas
figure $figures route_violations [expr {$drc + $antennas}]
figure $figures cell_count $cells
figure $figures area_um2 [format %.1f [expr {$area / $units / $units}]]
close $figures
