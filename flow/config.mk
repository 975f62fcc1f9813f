# gulsa_cal through the stock OpenROAD flow on sky130hd; flow/run.sh passes GULSA_FLOW and WORK_HOME
export DESIGN_NAME = gulsa_cal
export PLATFORM    = sky130hd

export VERILOG_FILES = $(GULSA_FLOW)/../rtl/gulsa_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(GULSA_FLOW)/constraint.sdc
# cts.tcl erases SDC_FILE before POST_CTS_TCL runs
export GULSA_SDC = $(GULSA_FLOW)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 50000
export ABC_AREA = 1

LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# 38 flops and about 150 gates: about 30 % of an 80 um square core
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.5

# the stock post-tree repair runs before the port delays follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GULSA_FLOW)/post_cts.tcl

export PRE_DETAIL_PLACE_TCL = $(GULSA_FLOW)/pad_conb.tcl
export PRE_CTS_TCL = $(GULSA_FLOW)/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL = $(GULSA_FLOW)/pad_conb.tcl
