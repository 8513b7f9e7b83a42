# The flow runs on a copy of rtl/ and of this folder, made by run.sh in SOURCE_DIR.
export PLATFORM         = asap7
export DESIGN_NAME      = isslo_ctrl
export DESIGN_NICKNAME  = isslo_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(SOURCE_DIR)/rtl/*.sv))
export SDC_FILE           = $(SOURCE_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The platform defaults to the fast corner, so synthesis is pointed at the slow one, and repair sees both.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# REPAIR
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20
export SKIP_LAST_GASP     = 1

# REPORTS
export POST_FINAL_REPORT_TCL = $(SOURCE_DIR)/corners.tcl
