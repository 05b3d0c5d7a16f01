# MNC engine on sky130hd, read by the stock flow's Makefile
# RTL_DIR and FLOW_DIR come from scripts/flow_run.py as absolute paths.

export DESIGN_NAME = mnc_engine
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/mnc_engine.sdc

# timing corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

export TNS_END_PERCENT = 100

# We map for area to stay inside the cell budget, and leave timing to the
# flow's repair. Yosys's own generic ABC pass is skipped, because its SAT sweep
# (&fraig) ran for over a quarter of an hour on the FIR's adders.
export ABC_AREA = 1
export SYNTH_ARGS = -noabc
