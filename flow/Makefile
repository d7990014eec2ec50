# rx_logic through the kit's stock OpenROAD flow (ORFS, asap7), then its routed
# layout timed at the kit's slow and fast corners, each corner's Liberty alone:
#   make -f flow/Makefile OUT=FOLDER        (from the project's root; FOLDER absolute)
#   make -f flow/Makefile OUT=FOLDER synth  (the flow's synthesis step alone)
# The flow's results, logs and reports go under FOLDER; timing_slow.rpt and
# timing_fast.rpt beside them.

ROOT      := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
OUT       ?= $(ROOT)/build/flow
FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= $(shell nproc)
export TMPDIR ?= /tmp

ORFS    = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(ROOT)/flow/config.mk \
          ROOT=$(ROOT) WORK_HOME=$(OUT) NUM_CORES=$(NUM_CORES)
RESULTS = $(OUT)/results/asap7/rx_logic/base

.PHONY: all synth
all: $(OUT)/timing_slow.rpt $(OUT)/timing_fast.rpt

# its cell count and area in reports/asap7/rx_logic/base/synth_stat.txt
synth:
	$(ORFS) synth

$(RESULTS)/6_final.odb: $(ROOT)/flow/config.mk $(ROOT)/flow/constraint.sdc $(wildcard $(ROOT)/logic/*.sv)
	$(ORFS) finish

# Each kit corner's Liberty list, as the platform names it (WC slow, BC fast).
$(OUT)/timing_slow.rpt: LIBS_VAR = WC_NLDM_LIB_FILES
$(OUT)/timing_fast.rpt: LIBS_VAR = BC_NLDM_LIB_FILES
$(OUT)/timing_%.rpt: $(RESULTS)/6_final.odb $(ROOT)/flow/timing.tcl
	FLOW_RESULTS=$(RESULTS) FLOW_CORNER=$* FLOW_SDC=$(ROOT)/flow/constraint.sdc FLOW_REPORT=$@ \
	FLOW_LIBS="$$($(ORFS) print-$(LIBS_VAR) | sed -n 's/^$(LIBS_VAR): //p')" \
	  openroad -exit -no_init -threads 1 $(ROOT)/flow/timing.tcl > $(OUT)/timing_$*.log 2>&1
