# casweep_ctrl on the stock flow

export DESIGN_NAME     = casweep_ctrl
export DESIGN_NICKNAME = casweep_ctrl
export PLATFORM        = ihp-sg13g2

CASWEEP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
CASWEEP_FLOW := $(CASWEEP_ROOT)/flow

export VERILOG_FILES = $(addprefix $(CASWEEP_ROOT)/rtl/,casweep_ctrl.sv casweep_reset_sync.sv \
                         casweep_sync.sv casweep_cal.sv casweep_position.sv casweep_search.sv \
                         casweep_late_select.sv casweep_capture.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(CASWEEP_FLOW)/constraint.sdc

# Repair both corners that the timing step judges
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The power ring needs a core of about 100 um, far more than the cells take.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35
export GPL_TIMING_DRIVEN = 0

# Tracks on the cells' grid, and lighter routing derates
export MAKE_TRACKS   = $(CASWEEP_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(CASWEEP_FLOW)/fastroute.tcl

# Clock tree within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export CTS_BUF_LIST     = sg13g2_buf_8 sg13g2_buf_16

# Repair after the tree in a hook of our own
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export POST_CTS_TCL = $(CASWEEP_FLOW)/post_cts.tcl

# Margins over the derated sign-off timing
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# Fix hold on dec with buffers only
# A delay cell sized at the fast corner takes more than dec's setup window at the slow one.
export DONT_USE_CELLS += sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
export TNS_END_PERCENT    = 100

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
