# Calibration logic through the stock flow
export DESIGN_NAME = cal_fsm
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_fsm.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time the slow and fast kit libraries that flow/run.py names
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SLOW_LIB)
export FAST_LIB_FILES = $(FAST_LIB)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.3

# Give the 31 pins room on a small die
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.55
