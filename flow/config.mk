# bucbal_logic on sky130hd through the stock ORFS Makefile

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)
HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bucbal_logic
export DESIGN_NICKNAME = bucbal_logic
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(RTL_DIR)/bucbal_logic.sv $(RTL_DIR)/bucbal_sequencer.sv $(RTL_DIR)/bucbal_sync.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# Corners
# The logic runs from 1.62 to 1.98 V at 0 to 70 C. Setup is judged on the slow view at 1.60 V and
# -40 C, because at this low supply the cells are slower cold than hot (about 10 % on this layout
# against the 100 C view), so -40 C bounds 0 C. Hold is judged on the fast view at 1.95 V and
# -40 C, the fastest in the kit. It is 30 mV short of 1.98 V, which is worth about 3 % (15 ps on
# a 0.5 ns flop-to-flop path, scaled from the 1.76 V view), well inside the 0.1 ns hold margin.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40

# Timing repair
# The port budgets count from the built tree, so the stock repair after the tree is replaced by
# post_cts.tcl, which reads the SDC again first.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export BUCBAL_SDC = $(FLOW_DIR)/constraint.sdc
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 1

# Routing
# Global routing has found the pins' access points already and stores them in its database, so
# detailed routing takes them from there; otherwise it spends as long again finding them afresh.
export DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1 -drc_report_iter_step 5
