# Decimator slack at one corner

# Load the finished design
read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SLACK_SPEF)
set_cmd_units -time ns

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Look for unconstrained endpoints
sta::with_output_to_variable problems { check_setup -verbose }
set problems [string trim $problems]

# Keep the worst paths
set report $::env(SLACK_REPORT)
set paths [open $report.paths w]
puts $paths $problems
close $paths
report_checks -path_delay max -fields {slew cap fanout} -digits 3 >> $report.paths
report_checks -path_delay min -fields {slew cap fanout} -digits 3 >> $report.paths

# Count the placed logic
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP} } {
    continue
  }
  incr cells
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
}

# Write the figures
set out [open $report w]
puts $out "corner = $::env(SLACK_CORNER)"
puts $out "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts $out "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
puts $out "check_setup_lines = [llength [split $problems \n]]"
puts $out "cell_count = $cells"
puts $out "cell_area_um2 = [format %.1f $area]"
close $out
