# =============================================================================
# escram_ctrl.sdc    refresh controller constraints, 20 MHz
# =============================================================================
current_design escram_ctrl

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
set period_ns 50.0

create_clock -name clk -period $period_ns [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# Inputs come from registers on the same clock, q from the macro's latch well
# inside the half cycle from sae to its sampling fall.
set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_input_delay  -clock clk -max 10.0 $inputs
set_input_delay  -clock clk -min  0.0 $inputs

set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min  0.0 [all_outputs]

# pre_b and sae run across all 16 columns, the others to one driver each
set_load 0.05 [all_outputs]
set_load 0.20 [get_ports {pre_b sae}]
