# rx_logic through the kit's stock OpenROAD flow (ORFS, platform asap7).
# Run by flow/Makefile; every path here counts from the project's root (ROOT).

export PLATFORM         = asap7
export DESIGN_NAME      = rx_logic
export DESIGN_NICKNAME  = rx_logic

export VERILOG_FILES    = $(sort $(wildcard $(ROOT)/logic/*.sv))
export SDC_FILE         = $(ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis maps to the slow Liberty; the flow repairs at both kit corners.
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# Hold repaired to 10 ps beyond the need, setup to 5 ps (library units, ps).
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 5

# The cell count and area are what `make logic-cells` prints, from the flow's
# synthesis step alone. A core 45 % full leaves the router room for the code and
# load outputs and the clock trees.
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 1

export OR_SEED          = 7
export SKIP_LAST_GASP   = 1

# Adders from Yosys's own carry-lookahead mapping, timed by ABC, not the
# platform's ripple of full-adder cells: the logic's counters and sums are up to
# 32 bits wide and must close in a 2 ns word at the slow corner.
export ADDER_MAP_FILE :=

# ABC maps for area: the logic's few long paths close in a 2 ns word either way.
export ABC_AREA         = 1

# Cost: placement is not timing- or routability-driven (timing is repaired after
# the tree and after global routing), and the floorplan's repair on wire-load
# estimates is skipped.
export REMOVE_ABC_BUFFERS      = 1
export GPL_TIMING_DRIVEN       = 0
export GPL_ROUTABILITY_DRIVEN  = 0
export SKIP_REPORT_METRICS     = 1
