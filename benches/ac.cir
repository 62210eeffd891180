boglpf ac response with the tuning loop closed

* ============================================================================
* ac.cir  f-3dB, ripple, rejection and rail level
* ============================================================================

.include $ROOT/benches/fixture.spice
.include $ROOT/cells/boglpf_ladder.spice
.include $ROOT/cells/boglpf_core.spice
.include $ROOT/cells/boglpf_top.spice

vdd  vdd   0 {vdd}
vdv  dvdd  0 {dvdd}
xpins en code0 code1 code2 trim0 trim1 trim2 trim3 trim4 iref vdd dvdd 0 boglpf_pins
+ code_a={code} code_b={code}
xsig  srcp srcn cm inp inn outp outn vcm 0 boglpf_signal
vsp   srcp cm dc 0 ac 0.5
vsn   srcn cm dc 0 ac 0.5 180
xdut  vdd dvdd 0 iref en code0 code1 code2 trim0 trim1 trim2 trim3 trim4
+ inp inn outp outn vcm boglpf_top

* Start the operating point near the lock, because a few mismatch samples at
* slow_cold find no operating point from a rail at zero.
.nodeset v(xdut.xcore.vrail)=1.0

* The ac analysis keeps its operating point as plot op1, so the rail is read
* there and the point is found once. Newton from the nodeset alone fails at
* every corner, so noopiter skips that first pass and starts with gmin
* stepping, as every whole-circuit deck but the start-up bench does.
.option keepopinfo noopiter

.control
set num_threads=1
ac dec 100 1e6 4e9
setplot op1
let vrail_v = v(xdut.xcore.vrail)
print vrail_v
setplot ac1
write ac.raw v(outp) v(outn) v(srcp) v(srcn)
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
