# DESIGN
export DESIGN_NAME = pigsac_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(CURDIR)/rtl/pigsac_seq.sv
export SDC_FILE = $(CURDIR)/flow/pigsac_seq.sdc
export SYNTH_HDL_FRONTEND = slang
export WORK_HOME = $(CURDIR)/build/flow

# CORNERS
# The kit's Liberty rather than the platform's older copies, so that repair and corner timing read the same tables.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# CLOCK TREE
# The Liberty allows a fanout of 8, on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
export HOLD_SLACK_MARGIN = 0.1

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
