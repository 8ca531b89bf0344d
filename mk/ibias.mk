# IBIAS sweep of the transmitter levels

.PHONY: ibias-sweep

IBIAS_NETLISTS := $(patsubst %,$(BUILD)/folded/%.spice,$(TX_LEAVES))

# tx_dc at 40 to 60 uA and the four corners, outside CI
# The folded netlists are checked rather than rebuilt, so that a sweep never redraws the
# layout under other runs that read it.
ibias-sweep: model
	@for netlist in $(IBIAS_NETLISTS); do \
	  [ -f $$netlist ] || { echo "Error: $$netlist is missing, run make extracted first"; exit 1; }; \
	done
	$(PYTHON) benches/ibias_sweep.py
