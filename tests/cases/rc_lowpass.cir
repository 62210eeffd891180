rc_lowpass  RC low-pass at 100 MHz for the raw reader tests
* ============================================================================
* rc_lowpass.cir  RC low-pass written as binary and ASCII raw files
* ============================================================================

* 1 kohm and 1.59155 pF put the corner at 100.000 MHz
vin  in   0  dc 0.5  ac 1  sin(0.5 0.1 20meg)
r1   in   out  1k
c1   out  0    1.59155p

.control
set num_threads=1

* binary is the default filetype of write
ac dec 50 1meg 10g
write rc_ac_binary.raw frequency v(out) v(in)
tran 0.25n 100n
write rc_tran_binary.raw time v(out) i(vin)

set filetype=ascii
write rc_tran_ascii.raw time v(out) i(vin)
setplot ac1
write rc_ac_ascii.raw frequency v(out) v(in)

* two plots in one file, each filetype
set appendwrite
write rc_both_ascii.raw frequency v(out)
setplot tran1
write rc_both_ascii.raw time v(out)
set filetype=binary
write rc_both_binary.raw time v(out)
setplot ac1
write rc_both_binary.raw frequency v(out)
.endc

.end
