# Slot sequencer through the stock flow, sky130hd
export SEQ_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(SEQ_DIR)/../../rtl/seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_DIR)/constraint.sdc

# The stock rule reads the period in ps from the SDC, which is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# slow and fast corners
# They bracket the supply (1.62 to 1.98 V) and temperature (0 to 85 C)
# that samux4 is signed off over.
export SEQ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 2,700 um2 of cells out of synthesis (3,200 um2 after repair), so the
# core is about 94 um wide.
export CORE_UTILIZATION = 30

# hold repair
# The flow repairs both corners at once. A margin of 0.1 ns keeps the
# derated hold slack positive after routing.
export HOLD_SLACK_MARGIN = 0.1

# Port budgets count from the tree's mean arrival, so the SDC is read again
# once the tree is built, and the timing is repaired after it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_DIR)/post_cts.tcl
export SEQ_SDC = $(SEQ_DIR)/constraint.sdc
