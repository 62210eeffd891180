boglpf tuning loop gain, broken at the rail driver's reference for ac only

* ============================================================================
* loop.cir  loop gain by injection at the rail driver's reference
* ============================================================================

.include $ROOT/benches/fixture.spice
.include $ROOT/cells/boglpf_ladder.spice
.include $ROOT/cells/boglpf_core.spice

* The loop is broken between the amplifier's output and the rail driver's
* reference, with the driver's local loop closed. A voltage injection and
* then a current injection at that point give the loop gain without the
* error of the impedance ratio there.
.param trim = 15

vdd  vdd   0 {vdd}
vdv  dvdd  0 {dvdd}
xpins en code0 code1 code2 trim0 trim1 trim2 trim3 trim4 iref vdd dvdd 0 boglpf_pins
+ code_a={code} code_b={code} trim_a={trim} trim_b={trim}
xsig  srcp srcn cm inp inn outp outn vcm 0 boglpf_signal
vsp   srcp cm 0
vsn   srcn cm 0
xdut  vdd dvdd 0 iref en code0 code1 code2 trim0 trim1 trim2 trim3 trim4
+ inp inn outp outn vcm ret fwd gate gate
+ boglpf_core

* Start the operating point near the lock, because a few mismatch samples at
* slow_cold find no operating point from a rail at zero.
.nodeset v(xdut.vrail)=1.0
vinj  fwd ret dc 0 ac 1
iinj  0   ret dc 0 ac 0
cwref  fwd  0 50f   ; as in boglpf_top
cwgate gate 0 10f

.option noopiter

.control
set num_threads=1
set appendwrite
ac dec 50 1e3 1e9
write loop.raw v(ret) v(fwd)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1e3 1e9
let i_fwd = -i(vinj)
let i_ret = 1 - i_fwd
settype current i_ret i_fwd
write loop.raw i_ret i_fwd
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
