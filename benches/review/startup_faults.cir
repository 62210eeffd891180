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
* 10 us with EN high from the start, 4 for VDD, DVDD and IREF ramped together
* from zero over 1 us with EN raised t_wait after the ramp (power-up wait of
* the datasheet's operating conditions). In case 4 the CODE and TRIM sources
* hold their levels from the start and reach the pins through the kit
* buffers, whose outputs follow DVDD as it rises.
.param fault  = 1
.param t_wait = 10u
.param supply = {fault == 4 ? 1u : 0}
.param i_ref  = {fault == 1 ? 0 : 20u}
.param t_iref = {fault == 2 ? 1.2u : fault == 4 ? 1p : 0}
.param t_en   = {fault == 3 ? 0 : fault == 4 ? supply + t_wait : 0.2u}
.param ramp   = {fault == 3 ? 10u : supply}
.param tstop  = {fault == 3 ? 14u : fault == 4 ? t_en + 4u : 5u}

vdd   vdd   0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1n)} {vdd})
vdv   dvdd  0 pwl(0 {supply > 0 ? 0 : dvdd} {max(supply, 1n)} {dvdd})
xpins en code0 code1 code2 trim0 trim1 trim2 trim3 trim4 iref vdd dvdd 0 boglpf_pins
+ t_en={t_en} code_a={code} code_b={code} t_code=1 t_iref={t_iref} i_ref={i_ref}
+ t_iref_rise={fault == 4 ? supply : 100n}
xsig  srcp srcn cm inp inn outp outn vcm 0 boglpf_signal
vsp   srcp cm 0
vsn   srcn cm 0
xdut  vdd dvdd 0 iref en code0 code1 code2 trim0 trim1 trim2 trim3 trim4
+ inp inn outp outn vcm boglpf_top

.option reltol=1e-4 method=gear
.save xdut.xcore.vrail xdut.xcore.sa xdut.xcore.sb xdut.xcore.tap vcm
+ xdut.xcore.xdrv.vclamp
.tran 2n {tstop} 0 10n
.meas tran rail_peak_v max v(xdut.xcore.vrail)
.meas tran rail_end_v  find v(xdut.xcore.vrail) at={0.99 * tstop}
.meas tran sa_peak_v   max v(xdut.xcore.sa)
.meas tran sb_peak_v   max v(xdut.xcore.sb)
.meas tran tap_peak_v  max v(xdut.xcore.tap)
.meas tran vcm_peak_v  max v(vcm)

.csparam case_s  = {fault}
.csparam t_en_s  = {t_en}
.csparam t_ref_s = {0.99 * tstop}

.control
set num_threads=1
run
* Case 4 only: settling to 1 % of the rail at the end of the run, from EN,
* and the clamp's reference when EN rises.
if case_s eq 4
  meas tran rail_final_v find v(xdut.xcore.vrail) at=$&t_ref_s
  meas tran vclamp_at_en_v find v(xdut.xcore.xdrv.vclamp) at=$&t_en_s
  let band_dev = abs(v(xdut.xcore.vrail) - rail_final_v) - 0.01 * rail_final_v
  meas tran settle_at when band_dev=0 cross=last
  let settle_us = (settle_at - t_en_s) * 1e6
  print settle_us
end
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
