# ============================================================================
# config.mk   stock flow settings of the phase logic
# ============================================================================
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = cabvor_phase
export DESIGN_NICKNAME = cabvor_phase
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(ROOT_DIR)/rtl/cabvor_phase.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/cabvor_phase.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# The platform's TopMetal1 straps need a core about 54 um wide
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# The kit cells written into the RTL and the nets between them must survive
# resizing and buffering, and the output drivers are already in the RTL.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/dont_touch.tcl
export PRE_PDN_TCL       = $(FLOW_DIR)/connect_kept.tcl
export BUFFER_PORTS_ARGS = -inputs

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# ----------------------------------------------------------------------------
# Finish
# ----------------------------------------------------------------------------
# Fillers go in after detailed routing, where decap cells can break the
# spacing to wires, so the platform's decap cells are left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
