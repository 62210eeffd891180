boglpf rail under a missing or late reference and a supply ramp

* ============================================================================
* startup_faults.cir  rail and lv device stress from enable
* ============================================================================

.include $ROOT/benches/fixture.spice
.include $ROOT/cells/boglpf_ladder.spice
.include $ROOT/cells/boglpf_core.spice
.include $ROOT/cells/boglpf_top.spice

* The fault selects the case at code {code}: 1 for IREF at zero with EN at
* 0.2 us, 2 for IREF arriving 1 us after EN, 3 for VDD ramped from zero over
* 10 us with EN high from the start.
.param fault  = 1
.param i_ref  = {fault == 1 ? 0 : 20u}
.param t_iref = {fault == 2 ? 1.2u : 0}
.param t_en   = {fault == 3 ? 0 : 0.2u}
.param ramp   = {fault == 3 ? 10u : 0}
.param tstop  = {fault == 3 ? 14u : 5u}

vdd   vdd   0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1n)} {vdd})
vdv   dvdd  0 {dvdd}
xpins en code0 code1 code2 trim0 trim1 trim2 trim3 trim4 iref vdd dvdd 0 boglpf_pins
+ t_en={t_en} code_a={code} code_b={code} t_code=1 t_iref={t_iref} i_ref={i_ref}
xsig  srcp srcn cm inp inn outp outn vcm 0 boglpf_signal
vsp   srcp cm 0
vsn   srcn cm 0
xdut  vdd dvdd 0 iref en code0 code1 code2 trim0 trim1 trim2 trim3 trim4
+ inp inn outp outn vcm boglpf_top

.option reltol=1e-4 method=gear
.save xdut.xcore.vrail xdut.xcore.sa xdut.xcore.sb xdut.xcore.tap vcm
.tran 2n {tstop} 0 10n
.meas tran rail_peak_v max v(xdut.xcore.vrail)
.meas tran rail_end_v  find v(xdut.xcore.vrail) at={0.99 * tstop}
.meas tran sa_peak_v   max v(xdut.xcore.sa)
.meas tran sb_peak_v   max v(xdut.xcore.sb)
.meas tran tap_peak_v  max v(xdut.xcore.tap)
.meas tran vcm_peak_v  max v(vcm)

.control
set num_threads=1
run
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
