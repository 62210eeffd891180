boglpf output common mode after an input common-mode step

* ============================================================================
* cm.cir  100 mV input common-mode step at 10 ns
* ============================================================================

* The run lasts 1 us so that its last point is the final value, after the
* tuning loop has brought the rail back from the step in the ladder's load.

.include $ROOT/benches/fixture.spice
.include $ROOT/cells/boglpf_ladder.spice
.include $ROOT/cells/boglpf_core.spice
.include $ROOT/cells/boglpf_top.spice

vdd  vdd   0 {vdd}
vdv  dvdd  0 {dvdd}
xpins en code0 code1 code2 trim0 trim1 trim2 trim3 trim4 iref vdd dvdd 0 boglpf_pins
+ code_a={code} code_b={code}
xsig  srcp srcn cm inp inn outp outn vcm 0 boglpf_signal
vsp   srcp cm pwl(0 0 10n 0 10.1n 0.1)
vsn   srcn cm pwl(0 0 10n 0 10.1n 0.1)
xdut  vdd dvdd 0 iref en code0 code1 code2 trim0 trim1 trim2 trim3 trim4
+ inp inn outp outn vcm boglpf_top

* Start the operating point near the lock, because a few mismatch samples at
* slow_cold find no operating point from a rail at zero.
.nodeset v(xdut.xcore.vrail)=1.0

.option reltol=1e-4 method=gear noopiter
.control
set num_threads=1
save v(outp) v(outn)
tran 10p 1u 0 1n
write cm.raw v(outp) v(outn)
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
