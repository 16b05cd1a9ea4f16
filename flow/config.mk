export PROJECT_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = outskew_encoder
export DESIGN_NICKNAME = outskew_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/outskew_encoder.sv
export SYNTH_HDL_FRONTEND = slang

# The kit's full adders take over 1 ns a sum at the slow corner, so the ones count is
# mapped to plain gates.
export ADDER_MAP_FILE :=

# The netlist is simulated at transistor level inside the converter, so it is mapped for
# area, and the clock tree uses small buffers to keep the clock power down.
export ABC_AREA = 1
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4
export SDC_FILE = $(PROJECT_ROOT)/flow/outskew_encoder.sdc
export ENCODER_SDC = $(PROJECT_ROOT)/flow/outskew_encoder.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# PORT BUFFERS
# Only the outputs get port buffers. The latest decision leaves 0.6 ns before the capturing
# edge, so the comparators drive the input registers directly.
export BUFFER_PORTS_ARGS = -outputs

# TIMING REPAIR
# Port budgets are taken against the built clock tree, so the SDC is read again after it and
# timing is repaired there rather than in the stock CTS step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# REPORTS
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final_corners.tcl
