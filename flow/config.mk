export DESIGN_NAME = sendal_taps_ctrl
export DESIGN_NICKNAME = sendal_taps_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(SENDAL_ROOT)/rtl/sendal_taps_ctrl.sv
export SDC_FILE = $(SENDAL_ROOT)/flow/constraint.sdc

# TIMING CORNERS
# The kit's libraries nearest the 1.62 V and 1.98 V ends of the supply. Of the two
# temperatures that the kit gives at each, the cold one times worse here for setup and hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
