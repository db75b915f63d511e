# sia_ctrl through the stock ORFS flow on asap7
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sia_ctrl
export PLATFORM = asap7
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sia_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/sia_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# the analog core is on the low-threshold devices, so the logic is too
export ASAP7_USE_VT = LVT

# synthesis at the slow library, then timing at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Hold is repaired 25 ps past zero, because the flow's last slack can sit that far from a
# one-corner-at-a-time timing of the same layout.
export HOLD_SLACK_MARGIN = 25

# the slack of each corner on its own, which the flow's metrics give only as the worst of both
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
