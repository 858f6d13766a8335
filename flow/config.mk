export DESIGN_NAME = sinc3_decimator
export PLATFORM    = sky130hd

export VERILOG_FILES = rtl/sinc3_decimator.sv
export SDC_FILE      = flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners, for repair and for the flow's own reports
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# synthesis and floorplan
export ABC_AREA = 1
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# optional steps that add run time and no figure
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export REPORT_CLOCK_SKEW = 0
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
