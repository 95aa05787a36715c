# =============================================================================
# escram_logic.sdc    controller and self-refresh sequencer constraints
# =============================================================================
current_design escram_logic

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
# clk is the controller's 20 MHz. osc_clk is the refresh oscillator at the
# shortest half period that its rows allow (6 ns), both edges used. The two
# never time against each other: give, take, took and given pass through
# two-flop synchronisers, and the owner select flips only while both sides
# hold every control at its standby level.
set period_ns     50.0
set osc_period_ns 12.0

create_clock -name clk     -period $period_ns     [get_ports clk]
create_clock -name osc_clk -period $osc_period_ns [get_ports osc_clk]
set_clock_groups -asynchronous -group clk -group osc_clk

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold  0.10 [all_clocks]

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
# The controller's inputs come from registers on its own clock, q from the
# macro's latch well inside the half cycle from sae to its sampling fall.
set async_inputs [get_ports {rst_n por_n ctrl_on mon_req}]
set ctrl_inputs  [get_ports {stop_req req we addr* wdata*}]
set all_data_in  [all_inputs -no_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $all_data_in

set_input_delay -clock clk -max 10.0 $ctrl_inputs
set_input_delay -clock clk -min  0.0 $ctrl_inputs
set_input_delay -clock clk     -max 10.0 [get_ports q*]
set_input_delay -clock clk     -min  0.0 [get_ports q*]
set_input_delay -clock osc_clk -max  2.0 [get_ports q*] -add_delay
set_input_delay -clock osc_clk -min  0.0 [get_ports q*] -add_delay

# Resets, the isolation enable and the monitor's trip are asynchronous; each
# is synchronised where it is read, or released through a synchroniser.
set_false_path -from $async_inputs

# The macro's controls come from either side through the owner select. At
# osc_clk a control launched on one edge must settle 2 ns before the next.
set_output_delay -clock clk     -max 10.0 [all_outputs]
set_output_delay -clock clk     -min  0.0 [all_outputs]
set osc_outputs [get_ports {wwl_en* rwl_b* d_b* pre_b sae osc_en arm vref_en}]
set_output_delay -clock osc_clk -max 2.0 $osc_outputs -add_delay
set_output_delay -clock osc_clk -min 0.0 $osc_outputs -add_delay

# pre_b and sae run across all 16 columns, the others to one driver each
set_load 0.05 [all_outputs]
set_load 0.20 [get_ports {pre_b sae}]
