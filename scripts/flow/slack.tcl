read_liberty $::env(SEQUENCER_LIB)
read_db $::env(SEQUENCER_ODB)
read_spef $::env(SEQUENCER_SPEF)
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

source [file join [file dirname [info script]] cells.tcl]

set report $::env(SEQUENCER_REPORT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -violators >> $report

puts "checked_endpoints [llength [sta::endpoints]]"
puts "setup_slack_ns [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
