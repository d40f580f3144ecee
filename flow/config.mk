# Stage logic on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = mdac_logic
export DESIGN_NICKNAME = mdac_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/mdac_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair at both ends of 1.71 to 1.89 V and -40 to 95 C
# The kit's slow libraries stop at 1.60 V below 1.76 V, and at 1.60 V the cold one is the slower.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# The die is far larger than the few dozen cells need, because the kit's grid puts its met4 and met5
# straps 27 um apart and the core must hold two of each.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.4

# Timing
# Buffer the outputs alone, because the comparators and clock buffers drive the inputs well and an
# input buffer costs a quarter of the budget at the slow corner. Keep out the non-inverting AND-OR
# and OR-AND gates, whose weak inner stage was the slowest step of the first runs.
export BUFFER_PORTS_ARGS = -outputs
export DONT_USE_CELLS += sky130_fd_sc_hd__a*o_* sky130_fd_sc_hd__o*a_*
