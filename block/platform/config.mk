# ORFS platform for the gorse row cells on the IHP SG13G2 back end
IHP = @FLOW_HOME@/platforms/ihp-sg13g2

# Library views
export TECH_LEF = @PDK_ROOT@/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF = @GORSE@/build/lef/gorse.lef
# The flow reads the committed Liberty, so that it can run while characterisation rewrites build/lib.
# Sign-off's rebuilt check holds the committed files to the fresh ones.
export TYP_LIB_FILES = @GORSE@/lib/gorse_tt.lib
export SLOW_LIB_FILES = @GORSE@/lib/gorse_ss.lib
export LIB_FILES ?= $(TYP_LIB_FILES)
export GDS_FILES = $(foreach cell,@CELLS@,@GORSE@/build/gds/$(cell).gds)

# Physical-only cells
export DONT_USE_CELLS = @DONT_USE_CELLS@
export TAP_CELL_NAME = @TAP_CELL@
export FILL_CELLS = @FILL_CELLS@

# The library has no buffer, tie or diode cell yet, so every step that would
# insert one is switched off. Floorplanning calls repair_timing, which stops
# with RSZ-0022 when no buffer exists, unless it is told to remove buffers.
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# Supplies for the power and IR drop reports
export PWR_NETS_VOLTAGES = VDD 3.3
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1

# Floorplan
export PLACE_SITE = @SITE_NAME@
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3

# Route
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL = $(IHP)/fastroute.tcl

# Streaming and extraction
export KLAYOUT_TECH_FILE = $(IHP)/sg13g2.lyt
export GDS_LAYER_MAP = $(IHP)/sg13g2.map
export RCX_RULES = $(IHP)/rcx_patterns.rules
