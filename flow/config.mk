# POMIR sequencer on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
POMIR_ROOT := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pomir_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(POMIR_ROOT)/rtl/pomir_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Synthesis
# ABC takes the period in ps, while the SDC is in ns. At 250 kHz it maps for area.
export ABC_CLOCK_PERIOD_IN_PS = 4000000
export ABC_AREA = 1

# Corners
# VDDL runs from 1.62 to 1.98 V over -40 to 105 C, and the kit has no library at those
# ends. The slow corner is 1.60 V and the fast one 1.95 V, 30 mV short of the top. Both
# are at -40 C, since the 100 C libraries at the same voltages gave this layout more
# setup slack and more hold slack.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Timing repair
# The stock CTS step repairs against port delays taken before the tree. Skip it, and
# repair after the tree in post_cts.tcl, once the SDC has counted the ports from the
# mean clock arrival. SDC_FILE is unset there, so the path goes under a name of its own.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export POMIR_SDC_FILE = $(SDC_FILE)
