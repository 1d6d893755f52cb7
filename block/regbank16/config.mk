# Paths
REGBANK16 := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
GORSE := $(abspath $(REGBANK16)/../..)

export PLATFORM = gorse
export PLATFORM_DIR = $(GORSE)/build/platform/gorse
export DESIGN_NAME = regbank16
export DESIGN_NICKNAME = regbank16

# Netlist and constraints
export SYNTH_NETLIST_FILES = $(REGBANK16)/regbank16.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(REGBANK16)/regbank16.sdc
export POST_SYNTH_TCL = $(REGBANK16)/dont_touch.tcl

# Floorplan
# Rows start on the 7.56 row grid and the core's left edge on the 0.48 site grid. Ten rows of 266 sites
# hold two 132-site bits and a tap at each end (block/regbank16/place.tcl).
export DIE_AREA = 0 0 141.12 90.72
export CORE_AREA = 6.72 7.56 134.40 83.16
export PLACE_DENSITY = 0.60

# Threads, router seed and iteration limit
export NUM_CORES = 1
export OR_SEED = 7
export DETAILED_ROUTE_END_ITERATION = 32
