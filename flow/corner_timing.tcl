# One corner per session, as sign-off loads them. The routed parasitics come from the flow's own
# extraction.
foreach library $::env(COUNTER_LIBERTY) {
  read_liberty $library
}
read_db $::env(COUNTER_ODB)

set ::clock_tree_built 1
source $::env(COUNTER_SDC)
read_spef $::env(COUNTER_SPEF)

# REPORT
set report $::env(COUNTER_REPORT)
report_parasitic_annotation -report_unannotated > $report
check_setup -verbose >> $report
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4 >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
