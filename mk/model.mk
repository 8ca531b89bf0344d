# Verilog-A model of both ends

MODEL_SOURCES := $(wildcard model/*.va)
MODEL_OSDI := $(patsubst model/%.va,$(BUILD)/model/%.osdi,$(MODEL_SOURCES))
MODEL_CONFIG ?= signoff/monlvs.toml

.PHONY: model model-records

model: $(MODEL_OSDI)

$(BUILD)/model/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# every bench of the configuration loads the compiled model
signoff: model

# long model links, outside CI, written into doc/ whether they pass or fail
model-records: model
	$(PYTHON) benches/model.py records --config $(MODEL_CONFIG) --out $(BUILD)/model/records --doc doc/model-records.rst
