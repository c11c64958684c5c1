HOULA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PDK_ROOT ?= /opt/pdk
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(HOULA_ROOT)/rtl/ctrl.sv
export SDC_FILE = $(HOULA_ROOT)/flow/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock parser would read the 97.656 ns period as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 97656

# CORNERS
# Timing repair sees both Liberty corners at once.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4

# REPAIR
# Port delays count from the mean clock arrival, which exists only once the tree is built, so the
# stock repair after CTS is skipped and run again from the post-CTS hook with the SDC read anew.
export SKIP_CTS_REPAIR_TIMING = 1
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
