# Calibration logic on sky130_fd_sc_hd, stock ORFS flow
export DESIGN_NAME = pislew_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/pislew_ctrl.sv
export SDC_FILE           = $(DESIGN_DIR)/pislew_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast library corners
# At 1.60 V the cold ss view is the slower one (temperature inversion), by
# about 1 ns on the longest path, so it stands for the slow corner.
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
# The margin keeps the edge pins clear of the via stacks of the last met4 strap.
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.60

# repair margins
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.3
export TNS_END_PERCENT    = 100

# per-corner slack for the report reader
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
