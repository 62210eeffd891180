# ============================================================================
# datasheet.mk  datasheet runs, area, curves and model records
# ============================================================================

DATASHEET_BUILD  := build/datasheet
DATASHEET_CONFIG := sweeps/datasheet.toml
DATASHEET_JOBS   ?= 2
DATASHEET_SIM    := signoff sim -j $(DATASHEET_JOBS) $(DATASHEET_CONFIG)
DATASHEET_TIME   := /usr/bin/time -f "%C: %e s wall, %U s user, %S s system"
MODEL_RECORDS    := build/model

.PHONY: datasheet datasheet-runs datasheet-area datasheet-plots

datasheet: datasheet-runs datasheet-area layout-png model-records
	$(MAKE) datasheet-plots DATASHEET_MODEL="--model $(MODEL_RECORDS)"

# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------
# Every step has its own output folder, because signoff sim empties the one
# it writes to. The response runs leave the mismatch row out, the mismatch
# run is held to codes 0 and 7, and the trim run searches once per corner.
datasheet-runs: $(DEPS) ctrl layout model
	mkdir -p $(DATASHEET_BUILD)
	$(DATASHEET_TIME) $(DATASHEET_SIM) hd3 loop startup cm noise --corner typ \
	    --out $(DATASHEET_BUILD)/typ
	$(DATASHEET_TIME) $(DATASHEET_SIM) ac --corner typ,slow_cold,fast_hot --samples 0 \
	    --out $(DATASHEET_BUILD)/response
	$(DATASHEET_TIME) $(DATASHEET_SIM) ac --corner typ --at code=0,7 --samples 30 \
	    --out $(DATASHEET_BUILD)/mismatch
	$(DATASHEET_TIME) $(DATASHEET_SIM) trim --corner typ,slow_cold,fast_hot --samples 0 \
	    --out $(DATASHEET_BUILD)/trim

# ----------------------------------------------------------------------------
# Area and curves
# ----------------------------------------------------------------------------
datasheet-area: layout ctrl
	mkdir -p $(DATASHEET_BUILD)
	$(KLAYOUT_RUN) scripts/area.py -rd layouts=$(LAYOUT_BUILD) -rd out=$(DATASHEET_BUILD)/area.md \
	    -rd pdk_root=$(PDK_ROOT)
	cat $(DATASHEET_BUILD)/area.md

# DATASHEET_MODEL is empty when the target is made by hand, so the model's
# curves are then left out and said to be left out.
datasheet-plots: $(DEPS)
	$(PY) scripts/datasheet_plots.py --runs $(DATASHEET_BUILD) --out doc \
	    --tables $(DATASHEET_BUILD)/tables.md $(DATASHEET_MODEL)
	cat $(DATASHEET_BUILD)/tables.md
