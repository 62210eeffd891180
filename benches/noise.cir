boglpf output noise with the tuning loop closed

* ============================================================================
* noise.cir  output noise over the passband
* ============================================================================

.include $ROOT/benches/fixture.spice
.include $ROOT/cells/boglpf_ladder.spice
.include $ROOT/cells/boglpf_core.spice
.include $ROOT/cells/boglpf_top.spice

* The sweep runs six decades up to the code's nominal cutoff, so that the
* integrated totals that ngspice keeps per device cover the passband alone.
* Its stop is set a little above the cutoff, because a decade sweep drops a
* last point that rounding puts beyond the stop.
.csparam f_start = {(250e6 + 50e6 * code) / 1e6}
.csparam f_stop  = {(250e6 + 50e6 * code) * 1.0001}

vdd  vdd   0 {vdd}
vdv  dvdd  0 {dvdd}
xpins en code0 code1 code2 trim0 trim1 trim2 trim3 trim4 iref vdd dvdd 0 boglpf_pins
+ code_a={code} code_b={code}
xsig  srcp srcn cm inp inn outp outn vcm 0 boglpf_signal
vsp   srcp cm dc 0 ac 1
vsn   srcn cm dc 0
xdut  vdd dvdd 0 iref en code0 code1 code2 trim0 trim1 trim2 trim3 trim4
+ inp inn outp outn vcm boglpf_top

* Start the operating point near the lock, because a few mismatch samples at
* slow_cold find no operating point from a rail at zero.
.nodeset v(xdut.xcore.vrail)=1.0

* KLU is left off, because it breaks .noise.
.control
set num_threads=1
op
let vrail_v = v(xdut.xcore.vrail)
print vrail_v

noise v(outp, outn) vsp dec 20 $&f_start $&f_stop 1
setplot noise1
write noise.raw onoise_spectrum inoise_spectrum
setplot noise2
print all > devices.txt
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
