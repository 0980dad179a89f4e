# ============================================================================
# trim_fsm.sdc    Timing constraints of the trim FSM
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# PH runs at 20 MHz. The block is timed at 40 MHz for margin.
create_clock -name ph -period 25.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks ph]
set_clock_transition  0.3  [get_clocks ph]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_output_delay 0.0 -clock ph [all_outputs]

# ----------------------------------------------------------------------------
# Exceptions
# ----------------------------------------------------------------------------

# Mode pins and PD are asynchronous to PH. They reach registers through
# two-flop synchronisers or as resets of registers that hold their value
# after release, and reach the outputs only as static selects.
set_false_path -from [get_ports {rst_n tx_en trim_en pd}]

# TRIM_SET is a static code that reaches BANK through the output multiplexer
# only. It is held to a tenth of the carrier period.
set_max_delay 5.0 -from [get_ports {trim_set[*]}] -to [get_ports {bank[*]}]
