# Self-test logic in the stock flow

# Find the repository from this file, whatever folder make runs in
export SELFTEST_FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))
export SELFTEST_ROOT := $(abspath $(SELFTEST_FLOW_FOLDER)/..)

export DESIGN_NAME = selftest
export PLATFORM = sky130hd

export VERILOG_FILES = $(SELFTEST_ROOT)/rtl/selftest.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SELFTEST_FLOW_FOLDER)/constraint.sdc

# The flow clears SDC_FILE before the post-tree hook reads it again
export SELFTEST_SDC = $(SDC_FILE)

# Map for the div8 period, in picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 2750

# Time and repair at the slow and fast corners together
SELFTEST_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SELFTEST_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SELFTEST_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Leave the other cores to the benches
export NUM_CORES = 2

# Keep the pins clear of the outer rails
export CORE_UTILIZATION = 40
export CORE_MARGIN = 3
export PLACE_DENSITY = 0.60

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Repair after the tree once the port budgets count from its mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SELFTEST_FLOW_FOLDER)/post_cts.tcl

# Half-adder chains miss the div8 period at slow
export ADDER_MAP_FILE :=
