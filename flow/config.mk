export DESIGN_NAME = pitram_cal
export PLATFORM = ihp-sg13g2

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/pitram_cal.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SYNTH_BLACKBOXES = pitram_cal_clock_gate
export SYNTH_CANONICALIZE_TCL = $(PROJECT_DIR)/flow/clock_gate.tcl
export CLOCK_GATE_VERILOG = $(PROJECT_DIR)/rtl/pitram_cal_clock_gate_sg13g2.v

# CORNERS
# Repair and reports see the kit's slow and fast Liberty together. Hold is repaired with some margin
# because the final extraction moves the slack by a few tens of ps.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corner_slack.tcl

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl

# PLACEMENT
# Q reaches the engine from pitram_ctrl's buffered output latches and toggles on every read after
# CAL_DONE, so input buffers would only add power. Outputs keep theirs.
export BUFFER_PORTS_ARGS = -outputs

# CLOCK TREE
# Liberty's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# An empty FASTROUTE_TCL leaves the platform's 0.05 capacity adjustment out, and routing then takes the
# adjustment below.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fill cells only. Decaps are left out, and the kit's fill cells hold no devices.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
