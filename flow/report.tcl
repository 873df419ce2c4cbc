# slack at each corner and idle power at tt, on the final database with the flow's sdc and parasitics

set results $::env(RESULTS_DIR)
set report_file $::env(REPORTS_DIR)/7_corners.rpt

define_corners slow fast typical
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_liberty -corner typical $::env(TYPICAL_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

set report [open $report_file w]
foreach corner {slow fast} {
  puts $report "$corner setup_slack_ns [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts $report "$corner hold_slack_ns [format %.4f [sta::worst_slack -min -corner $corner]]"
}

# search done: refclk runs at its 25 mhz, the oscillator is stopped and no data toggles. the
# oscillator's clock is deleted, because activity can't be set on a clock port.
delete_clock [get_clocks osc_clk]
set_power_activity -input -activity 0.0
set power [sta::design_power [sta::find_scene typical]]
puts $report "typical power_w [format %.4e [lindex $power 3]]"
close $report

foreach corner {slow fast} {
  report_checks -path_delay min_max -corner $corner -format full_clock_expanded \
    >> $::env(REPORTS_DIR)/7_corners_paths.rpt
}
report_power -corner typical >> $::env(REPORTS_DIR)/7_corners_paths.rpt
