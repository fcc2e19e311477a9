export DESIGN_NAME = bamchanmux_ctrl
export PLATFORM = sky130hd

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../rtl/bamchanmux_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/bamchanmux_ctrl.sdc
export BAMCHANMUX_SDC = $(SDC_FILE)

# CORNERS
# The kit has no view at 1.62 V and 105 C or at 1.98 V. The nearest are the
# slow view at 1.60 V and 100 C and the fast one at 1.95 V and -40 C.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

$(foreach lib,$(SLOW_LIB_FILES) $(FAST_LIB_FILES),$(if $(wildcard $(lib)),,$(error $(lib) not found)))

# FLOORPLAN
export ABC_AREA = 1
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# TIMING REPAIR
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/corner_report.tcl
