export DESIGN_NAME = sar_cal
export PLATFORM = ihp-sg13g2

SAR_CAL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(SAR_CAL_FLOW)/../rtl/sar_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SAR_CAL_FLOW)/constraint.sdc

# the clock tree stage resources the constraints under this name, since SDC_FILE is unset by then
export SAR_CAL_SDC = $(SAR_CAL_FLOW)/constraint.sdc

export CORE_UTILIZATION = 40

# inputs on the top edge, outputs on the bottom, clear of the core ring's stacks
export IO_CONSTRAINTS = $(SAR_CAL_FLOW)/pins.tcl

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets follow the built tree, so timing is repaired after the constraints are read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAR_CAL_FLOW)/post_cts.tcl

# tracks on the cell grid, since the platform's own miss it and slow routing down
export MAKE_TRACKS = $(SAR_CAL_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SAR_CAL_FLOW)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
