# glecor_seq through the stock OpenROAD flow on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = glecor_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/glecor_seq.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# slow and fast corners
# The kit has no Liberty at 1.62 V or 1.98 V, so we take the nearest views outside the
# specification's range on the safe side: 1.60 V and 100 C for setup, 1.95 V and -40 C for hold.
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# The core is kept wide enough for two met4 and two met5 straps of the stock grid.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.55

# repair and routing
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export OR_SEED = 1
