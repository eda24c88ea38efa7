# ============================================================================
# constraint.sdc  timing constraints of slope_adc_logic
# ============================================================================
current_design slope_adc_logic

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# The comparators, the ramp DAC and the readout sit outside this block and
# share the same clock, so a fifth of the period is left to each of them.
set port_delay [expr {0.2 * $clk_period}]

# rst_n asserts asynchronously but is released by a synchroniser on clk, so
# its recovery and removal are timed like any other input.
set_input_delay  $port_delay -clock clk [all_inputs -no_clocks]
set_output_delay $port_delay -clock clk [all_outputs]

# TRIP rises after the falling edge that the column latch decides on, half
# a period after the rising edge. The slowest latch and SR latch recorded
# took 16.5 ns (ff, 1.9 V, -20 C, passives high), so 17.5 ns is allowed and
# TRIP arrives 42.5 ns into the clock. Its sampling flop then has what is
# left of the period.
set trip_delay [expr {0.5 * $clk_period + 17.5}]
set_input_delay  $trip_delay -clock clk [get_ports {trip[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
