boglpf rail output impedance with both loops closed

* ============================================================================
* zrail.cir  rail impedance by an ac current into VRAIL
* ============================================================================

.include $ROOT/benches/fixture.spice
.include $ROOT/cells/boglpf_ladder.spice
.include $ROOT/cells/boglpf_core.spice
.include $ROOT/cells/boglpf_top.spice

* A 1 A ac current into the rail, with no dc part, makes v(vrail) the
* impedance in ohms. The tuning loop and the local loop are both closed.
* xdut.xcore.vrail is the ladder's star point, the ladder's end of the rail
* spine in boglpf_core, so the spine's resistance from the driver is in the
* figure.
vdd  vdd   0 {vdd}
vdv  dvdd  0 {dvdd}
xpins en code0 code1 code2 trim0 trim1 trim2 trim3 trim4 iref vdd dvdd 0 boglpf_pins
+ code_a={code} code_b={code}
xsig  srcp srcn cm inp inn outp outn vcm 0 boglpf_signal
vsp   srcp cm 0
vsn   srcn cm 0
xdut  vdd dvdd 0 iref en code0 code1 code2 trim0 trim1 trim2 trim3 trim4
+ inp inn outp outn vcm boglpf_top

* Start the operating point near the lock, because a few mismatch samples at
* slow_cold find no operating point from a rail at zero.
.nodeset v(xdut.xcore.vrail)=1.0
iz    0 xdut.xcore.vrail dc 0 ac 1

* The ac analysis keeps its operating point as plot op1, so it is found once.
.option keepopinfo noopiter

.control
set num_threads=1
ac dec 50 1e3 1e9
setplot op1
let vrail_v = v(xdut.xcore.vrail)
let ipass_ma = -i(vdd)*1e3
print vrail_v ipass_ma
setplot ac1
let zrail = v(xdut.xcore.vrail)
write zrail.raw zrail

* CPU time of this run, into cpu_seconds in the run folder
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
