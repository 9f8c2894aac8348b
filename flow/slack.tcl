set corner $::env(SLACK_CORNER)
set results $::env(SLACK_RESULTS)

read_liberty $::env(SLACK_LIBERTY)
read_db $results/6_final.odb

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef

set sta_recovery_removal_checks_enabled 1
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach {check slack} [list setup $setup hold $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no $check path was timed at $corner"
  }
}
puts [format "slack_%s_setup_ns = %.4f" $corner $setup]
puts [format "slack_%s_hold_ns = %.4f" $corner $hold]
puts [format "slack_%s_ns = %.4f" $corner [expr {min($setup, $hold)}]]
