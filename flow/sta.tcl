# routed design at one corner
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# Set the derate here as well, so the figures hold whatever the SDC says.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# reports
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  > $::env(STA_REPORTS)/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  > $::env(STA_REPORTS)/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $::env(STA_REPORTS)/drv.rpt
report_clock_skew > $::env(STA_REPORTS)/skew.rpt
check_setup -verbose > $::env(STA_REPORTS)/check_setup.rpt

# figures
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "setup_tns [sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts "hold_tns [sta::format_time [sta::total_negative_slack_cmd min] 4]"
