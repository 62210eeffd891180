boglpf rail over a step from code 7 to the row's code

* ============================================================================
* codestep.cir  rail peak and settling after a code step
* ============================================================================

.include $ROOT/benches/fixture.spice
.include $ROOT/cells/boglpf_ladder.spice
.include $ROOT/cells/boglpf_core.spice
.include $ROOT/cells/boglpf_top.spice

* The loop starts from EN at 0.2 us at code 7 and has settled when CODE steps
* to the row's code at 3 us. A step to code 1 sheds 6/11 of the ladder's load
* while the lock asks for the highest rail of all codes. A row can instead
* start at another code and TRIM, and return TRIM to its default at 3 us.
.param code_start = 7
.param trim_start = 15

vdd  vdd   0 {vdd}
vdv  dvdd  0 {dvdd}
xpins en code0 code1 code2 trim0 trim1 trim2 trim3 trim4 iref vdd dvdd 0 boglpf_pins
+ t_en=0.2u code_a={code_start} code_b={code} t_code=3u trim_a={trim_start} trim_b=15 t_trim=3u
xsig  srcp srcn cm inp inn outp outn vcm 0 boglpf_signal
vsp   srcp cm 0
vsn   srcn cm 0
xdut  vdd dvdd 0 iref en code0 code1 code2 trim0 trim1 trim2 trim3 trim4
+ inp inn outp outn vcm boglpf_top

.option reltol=1e-4 method=gear noopiter
.control
set num_threads=1
save xdut.xcore.vrail
tran 1n 6u 0 5n
let vrail = v(xdut.xcore.vrail)
write codestep.raw vrail
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
