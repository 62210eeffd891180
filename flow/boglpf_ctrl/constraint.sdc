# ============================================================================
# constraint.sdc  virtual clock and port budgets of boglpf_ctrl
# ============================================================================

current_design boglpf_ctrl

# ----------------------------------------------------------------------------
# Virtual clock
# ----------------------------------------------------------------------------
set clk_period 10.0
set io_share   0.2

create_clock -name code_clock -period $clk_period

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
set port_delay [expr {$clk_period * $io_share}]

set_input_delay  $port_delay -clock code_clock [get_ports {code[*] en trim[*]}]
set_output_delay $port_delay -clock code_clock [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------
# The bank lines carry 0.3 pF of bank gates and 60 fF of wire along the
# ladder. A trim segment line carries up to 0.1 pF of header gates and about
# 0.1 pF of wire, because the segments are spread through the replica array.
# The tap gates and the enable's level shifter are small.
set_load 0.36 [get_ports {bank[*] bank_n[*]}]
set_load 0.20 [get_ports {trim_bank[*] trim_bank_n[*] trim_seg[*] trim_seg_n[*]}]
set_load 0.03 [get_ports {sel[*] sel_n[*] en_buf}]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
