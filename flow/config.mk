# Controller on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sar_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis
# COMP reaches CAL through the sum of the correction terms, the longest path of the design. Prefix
# adders chosen by timing (SWAP_ARITH_OPERATORS) shorten it by about 4 ns at slow against the
# platform's ripple full adders. The adder swap needs the hierarchical netlist.
export SYNTH_ARGS = -noabc
export ADDER_MAP_FILE :=
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# Liberty corners
# ss_n40C_1v60 is the kit's nearest to the converter's slow corner (ss, 1.62 V, -40 C) and is 20 mV
# lower, so slightly slower. ff_100C_1v95 is nearest to the fast corner (ff, 1.98 V, 85 C): the kit
# has no ff view above 1.95 V, and 100 C lies closer to 85 C than -40 C does.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.75

# Timing repair
# Repair after the tree runs from the POST_CTS_TCL script, which reads the SDC again so that the
# port budgets count from the built tree. SDC_FILE is gone by then, so the path goes under its own name.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export OURSARCAL_SDC = $(SDC_FILE)
