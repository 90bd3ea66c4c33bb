# ----------------------------------------------------------------------
# config.mk   stock ORFS flow of the calibration logic on sky130hd
# ----------------------------------------------------------------------
# flow/ttd_cal.sh sets PROJECT (the repository) and WORK_HOME (build/flow).
export DESIGN_NAME   = ttd_cal
export PLATFORM      = sky130hd

export VERILOG_FILES = $(PROJECT)/rtl/ttd_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(PROJECT)/flow/ttd_cal.sdc
# the SDC's period is in ns; the flow would read 200 as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 200000

# a few dozen cells: a fixed die wider than one period of the met4/met5 grid
export DIE_AREA      = 0 0 90 90
export CORE_AREA     = 10 10 80 80
export PLACE_DENSITY = 0.50

# repair and report at the slow and fast corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# port budgets follow the tree: repair after CTS in flow/post_cts.tcl, with
# the SDC again (SDC_FILE is unset by then, so it goes as TTD_SDC)
export SKIP_CTS_REPAIR_TIMING = 1
export TTD_SDC      = $(SDC_FILE)
export POST_CTS_TCL = $(PROJECT)/flow/post_cts.tcl

# a free site beside each tie cell at every legalisation (npc.2)
export PRE_DETAIL_PLACE_TCL = $(PROJECT)/flow/padding.tcl
export PRE_CTS_TCL          = $(PROJECT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT)/flow/padding.tcl

# timing at one corner a session on the routed block (flow/report.tcl)
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/final.tcl

export NUM_CORES = 1
