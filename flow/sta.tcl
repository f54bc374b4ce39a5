read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

sta::redirect_file_begin $::env(FLOW_REPORT)

if {[info exists ::env(FLOW_VCD)]} {
  # POWER
  read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)
  report_activity_annotation
  report_power -digits 6
} else {
  # SLACK
  check_setup -verbose
  report_checks -path_delay max -format full_clock_expanded -digits 4
  report_checks -path_delay min -format full_clock_expanded -digits 4
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
}

sta::redirect_file_end
