# Sequencer through the stock flow

# design
export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sequencer.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# slow and fast library corners
# The sequencer runs from 1.60 to 1.95 V. At 1.60 V the cold library is the
# slower one (temperature inversion: 3.15 against 2.94 ns on the synthesised
# netlist's longest register path), and at 1.95 V the cold one is the faster.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30

# repair
# The flow repairs hold with both corners in one session, sign-off times one
# corner at a time, so the repair aims 0.1 ns above zero.
export HOLD_SLACK_MARGIN = 0.1
