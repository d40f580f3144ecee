# Stage logic on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
CELL := sky130_fd_sc_hd__

export DESIGN_NAME = mdac_logic
export DESIGN_NICKNAME = mdac_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/mdac_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair at both ends of 1.71 to 1.89 V and -40 to 95 C
# The kit's slow libraries stop at 1.60 V below 1.76 V. The run script also times the hot one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SLOW_HOT_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# The core is larger than the few dozen cells need, because the kit's grid puts its met4 and met5
# straps 27 um apart and the core must hold two of each.
export DIE_AREA = 0 0 56 56
export CORE_AREA = 5 5 51 51

# Map to NAND gates and inverters
# At 1.60 V the series PMOS of NOR, AOI and OAI gates, the second stage of AND, OR and AND-OR gates
# and the inner inverter of a gate with an inverted input each made a slower step than a NAND gate,
# and so did the four series NMOS of a 4-input NAND: routed with the shared-cone logic at ss,
# 100 C, a 4x 4-input NAND took 0.26 ns into 10 fF where a 4x 3-input NAND took 0.25 ns into 29 fF.
export DONT_USE_CELLS += $(CELL)and* $(CELL)or* $(CELL)nor* $(CELL)nand*b_* \
  $(CELL)nand4* $(CELL)a*o_* $(CELL)o*a_* $(CELL)a*oi_* $(CELL)o*ai_* $(CELL)mux* $(CELL)xor* \
  $(CELL)xnor* $(CELL)maj*

# Map each select's cone for its load
# The kit's platform assumes a 1x buffer driving 5 fF. The comparators and clock buffers drive the
# inputs with 0.1 ns edges, and each select drives 100 fF through the driver that the resizer adds.
# A sweep of the ABC load (design notes) gave a worst setup slack of -0.106 ns at the platform's
# 5 fF, -0.04 ns at 20 and 30 fF, +0.077 to +0.110 ns from 40 to 70 fF and less again above, down
# to -0.0005 ns at 100 fF; 60 fF is inside that plateau. The platform sets both after this file
# is read, hence override.
override ABC_DRIVER_CELL = $(CELL)buf_8
override ABC_LOAD_IN_FF = 60

# Build no clock tree
# phi1e comes from the clock drivers and clocks a single register, and it also gates the comparators'
# clock, so a tree would put its buffers into the 1 ns path from phi1e to cclk. The tree builder also
# stops on signal 11 when it follows that gate to the cclk port. Naming rst_n, a net with a single
# sink, as the only clock net leaves it nothing to build.
export CTS_ARGS = -clk_nets rst_n

# Leave the ports to the resizer
# The comparators and clock buffers drive the inputs well, and an input buffer costs a quarter of
# the budget at the slow corner.
export DONT_BUFFER_PORTS = 1
