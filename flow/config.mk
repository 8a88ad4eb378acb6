# ROOT is the project's root, given by flow/run.sh
export DESIGN_NAME     = roustat_seq
export DESIGN_NICKNAME = roustat_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(ROOT)/rtl/roustat_seq.sv
export SDC_FILE      = $(ROOT)/flow/roustat_seq.sdc

# SDC_FILE is unset once the tree is built, so the post-CTS step reads this name
export SEQ_SDC_FILE  = $(ROOT)/flow/roustat_seq.sdc

# CORNERS
export KIT_LIB_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS
export SYNTH_ARGS = -noabc

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# TIMING REPAIR
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ROOT)/flow/post_cts.tcl

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL            = $(ROOT)/flow/pad_conb.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(ROOT)/flow/pad_conb.tcl
export PRE_CTS_TCL                     = $(ROOT)/flow/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL            = $(ROOT)/flow/pad_conb.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(ROOT)/flow/corner_slack.tcl
