export DESIGN_NAME = saptca_seq
export DESIGN_NICKNAME = saptca_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SAPTCA_ROOT)/rtl/saptca_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SAPTCA_ROOT)/flow/saptca_seq.sdc
export SAPTCA_SDC = $(SAPTCA_ROOT)/flow/saptca_seq.sdc

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35

# the kit's libraries closest to 1.62 V at 125 C and 1.98 V at -40 C, since it has none
# at 125 C or at 1.98 V
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAPTCA_ROOT)/flow/post_cts.tcl
export POST_GLOBAL_ROUTE_TCL = $(SAPTCA_ROOT)/flow/constraints.tcl
export POST_FINAL_REPORT_TCL = $(SAPTCA_ROOT)/flow/corners.tcl
