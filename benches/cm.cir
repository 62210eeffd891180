boglpf output common mode after an input common-mode step

* ============================================================================
* cm.cir  100 mV input common-mode step at 10 ns
* ============================================================================

vdd  vdd   0 {vdd}
vdv  dvdd  0 {dvdd}
xpins en code0 code1 code2 iref vdd dvdd 0 boglpf_pins code_a={code} code_b={code}
xsig  srcp srcn cm inp inn outp outn vcm 0 boglpf_signal
vsp   srcp cm pwl(0 0 10n 0 10.1n 0.1)
vsn   srcn cm pwl(0 0 10n 0 10.1n 0.1)
xdut  vdd dvdd 0 iref en code0 code1 code2 inp inn outp outn vcm boglpf_top

.option reltol=1e-4 method=gear
.control
set num_threads=1
save v(outp) v(outn)
tran 10p 60n 0 50p
write cm.raw v(outp) v(outn)
.endc
.end
