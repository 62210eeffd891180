boglpf rail start-up from enable and a step to the other end code

* ============================================================================
* startup.cir  rail settling and peak
* ============================================================================

.include $ROOT/benches/fixture.spice
.include $ROOT/cells/boglpf_ladder.spice
.include $ROOT/cells/boglpf_core.spice
.include $ROOT/cells/boglpf_top.spice

vdd  vdd   0 {vdd}
vdv  dvdd  0 {dvdd}
xpins en code0 code1 code2 trim0 trim1 trim2 trim3 trim4 iref vdd dvdd 0 boglpf_pins
+ t_en=0.2u code_a={code} code_b={7 - code} t_code=3u
xsig  srcp srcn cm inp inn outp outn vcm 0 boglpf_signal
vsp   srcp cm 0
vsn   srcn cm 0
xdut  vdd dvdd 0 iref en code0 code1 code2 trim0 trim1 trim2 trim3 trim4
+ inp inn outp outn vcm boglpf_top

.option reltol=1e-4 method=gear
.control
set num_threads=1
save xdut.xcore.vrail
tran 1n 6u 0 5n
let vrail = v(xdut.xcore.vrail)
write startup.raw vrail
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
