# ==============================================================================
# config.mk  Stock flow settings for selftest_seq on ihp-sg13g2
# ==============================================================================

export DESIGN_NAME   = selftest_seq
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/selftest_seq.sv $(PROJECT_ROOT)/rtl/selftest_judge.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/selftest_seq.sdc

# The windows come from rtl/selftest_windows.svh, which the sequencer includes.
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl

# The sequencer is SystemVerilog, which Yosys's own reader takes only in part.
export SYNTH_HDL_FRONTEND = slang

# The 50 ns clock leaves ample slack, so ABC maps for area.
export ABC_AREA = 1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Repair at both library corners, so the fast one gets its hold fixes too.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The kit's fanout limit of 8 binds the tree's leaves. The tree's own choice
# of buf_8 and buf_16 is twice the area the 20 MHz clock needs, so it gets
# the smaller buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_2 sg13g2_buf_4

# ------------------------------------------------------------------------------
# Finishing
# ------------------------------------------------------------------------------
# Decap cells break the Metal1 spacing rule beside some cells, so fill only.
export USE_FILL   = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED    = 1
