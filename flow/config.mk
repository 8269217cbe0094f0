export DESIGN_NAME = komtrim_logic
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(FLOW_DIR)/../rtl/komtrim_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70

# the binary buffers are there for delay, so the resizer must leave them alone
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_buffers.tcl
export POST_PDN_TCL = $(FLOW_DIR)/connect_buffers.tcl

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
