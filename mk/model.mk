# ============================================================================
# model.mk  Verilog-A model build and model records
# ============================================================================

MODEL_BUILD  := build/model
MODEL_SOURCE := model/boglpf.va
MODEL_OSDI   := $(MODEL_BUILD)/boglpf.osdi
OPENVAF      ?= openvaf

.PHONY: model model-records

model: $(MODEL_OSDI)

$(MODEL_OSDI): $(MODEL_SOURCE)
	mkdir -p $(MODEL_BUILD)
	$(OPENVAF) $(MODEL_SOURCE) -o $@

# Cutoff against temperature and rail settling between codes, from the model
# fitted to block runs at each point, into CSV files under build/model
model-records: $(DEPS) ctrl layout model
	$(PY) scripts/model_records.py --jobs $(JOBS)
