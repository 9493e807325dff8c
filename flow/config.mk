# Qualifier through the stock OpenROAD flow on sky130hd. flow/qualifier.sh sets
# WORK_HOME to a folder outside the repository and runs the flow there.

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = qualifier
export DESIGN_NICKNAME = qualifier
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT_DIR)/rtl/qualifier.sv
export SDC_FILE = $(FLOW_DIR)/qualifier.sdc

# SystemVerilog casts and int parameters
export SYNTH_HDL_FRONTEND = slang

# abc in coarse synthesis maps adders to slow ripple chains on sky130hd
export SYNTH_ARGS = -noabc

# The kit has no Liberty at the project's slow and fast corners (ss 1.5 V 0 C,
# ff 1.95 V 70 C). These two lie beyond them, lower and colder for slow, colder
# and so faster for fast.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 60 cells of 709 um2 in all, 29 percent of the 50 um square core
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.30

# hold repaired to 100 ps at the fast corner
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Repeatable routing
export OR_SEED = 1

# CI has two cores
export NUM_CORES = 2
