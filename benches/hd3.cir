boglpf third harmonic and supply power

* ============================================================================
* hd3.cir  300 mVppd tone at one fifth of the cutoff
* ============================================================================

.include $ROOT/benches/fixture.spice
.include $ROOT/cells/boglpf_ladder.spice
.include $ROOT/cells/boglpf_core.spice
.include $ROOT/cells/boglpf_top.spice

.param f0 = {(250e6 + 50e6 * code) / 5}

* The run lasts 20 ns for the ladder to settle, then the four periods that
* the hd3 and power figures are taken over. Keep the count equal to that
* window. The tone starts from zero at the lock, so 20 ns is enough.
.csparam t_stop = {20e-9 + 4 / f0}

vdd  vdd   0 {vdd}
vdv  dvdd  0 {dvdd}
xpins en code0 code1 code2 trim0 trim1 trim2 trim3 trim4 iref vdd dvdd 0 boglpf_pins
+ code_a={code} code_b={code}
xsig  srcp srcn cm inp inn outp outn vcm 0 boglpf_signal
vsp   srcp cm sin(0  75m {f0})
vsn   srcn cm sin(0 -75m {f0})
xdut  vdd dvdd 0 iref en code0 code1 code2 trim0 trim1 trim2 trim3 trim4
+ inp inn outp outn vcm boglpf_top

* Start the operating point near the lock, because a few mismatch samples at
* slow_cold find no operating point from a rail at zero.
.nodeset v(xdut.xcore.vrail)=1.0

.option reltol=1e-4 method=gear noopiter
.control
set num_threads=1
save v(outp) v(outn) i(vdd)
tran 50p $&t_stop 0 50p
write hd3.raw v(outp) v(outn) i(vdd)
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
