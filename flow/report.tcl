# Worst setup and hold slack of the routed oshtap_ctrl at each corner of the flow, run by
# flow/run.sh through the ORFS Makefile's run target, which exports the flow's variables
utl::set_metrics_stage "oshtap_slack__{}"

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# The SDC carries the derate, and we set it again so that these figures never depend on
# write_sdc having kept it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every net routed and extracted
report_parasitic_annotation -report_unannotated
set report [open $::env(REPORTS_DIR)/oshtap_slack.rpt w]
foreach corner $::env(CORNERS) {
  set setup [worst_slack -max -corner $corner]
  set hold [worst_slack -min -corner $corner]
  puts $report [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
  report_checks -path_delay min_max -corner $corner -format full_clock_expanded
}
close $report
