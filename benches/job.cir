boglpf passband and stopband tones from enable at code 5

* ============================================================================
* job.cir  two tones through the filter after the loop locks
* ============================================================================

.include $ROOT/benches/fixture.spice
.include $ROOT/cells/boglpf_ladder.spice
.include $ROOT/cells/boglpf_core.spice
.include $ROOT/cells/boglpf_top.spice

* Code 5 is wired here, so the cutoff is 500 MHz. The tones start at 2.5 us,
* after the rail has settled, and the last 10 ns hold whole periods of both.
vdd  vdd   0 {vdd}
vdv  dvdd  0 {dvdd}
xpins en code0 code1 code2 trim0 trim1 trim2 trim3 trim4 iref vdd dvdd 0 boglpf_pins
+ t_en=0.1u code_a=5 code_b=5
xsig  srcp srcn cm inp inn outp outn vcm 0 boglpf_signal
vsp   srcp mid  sin(0  50m 100e6 2.5u)
vsn   srcn midn sin(0 -50m 100e6 2.5u)
vsp2  mid  cm   sin(0  50m 1e9   2.5u)
vsn2  midn cm   sin(0 -50m 1e9   2.5u)
xdut  vdd dvdd 0 iref en code0 code1 code2 trim0 trim1 trim2 trim3 trim4
+ inp inn outp outn vcm boglpf_top

.option reltol=1e-4 method=gear noopiter
.control
set num_threads=1
save v(outp) v(outn) v(srcp) v(srcn)
tran 10p 2.53u 0 1n
write job.raw v(outp) v(outn) v(srcp) v(srcn)
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
