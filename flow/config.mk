# The project's Makefile passes FLOW_ROOT, FLOW_TOP and FLOW_RTL
export DESIGN_NAME = $(FLOW_TOP)
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(FLOW_ROOT)/,$(FLOW_RTL))
export SDC_FILE = $(FLOW_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# TIMING CORNERS
# At 1.6 V the ss cells are slower cold than hot, and the ff cells are fastest hot.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/flow/corners.tcl

# FLOORPLAN AND RUN
export CORE_UTILIZATION = 40
export OR_SEED = 1
export NUM_CORES = 2
