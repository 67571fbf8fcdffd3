# ---------------------------------------------------------------------------
# config.mk    controller settings for the stock ORFS flow
# ---------------------------------------------------------------------------
export PROJECT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_ROOT := $(abspath $(PROJECT_FLOW)/..)

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME        = kasgyr_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/kasgyr_ctrl.sv
export SDC_FILE           = $(PROJECT_FLOW)/kasgyr_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep ABC out of the generic synth pass, which otherwise turns adders into
# slow ripple chains on sky130hd; the flow maps with ABC afterwards.
export SYNTH_ARGS         = -noabc

# ---------------------------------------------------------------------------
# Timing corners
# ---------------------------------------------------------------------------
# The slow corner is ss at -40 C and 1.40 V: below 1.6 V the cells run slower
# cold than hot, so ss_100C_1v60 would not bound the cold end of the range.
# The fast corner is ff at -40 C and 1.95 V, the highest supply the kit ships;
# there the registers are faster cold than hot.
export LIB_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 5 5 65 65
export PLACE_DENSITY      = 0.50

# Left to choose, buffer_ports takes the delay cell clkdlybuf4s18 for every
# port, which adds a nanosecond at the slow corner, so name a plain buffer.
export BUFFER_PORTS_ARGS  = -buffer_cell sky130_fd_sc_hd__buf_2
