# monlvs build and test

PYTHON ?= python3
BUILD := build

.PHONY: all rtl link test pytest signoff clean

all: rtl

# rtl (co-simulation build of slvs_bist)
RTL_SOURCES := $(wildcard rtl/*.sv)

rtl: $(BUILD)/slvs_bist.vvp

$(BUILD)/slvs_bist.vvp: $(RTL_SOURCES)
	@mkdir -p $(BUILD)
	@echo "iverilog: $@"
	iverilog -g2012 -Wall -s slvs_bist_cosim -o $@ $(RTL_SOURCES)

# main job: the typical link through the channel
link: rtl
	signoff sim signoff/monlvs.toml link_channel --corner tt

# measurement tests
pytest:
	$(PYTHON) -m pytest -v tests

# sign-off of every configuration
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl
	@for configuration in $(CONFIGURATIONS); do \
	  echo "signoff run $$configuration"; \
	  signoff run $$configuration || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf $(BUILD) spec
