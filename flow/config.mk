# =============================================================================
# config.mk    OpenROAD flow settings for the controller and sequencer
# =============================================================================
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = escram_logic
export DESIGN_NICKNAME    = escram_logic
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/escram_ctrl.sv \
                            $(FLOW_DIR)/../rtl/escram_selfrefresh.sv \
                            $(FLOW_DIR)/../rtl/escram_logic.sv
export SDC_FILE           = $(FLOW_DIR)/escram_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The controller and the sequencer keep their own modules, so the sequencer's
# cells and leakage can be read apart in the routed netlist.
export SYNTH_HIERARCHICAL = 1

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# The stock flow repairs one corner unless it is given both. The slow and fast
# views bracket the core supply of 1.62 to 1.98 V and 0 to 70 C.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan and run
# -----------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export NUM_CORES          = 2
