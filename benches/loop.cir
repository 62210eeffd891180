boglpf tuning loop gain, broken at the amplifier input for ac only

* ============================================================================
* loop.cir  loop gain by voltage injection at the sense input
* ============================================================================

* The injection sits between the matched sense gate and the amplifier's
* inverting input, whose gate impedance is far above the gate's own.
vdd  vdd   0 {vdd}
vdv  dvdd  0 {dvdd}
xpins en code0 code1 code2 iref vdd dvdd 0 boglpf_pins code_a={code} code_b={code}
xsig  srcp srcn cm inp inn outp outn vcm 0 boglpf_signal
vsp   srcp cm 0
vsn   srcn cm 0
xdut  vdd dvdd 0 iref en code0 code1 code2 inp inn outp outn vcm ret fwd boglpf_core
vinj  fwd ret dc 0 ac 1
cwamp fwd 0 10f   ; sense wire into the amplifier, as in boglpf_top

.control
set num_threads=1
op
ac dec 50 1e3 1e9
write loop.raw v(ret) v(fwd)
.endc
.end
