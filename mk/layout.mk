# ============================================================================
# layout.mk  drawn blocks, extraction and extracted benches
# ============================================================================

LAYOUT_BUILD   := build/layout
LAYOUT_BLOCKS  := $(patsubst layout/boglpf_%.py,%,$(wildcard layout/boglpf_*.py))
LAYOUT_GDS     := $(foreach block,$(LAYOUT_BLOCKS),$(LAYOUT_BUILD)/boglpf_$(block).gds)
LADDER_GDS     := $(LAYOUT_BUILD)/boglpf_ladder.gds
LADDER_NETLIST := build/extracted/boglpf_ladder.spice
KLAYOUT_TECH   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_RUN    := KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r
BLOCK_CONFIGS  := $(filter $(foreach block,$(LAYOUT_BLOCKS),signoff/$(block).toml),$(CONFIGS))

.PHONY: layout extracted pex layout-png

layout: $(LAYOUT_GDS)

# A planted layout fault fails the ladder's LVS, which this extraction runs,
# so it is a step of its own and not part of layout.
extracted: $(LADDER_NETLIST)

$(LAYOUT_BUILD)/boglpf_%.gds: layout/boglpf_%.py
	mkdir -p $(LAYOUT_BUILD)
	$(KLAYOUT_RUN) $< -rd out=$@

# The replica places the ladder core's sub-unit tile as drawn.
$(LAYOUT_BUILD)/boglpf_replica.gds: $(LADDER_GDS)

# The other blocks' configurations take the ladder as this netlist, because
# its schematic carries no wiring and gives a cutoff 25 % high.
$(LADDER_NETLIST): $(LADDER_GDS) cells/boglpf_ladder.spice cells/boglpf_ring.spice
	signoff extract signoff/ladder.toml boglpf_ladder

# DRC, LVS and extraction of every drawn block, each block's own row at every
# corner, then the whole filter's ac and hd3 benches with the blocks extracted
pex: $(DEPS) ctrl layout extracted model
	for config in $(BLOCK_CONFIGS); do signoff run $$config -j 2 || exit 1; done
	signoff sim signoff/boglpf.toml ac hd3 -j 2 --samples 0

layout-png: $(LAYOUT_GDS)
	for block in $(LAYOUT_BLOCKS); do \
	    $(KLAYOUT_RUN) layout/picture.py -rd gds=$(LAYOUT_BUILD)/boglpf_$$block.gds \
	        -rd png=doc/$${block}_layout.png || exit 1; \
	done
