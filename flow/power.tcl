# ============================================================================
# power.tcl    Power of the routed FSM in trim and transmit mode
# ============================================================================

# ----------------------------------------------------------------------------
# Design at the typical corner, PH at 20 MHz
# ----------------------------------------------------------------------------

foreach library $::env(LIB_FILES) {
    read_liberty $library
}
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(SDC_FILE)
create_clock -name ph -period 50.0 [get_ports clk]
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# ----------------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------------

# The mode pins are static. PD is taken to change on every other carrier
# cycle during a search, as it would near resonance, and to stay still in
# transmit mode, where the comparator is off. The clock gate's enable is
# held at its mode value.
proc mode_power {trim_en pd_activity} {
    set_power_activity -input -activity 0 -duty 0
    set_power_activity -input_ports {rst_n tx_en} -activity 0 -duty 1
    set_power_activity -input_ports trim_en -activity 0 -duty $trim_en
    set_power_activity -input_ports pd -activity $pd_activity -duty 0.5
    set_power_activity -pins [get_pins clock_gate/GATE] -activity 0 -duty $trim_en
    report_power
    return [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e6}]
}

set trim     [mode_power 1 0.5]
set transmit [mode_power 0 0.0]

puts [format "trim_power_uw = %.3f"     $trim]
puts [format "transmit_power_uw = %.3f" $transmit]
