# ============================================================================
# ctrl.mk  control logic synthesis and SPICE netlist
# ============================================================================

CTRL_BUILD     := build/ctrl
CTRL_RTL       := rtl/boglpf_ctrl.sv
CTRL_SYNTH     := scripts/synth_ctrl.tcl
CTRL_CONVERTER := scripts/netlist_to_spice.py
CTRL_CELLS     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIBERTY   := $(CTRL_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_CELL_LIB  := $(CTRL_CELLS)/spice/sg13g2_stdcell.spice

.PHONY: ctrl

ctrl: $(CTRL_BUILD)/boglpf_ctrl.spice

$(CTRL_BUILD)/boglpf_ctrl.spice: $(CTRL_RTL) $(CTRL_SYNTH) $(CTRL_CONVERTER) $(CTRL_LIBERTY) $(CTRL_CELL_LIB)
	mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp yosys -q -l $(CTRL_BUILD)/synth.log -c $(CTRL_SYNTH)
	$(PYTHON_BASE) $(CTRL_CONVERTER) --library $(CTRL_CELL_LIB) -o $@ $(CTRL_BUILD)/boglpf_ctrl.json
