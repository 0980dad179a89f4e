# ============================================================================
# slack.tcl    Worst slack of the routed FSM at one corner
# ============================================================================

# ----------------------------------------------------------------------------
# Design at one corner
# ----------------------------------------------------------------------------

# Only this corner's Liberty is loaded, so generated latencies cannot mix
# corners.
set corner $::env(STA_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 2 -format end
report_checks -path_delay min -group_path_count 2 -format end
check_antennas

puts [format "setup_slack_ns = %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_slack_ns = %.4f"  [expr {[sta::worst_slack_cmd min] * 1e9}]]
puts "antenna_violations = [ant::antenna_violation_count]"
