# tokbiq_cal through the stock OpenROAD-flow-scripts flow on ihp-sg13g2 (sg13g2_stdcell), 8 MHz.
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; benches/flow/run.py sets TOKBIQ_ROOT (the project's
# root) and WORK_HOME (its run folder) and runs it. Each setting that differs from the stock flow says
# why; the traps are those of `signoff help closing` (every kit, and ihp-sg13g2).

# the project's root: two folders above this file, unless run.py has set it
export TOKBIQ_ROOT     ?= $(abspath $(dir $(DESIGN_CONFIG))/../..)

export PLATFORM         = ihp-sg13g2
export DESIGN_NAME      = tokbiq_cal
export DESIGN_NICKNAME  = tokbiq_cal

# SystemVerilog through Yosys's built-in slang front end (ORFS: SYNTH_HDL_FRONTEND = slang)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES    = $(TOKBIQ_ROOT)/rtl/tokbiq_cal.sv
export SDC_FILE         = $(TOKBIQ_ROOT)/benches/flow/tokbiq_cal.sdc
# the flow unsets SDC_FILE before clock tree synthesis; post_cts.tcl reads the SDC again by this name
export TOKBIQ_SDC       = $(TOKBIQ_ROOT)/benches/flow/tokbiq_cal.sdc

# Two Liberty corners in one session, so that the flow repairs setup at slow and hold at fast. The
# sign-off figures come from OpenSTA with one corner loaded at a time (sta_corner.tcl).
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES   = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan: about 40 flops and 200 cells, a few thousand um2 of cells. A 100 x 100 um core (the
# platform's power ring and its TopMetal stripes, pitch 75.6 um, want 100 um or more) 20 um inside a
# 140 x 140 um die (the ring takes 16.5 um outside the core).
export DIE_AREA         = 0 0 140 140
export CORE_AREA        = 20 20 120 120
export PLACE_DENSITY    = 0.50

# Tracks on the cells' grid, x 0.48 and y 0.42 on Metal1 to Metal5 (the platform's miss it), and a
# global-route layer adjustment of 0.3 in place of the platform's 0.05
export MAKE_TRACKS      = $(TOKBIQ_ROOT)/benches/flow/make_tracks.tcl
export FASTROUTE_TCL    = $(TOKBIQ_ROOT)/benches/flow/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree too (leaf clusters of 8 at most), and the
# root needs a buffer distance
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree is the SDC's again (port budgets against the built tree's mean
# arrival): SKIP_CTS_REPAIR_TIMING, then post_cts.tcl sources the SDC and repairs. Hold is repaired
# with 0.1 ns to spare, for the difference between the flow's session of two corners and one corner
# at a time.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL     = $(TOKBIQ_ROOT)/benches/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Fillers only: decap cells placed after routing are not clean on this platform
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2

# Repeatable and within the shared machine: fixed seed, two threads at most
export OR_SEED          = 1
export NUM_CORES        = 2
