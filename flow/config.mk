export DESIGN_NAME = ring_controller
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2

PROJECT ?= $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# SYNTHESIS
export VERILOG_FILES = $(PROJECT)/rtl/ring_controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT)/flow/ctrl.sdc
export CTRL_SDC = $(SDC_FILE)

# LIBERTY
# The kit's own views, which the project's timing reads too, in place of
# the platform's older copies.
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(PROJECT)/flow/ctrl_tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/ctrl_fastroute.tcl
export PRE_FLOORPLAN_TCL = $(PROJECT)/flow/ctrl_pre_floorplan.tcl

# Each ON leaves from its own last gate, and CKD starts the state clock's
# delay cell, so a port buffer would only add to the timed paths.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_CTS_TCL = $(PROJECT)/flow/ctrl_pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT)/flow/ctrl_post_cts.tcl

# REPAIR
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# FILL
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
