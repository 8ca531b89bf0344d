# slvs_bist through the stock OpenROAD flow

# CI default of 4 threads. The flow takes about a minute either way, and
# FLOW_THREADS=3 leaves room for simulations running beside it.
FLOW_THREADS ?= 4
FLOW_SOURCES := $(filter-out rtl/slvs_bist_cosim.sv rtl/slvs_bist_cosim_pair.sv,$(wildcard rtl/*.sv)) $(wildcard flow/*)
FLOW_DONE := $(BUILD)/flow/reports/ihp-sg13g2/slvs_bist/base/6_drc.lyrdb

.PHONY: flow

flow: $(FLOW_DONE)

$(FLOW_DONE): $(FLOW_SOURCES)
	FLOW_WORK=$(abspath $(BUILD)/flow) FLOW_THREADS=$(FLOW_THREADS) flow/run.sh

# The logic_flow bench judges these results
signoff: flow
