# ============================================================================
# layout.mk  ladder core layout, extraction and extracted benches
# ============================================================================

LAYOUT_BUILD   := build/layout
LADDER_SCRIPT  := layout/boglpf_ladder.py
LADDER_GDS     := $(LAYOUT_BUILD)/boglpf_ladder.gds
LADDER_PNG     := doc/ladder_layout.png
KLAYOUT_TECH   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_RUN    := KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r

.PHONY: layout pex layout-png

layout: $(LADDER_GDS)

$(LADDER_GDS): $(LADDER_SCRIPT)
	mkdir -p $(LAYOUT_BUILD)
	$(KLAYOUT_RUN) $(LADDER_SCRIPT) -rd out=$@

# DRC, LVS and extraction of the core, its own row at every code and corner,
# then the whole filter's ac and hd3 benches with the extracted core
pex: $(DEPS) ctrl layout model
	signoff run signoff/ladder.toml -j 2
	signoff sim signoff/boglpf.toml ac hd3 -j 2 --samples 0

layout-png: $(LADDER_GDS)
	$(KLAYOUT_RUN) layout/ladder_png.py -rd gds=$(LADDER_GDS) -rd png=$(LADDER_PNG)
