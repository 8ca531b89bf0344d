# slvs_bist on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = slvs_bist
export DESIGN_NICKNAME = slvs_bist
export PLATFORM = ihp-sg13g2

# Design sources, without the co-simulation wrapper
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/, \
    slvs_bist.sv slvs_bist_generator.sv slvs_bist_checker.sv slvs_bist_reset_sync.sv)
export SDC_FILE = $(FLOW_DIR)/slvs_bist.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
export CORNERS = slow fast

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Leave RXD to the receiver's own buffer, as in the link benches
export BUFFER_PORTS_ARGS = -outputs

# Repair margins
export HOLD_SLACK_MARGIN = 0.02
export SETUP_SLACK_MARGIN = 0.02

# Routing tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
