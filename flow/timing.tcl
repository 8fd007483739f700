read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

foreach type {-cell_delay -net_delay} {
  set_timing_derate -early $type 0.95
  set_timing_derate -late $type 1.05
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# worst_slack_cmd gives seconds
puts [format "setup %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]
