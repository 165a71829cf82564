# saascan_logic on sky130hd
PROJECT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = saascan_logic
export DESIGN_NICKNAME = saascan_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT)/flow/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 4000

# The kit's full-adder map makes every adder a ripple chain
export ADDER_MAP_FILE :=

export CORE_UTILIZATION = 40
# With 1 um the power straps' via stacks crowd the pins on the die edge
export CORE_MARGIN = 5

# Timing repair before placement only chases the unbuffered reset and clock nets
export REMOVE_ABC_BUFFERS = 1

# Timing-driven placement starts by removing every buffer, word_clock_root too
export GPL_TIMING_DRIVEN = 0

# Both corners repaired; slack is judged at each alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
# Repair before routing sees estimated wires, so it aims half a nanosecond above zero
export SETUP_SLACK_MARGIN = 0.5

# Port budgets follow the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
# A far-missed clock crashes the router after incremental repair (DRT-9419)
export SKIP_INCREMENTAL_REPAIR = 1
export SAASCAN_SDC = $(SDC_FILE)
export POST_FLOORPLAN_TCL = $(PROJECT)/flow/word_clock_root.tcl
export POST_CTS_TCL = $(PROJECT)/flow/post_cts.tcl
