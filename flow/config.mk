# cam_ctrl through the kit's stock OpenROAD flow
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)

export DESIGN_NAME = cam_ctrl
export DESIGN_NICKNAME = cam_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cam_ctrl.sv
export SDC_FILE = $(FLOW_DIR)cam_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Both Liberty corners in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repair may touch nothing here (see below), so the margin only serves a run without the marks.
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl

# Floorplan
# At 30% the core is too narrow for the kit grid's TopMetal1 straps (PDN-0185).
export CORE_UTILIZATION = 15
export PDN_TCL = $(FLOW_DIR)pdn.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# RTL cells kept as written
# The SDC marks every cell and net dont_touch. Ports can't be buffered then, the resizer inside
# timing-driven placement stops on them (RSZ-3006), and tree synthesis would rewire the clock gates
# (ODB-0370). The clock network is the RTL's own gates, so tree synthesis sees only the port net,
# which has a single sink and gets no tree.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export CTS_ARGS = -clk_nets clk
