export DESIGN_NAME = readout
export DESIGN_NICKNAME = readout
export PLATFORM = sky130hd

export VERILOG_FILES = $(READOUT_ROOT)/rtl/readout.sv
export SDC_FILE = $(READOUT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# The two Liberty corners lie outside the 0 C to 70 C range on either side. At
# 1.60 V the cold library is the slower one, and at 1.95 V the hot one is faster.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
