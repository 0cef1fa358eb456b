# Routed design timed with one corner's Liberty alone, on the flow's extracted parasitics
set corner $::env(ECPLL_TIMING_CORNER)
set libraries $::env([string toupper $corner]_LIB_FILES)

read_db $::env(RESULTS_DIR)/6_final.odb
foreach library $libraries {
    read_liberty $library
}
read_sdc $::env(ECPLL_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report $::env(REPORTS_DIR)/timing_$corner.rpt
report_checks -path_delay max -format full_clock_expanded -digits 2 > $report
report_checks -path_delay min -format full_clock_expanded -digits 2 >> $report
report_check_types -max_slew -max_capacitance -violators >> $report

set summary [open $::env(REPORTS_DIR)/timing_$corner.txt w]
puts $summary "corner $corner"
puts $summary "libraries [llength $libraries]"
puts $summary "setup_slack_ps [format %.2f [sta::worst_slack -max]]"
puts $summary "hold_slack_ps [format %.2f [sta::worst_slack -min]]"
puts $summary "setup_tns_ps [format %.2f [sta::total_negative_slack -max]]"
puts $summary "hold_tns_ps [format %.2f [sta::total_negative_slack -min]]"
puts $summary "max_slew_violations [sta::max_slew_violation_count]"
puts $summary "max_capacitance_violations [sta::max_capacitance_violation_count]"
close $summary
