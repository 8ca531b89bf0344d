# monlvs build and test

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BUILD := build

.PHONY: all rtl layout extracted link crossings loopback-probed datasheet test pytest signoff clean

all: rtl

# rtl (co-simulation builds of slvs_bist)
RTL_SOURCES := $(wildcard rtl/*.sv)

rtl: $(BUILD)/slvs_bist.vvp $(BUILD)/slvs_bist_pair.vvp

$(BUILD)/slvs_bist.vvp: $(RTL_SOURCES)
	@mkdir -p $(BUILD)
	@echo "iverilog: $@"
	iverilog -g2012 -Wall -s slvs_bist_cosim -o $@ $(RTL_SOURCES)

# two copies of the logic in one top, for a deck that runs two links
$(BUILD)/slvs_bist_pair.vvp: $(RTL_SOURCES)
	@mkdir -p $(BUILD)
	@echo "iverilog: $@"
	iverilog -g2012 -Wall -s slvs_bist_cosim_pair -o $@ $(RTL_SOURCES)

# layout of the drawn leaves
TX_LEAVES := slvs_bias slvs_tx_predriver slvs_tx_driver slvs_cmfb_ota
RX_LEAVES := slvs_rx_term slvs_loopback slvs_rx_comp slvs_rx_buffer
DRAWN_LEAVES := $(TX_LEAVES) $(RX_LEAVES)
# The kit's PCell loader writes its scratch files into TMPDIR, so each build keeps its own
KLAYOUT_RUN := TMPDIR=$(abspath $(BUILD))/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON)

layout:
	@mkdir -p $(BUILD)/tmp
	$(KLAYOUT_RUN) layout/slvs_tx_layout.py $(BUILD)/gds $(TX_LEAVES)
	$(KLAYOUT_RUN) layout/slvs_rx_layout.py $(BUILD)/gds $(RX_LEAVES)

# extracted leaves, fingers folded back into one device each, a leaf without MOS copied
PASSIVE_LEAVES := slvs_rx_term

extracted: layout
	signoff extract layout/extract.toml $(DRAWN_LEAVES) --to $(BUILD)/extracted --out $(BUILD)/signoff/extract
	@for leaf in $(DRAWN_LEAVES); do \
	  case " $(PASSIVE_LEAVES) " in *" $$leaf "*) passive=--passive ;; *) passive= ;; esac; \
	  $(PYTHON) layout/fold_fingers.py $$passive $(BUILD)/extracted/$$leaf.spice $(BUILD)/folded/$$leaf.spice || exit 1; \
	done

# main job: the typical link through the channel
link: rtl
	signoff sim signoff/monlvs.toml link_channel --corner tt

# block benches at the crossings of the specification's ranges (outside CI)
crossings:
	$(PYTHON) benches/crossings.py

# loopback with a 50 ohm tester line on each link pin (outside CI)
loopback-probed: rtl
	signoff sim signoff/monlvs.toml link_loopback_probed --corner tt --out $(BUILD)/loopback-probed

# datasheet curves, the noise estimate and the layout picture (outside CI)
datasheet: rtl extracted
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) benches/datasheet.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/render_layout.py $(BUILD)/gds doc/slvs_tx_layout.png
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/render_layout.py $(BUILD)/gds doc/slvs_rx_layout.png $(RX_LEAVES)

# measurement tests
pytest:
	$(PYTHON) -m pytest -v tests

# sign-off of every configuration
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl extracted
	@for configuration in $(CONFIGURATIONS); do \
	  echo "signoff run $$configuration"; \
	  signoff run $$configuration || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf $(BUILD) spec

# model, logic and flow targets
include $(wildcard mk/*.mk)
