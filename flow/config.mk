# NOTAC logic (rtl/notac_ctrl.sv) through the kit's stock OpenROAD-flow-scripts flow, ihp-sg13g2,
# sg13g2_stdcell, one 8 MHz clock. Read by $FLOW_HOME/Makefile through flow/run.sh, which sets
# NOTAC_ROOT (the project's root) and WORK_HOME (build/flow).
export DESIGN_NAME     = notac_ctrl
export DESIGN_NICKNAME = notac_ctrl
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(NOTAC_ROOT)/rtl/notac_ctrl.sv
export SDC_FILE           = $(NOTAC_ROOT)/flow/notac_ctrl.sdc

# Timing at both ends of DVDD: the flow repairs setup and hold at slow (1.08 V, 125 C) and fast
# (1.32 V, -40 C) at once, not at the typical corner alone.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold repaired to 0.1 ns beyond zero, so that the derated sign-off STA keeps a margin
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# Small block (about 300 cells): a low utilisation keeps routing easy; the core margin leaves
# room for the platform's TopMetal rings.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Clock tree: the kit's Liberty fanout limit of 8 binds the tree too, so leaves are clusters of 8
# at most, and the root gets a buffer every 100 um.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100

# Routing tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a global
# routing layer adjustment of 0.3 (both files are the project's own).
export MAKE_TRACKS   = $(NOTAC_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(NOTAC_ROOT)/flow/fastroute.tcl

# Filler without decap cells: decaps placed before detailed routing are clean, after it not.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
