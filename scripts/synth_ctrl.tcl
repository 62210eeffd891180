# ============================================================================
# synth_ctrl.tcl  boglpf_ctrl synthesis to sg13g2 cells
# ============================================================================

set top     boglpf_ctrl
set rtl     rtl/boglpf_ctrl.sv
set out_dir build/ctrl
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# abc hangs when its temporary directory sits under a long TMPDIR
set ::env(TMPDIR) /tmp

# Output drivers, in port order. The bank lines run across the whole ladder,
# so their wire adds to the 0.3 pF of gates and they get buf_4. The
# trim lines are static and each drives at most eight sub-units.
set drivers {
    sel          8  sg13g2_buf_2
    sel_n        8  sg13g2_buf_2
    bank         3  sg13g2_buf_4
    bank_n       3  sg13g2_buf_4
    trim_bank    2  sg13g2_buf_1
    trim_bank_n  2  sg13g2_buf_1
    trim_seg     7  sg13g2_buf_1
    trim_seg_n   7  sg13g2_buf_1
    en_buf       1  sg13g2_buf_2
}

file mkdir $out_dir

# ============================================================================
# Elaboration and mapping
# ============================================================================

yosys read_slang $rtl --top $top
yosys read_liberty -lib $liberty
yosys hierarchy -check -top $top

yosys synth -flatten -top $top
yosys abc -liberty $liberty
yosys opt_clean -purge

# purely combinational, so nothing may be left unmapped
yosys select -assert-none {t:$*}

yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# ============================================================================
# Output buffers
# ============================================================================

# Each port is moved onto an internal wire and the new port is driven from it
# through a buffer, so that internal gates never load an output and the
# en_buf path from en gets a real cell.
yosys cd $top
foreach {port width cell} $drivers {
    yosys rename $port ${port}_unbuffered
    yosys add -output $port $width
    yosys connect -set $port ${port}_unbuffered
    yosys delete -port w:${port}_unbuffered
    yosys insbuf -buf $cell A X w:$port
}
yosys cd ..

yosys opt_clean -purge

foreach {port width cell} $drivers {
    yosys select -assert-count $width $top/w:$port %ci1:+\[X\] $top/t:$cell %i
}

# ============================================================================
# Checks and netlists
# ============================================================================

yosys check -assert -mapped $top
yosys stat -liberty $liberty

yosys select $top
yosys write_json    -selected $out_dir/$top.json
yosys write_verilog -selected -noattr $out_dir/$top.v
yosys select -clear
