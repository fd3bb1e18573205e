# Calibration logic on sky130hd

# run.py passes DESIGN_CONFIG, VERILOG_FILES, WORK_HOME, NUM_CORES and OR_SEED
export DESIGN_NAME = sar
export PLATFORM    = sky130hd
export FLOW_DIR   := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

# Read the SystemVerilog with slang
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair and report at the slow and fast corners; typ gives the power figure
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast typ
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export TYP_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__tt_025C_1v80.lib

# Size the core from the cell count
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65
export CORE_MARGIN = 2

# Over-fix hold for the router's detours
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Repair antennas after global and detailed route
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5

# Write the per-corner figures after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
