# ============================================================================
#  flow_timing.tcl  Final setup and hold slack, one corner
# ============================================================================
# Loads one corner at a time, so that no latency of the other corner mixes
# into the check.

set results $::env(RESULTS_DIR)

read_db      $results/6_final.odb
read_liberty $::env(TIMING_LIBERTY)
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
#  Setup
# ----------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4

# ----------------------------------------------------------------------------
#  Hold
# ----------------------------------------------------------------------------

report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -min -digits 4
