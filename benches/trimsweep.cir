boglpf trimsweep: locked rail over the 32 TRIM codes, loop closed

* ============================================================================
* trimsweep.cir  locked rail against TRIM, operating points only
* ============================================================================

.include $ROOT/benches/fixture.spice
.include $ROOT/cells/boglpf_ladder.spice
.include $ROOT/cells/boglpf_core.spice
.include $ROOT/cells/boglpf_top.spice

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
vdd  vdd   0 {vdd}
vdv  dvdd  0 {dvdd}
xpins en code0 code1 code2 spare0 spare1 spare2 spare3 spare4 iref vdd dvdd 0 boglpf_pins
+ code_a={code} code_b={code}
vtrim trim 0 0
xtrim trim trim0 trim1 trim2 trim3 trim4 dvdd 0 boglpf_trim_sweep
xsig  srcp srcn cm inp inn outp outn vcm 0 boglpf_signal
vsp   srcp cm 0
vsn   srcn cm 0
xdut  vdd dvdd 0 iref en code0 code1 code2 trim0 trim1 trim2 trim3 trim4
+ inp inn outp outn vcm boglpf_top

* Start near the lock and skip the first Newton pass, as the ac bench does.
* Only the sweep's first point needs it.
.nodeset v(xdut.xcore.vrail)=1.0
.option noopiter

.control
set num_threads=1
dc vtrim 0 31 1
write trimsweep.raw v(xdut.xcore.vrail)
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
