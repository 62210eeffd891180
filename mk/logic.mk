# ============================================================================
# logic.mk  control logic testbenches and place and route
# ============================================================================

.PHONY: logic flow

# testbench and reset test on the RTL and on the Yosys gate netlist
logic: ctrl
	$(PYTHON_BASE) scripts/logic_bench.py

# stock ORFS flow, then its violations and corner slacks
flow:
	$(PYTHON_BASE) scripts/flow_bench.py
