# ============================================================================
# Makefile  boglpf build, benches and checks
# ============================================================================

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
export PDK_ROOT

PYTHON_BASE ?= python3
VENV        := build/venv
PY          := $(VENV)/bin/python
DEPS        := $(VENV)/.installed

CELLS       := cells/boglpf_gm.spice cells/boglpf_ring.spice cells/boglpf_ladder.spice \
               cells/boglpf_replica.spice cells/boglpf_tapsel.spice cells/boglpf_erramp.spice \
               cells/boglpf_raildrv.spice build/ctrl/boglpf_ctrl.spice cells/boglpf_core.spice \
               cells/boglpf_top.spice
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CODE        ?= all
JOBS        ?= 8
CPU_BUDGET  ?= 300

.PHONY: all deps ctrl typ corners mc test signoff check review clean

all: ctrl

include mk/ctrl.mk
include mk/layout.mk
include mk/logic.mk
include mk/model.mk
include mk/datasheet.mk

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------
$(DEPS): requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

deps: $(DEPS)

# ----------------------------------------------------------------------------
# Benches at the typical corner
# ----------------------------------------------------------------------------
typ: $(DEPS) ctrl layout model
	@if [ "$(CODE)" != all ] && ! [[ "$(CODE)" =~ ^[0-7]$$ ]]; then \
	    echo "make typ: CODE must be 0 to 7 or left out for all eight, not '$(CODE)'" >&2; \
	    exit 2; fi
	$(PY) scripts/typ.py --code $(CODE) --jobs $(JOBS)

# ----------------------------------------------------------------------------
# Sweeps outside CI, results recorded in the README
# ----------------------------------------------------------------------------
# Both print their tables even when a row fails, and then exit with signoff's
# status, so that a failure is recorded and still seen.
corners: $(DEPS) ctrl layout model
	$(PYTHON_BASE) scripts/corners_toml.py -o build/sweeps/corners.toml
	signoff run build/sweeps/corners.toml -j $(JOBS); status=$$?; \
	    cat build/signoff/corners/spec/table.md; exit $$status

mc: $(DEPS) ctrl layout model
	signoff run sweeps/mc.toml -j $(JOBS); status=$$?; \
	    $(PY) scripts/mc_table.py; exit $$status

# ----------------------------------------------------------------------------
# Design review runs, results recorded in the README
# ----------------------------------------------------------------------------
review: $(DEPS) ctrl layout model
	signoff run sweeps/review.toml -j $(JOBS); status=$$?; \
	    cat build/signoff/review/spec/table.md; exit $$status

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test: $(DEPS) ctrl
	$(PY) -m pytest -q tests

# The configurations run side by side, so that the short ones fill the cores
# that the long one leaves idle near its end. Each log is printed whole once
# all have ended, then the pending list and the CPU-minutes of every
# configuration and bench. Any failure fails the target.
signoff: $(DEPS) ctrl layout extracted model
	@rm -rf build/signoff-logs; mkdir -p build/signoff-logs; pids=(); \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    /usr/bin/time -f "%U %S" -o build/signoff-logs/$$name.time \
	        signoff run $$config > build/signoff-logs/$$name.log 2>&1 & pids+=($$!); \
	done; \
	status=0; for pid in $${pids[@]}; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; cat build/signoff-logs/$$name.log; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; echo; \
	$(PY) scripts/cpu_minutes.py --budget $(CPU_BUDGET) \
	    $(foreach config,$(CONFIGS),$(basename $(notdir $(config)))) || status=1; \
	exit $$status

check: test signoff

clean:
	rm -rf build
