raildrv  rail driver enable, park, discharge, clamp and supply ramp

* ============================================================================
* raildrv.cir  rail driver block testbench
* ============================================================================

.param t_on    = 0.2u
.param t_off   = 8u
.param t_fault = 4u
.param t_ramp  = 10u
.param r_amp   = 20k
.param v_ref   = 2.1

* ----------------------------------------------------------------------------
* Supplies and IREF detect mirror
* ----------------------------------------------------------------------------
vdd    vdd    0     {vdd}
vdvdd  dvdd   0     {dvdd}
* The ramp starts at 1 mV: with every supply of the instance at exactly zero,
* the clamp's HBTs at 0 C stop the deck's first operating point.
vramp  vdd_rp 0     pwl(0 1m {t_ramp} {vdd})
vddq   vdd_q  0     {vdd}

iref   vdd    iref  20u
xnref  iref   iref  0     0    sg13_hv_nmos w=10u l=2u ng=5

* amplifier bias diodes as in boglpf_erramp, 10 uA from the reference mirror
* as in boglpf_replica, and unfed where IREF is absent
xnb    ibias    iref     0      0      sg13_hv_nmos w=5u l=2u ng=2
xpb    ibias    ibias    vdd    vdd    sg13_hv_pmos w=8u l=2u ng=2
xnbq   ibias_q  iref     0      0      sg13_hv_nmos w=5u l=2u ng=2
xpbq   ibias_q  ibias_q  vdd_q  vdd_q  sg13_hv_pmos w=8u l=2u ng=2
xpbr   ibias_rp ibias_rp vdd_rp vdd_rp sg13_hv_pmos w=8u l=2u ng=2

* ----------------------------------------------------------------------------
* EN sources, 100 ps edges through 1 kohm
* ----------------------------------------------------------------------------
ven    en_src 0     pwl(0 0 {t_on} 0 {t_on + 100p} {dvdd} {t_off} {dvdd} {t_off + 100p} 0)
ren    en_src en    1k
veno   eo_src 0     pwl(0 0 {t_on} 0 {t_on + 100p} {dvdd})
reno   eo_src en_on 1k
venh   eh_src 0     {dvdd}
reh    eh_src en_hi 1k
venl   el_src 0     0
rel    el_src en_lo 1k

* ----------------------------------------------------------------------------
* Reference sources
* ----------------------------------------------------------------------------
* The error amplifier's output is an hv stage of about 50 uA, so each
* reference comes through r_amp. A steady reference sits at v_ref, which asks
* for about 1 V of rail. The fault reference steps to VDD at t_fault with a
* 1 ns edge, which is the amplifier stuck high.
vref   ref_src 0    {v_ref}
vflt   flt_src 0    pwl(0 {v_ref} {t_fault} {v_ref} {t_fault + 1n} {vdd})

* ----------------------------------------------------------------------------
* Enable then disable, heavy load
* ----------------------------------------------------------------------------
xrun   ref_run  gate_run  gate_run  rail_run  en     idet_run  enh_run  ibias     vdd     dvdd  0 boglpf_raildrv
rarun  ref_src ref_run {r_amp}
xdrun  idet_run iref 0 0 sg13_hv_nmos w=1u l=2u ng=1
rlrun  rail_run 0   300
clrun  rail_run 0   10p

* ----------------------------------------------------------------------------
* Enable then disable, light load
* ----------------------------------------------------------------------------
xlit   ref_lit  gate_lit  gate_lit  rail_lit  en     idet_lit  enh_lit  ibias     vdd     dvdd  0 boglpf_raildrv
ralit  ref_src ref_lit {r_amp}
xdlit  idet_lit iref 0 0 sg13_hv_nmos w=1u l=2u ng=1
rllit  rail_lit 0   2k
cllit  rail_lit 0   10p

* ----------------------------------------------------------------------------
* Reference stuck high from t_fault, heavy and light load
* ----------------------------------------------------------------------------
xflt   ref_flt  gate_flt  gate_flt  rail_flt  en_on  idet_flt  enh_flt  ibias     vdd     dvdd  0 boglpf_raildrv
raflt  flt_src ref_flt {r_amp}
xdflt  idet_flt iref 0 0 sg13_hv_nmos w=1u l=2u ng=1
rlflt  rail_flt 0   300
clflt  rail_flt 0   10p

xfll   ref_fll  gate_fll  gate_fll  rail_fll  en_on  idet_fll  enh_fll  ibias     vdd     dvdd  0 boglpf_raildrv
rafll  flt_src ref_fll {r_amp}
xdfll  idet_fll iref 0 0 sg13_hv_nmos w=1u l=2u ng=1
rlfll  rail_fll 0   2k
clfll  rail_fll 0   10p

* ----------------------------------------------------------------------------
* IREF absent, EN high, reference pulled to VDD
* ----------------------------------------------------------------------------
xabs   ref_abs  gate_abs  gate_abs  rail_abs  en_hi  idet_abs  enh_abs  ibias_abs vdd     dvdd  0 boglpf_raildrv
xpba   ibias_abs ibias_abs vdd vdd sg13_hv_pmos w=8u l=2u ng=2
raabs  vdd ref_abs  {r_amp}
xdabs  idet_abs 0   0 0 sg13_hv_nmos w=1u l=2u ng=1
rlabs  rail_abs 0   300
clabs  rail_abs 0   10p

* ----------------------------------------------------------------------------
* EN low, reference pulled to VDD
* ----------------------------------------------------------------------------
xpk    ref_pk   gate_pk   gate_pk   rail_pk   en_lo  idet_pk   enh_pk   ibias     vdd     dvdd  0 boglpf_raildrv
rapk   vdd ref_pk   {r_amp}
xdpk   idet_pk  iref 0 0 sg13_hv_nmos w=1u l=2u ng=1
rlpk   rail_pk  0   300
clpk   rail_pk  0   10p

* ----------------------------------------------------------------------------
* VDD ramp, EN high, IREF absent, reference pulled to the ramp
* ----------------------------------------------------------------------------
xrp    ref_rp   gate_rp   gate_rp   rail_rp   en_hi  idet_rp   enh_rp   ibias_rp  vdd_rp  dvdd  0 boglpf_raildrv
rarp   vdd_rp ref_rp    {r_amp}
xdrp   idet_rp  0   0 0 sg13_hv_nmos w=1u l=2u ng=1
rlrp   rail_rp  0   300
clrp   rail_rp  0   10p

* ----------------------------------------------------------------------------
* Clamp level against the load, reference pulled to VDD
* ----------------------------------------------------------------------------
xcl    ref_cl   gate_cl   gate_cl   rail_cl   en_hi  idet_cl   enh_cl   ibias     vdd     dvdd  0 boglpf_raildrv
racl   vdd ref_cl   {r_amp}
xdcl   idet_cl  iref 0 0 sg13_hv_nmos w=1u l=2u ng=1
* resistor load, stepped by alter in the control section
rlcl   rail_cl  0   1.35k

* ----------------------------------------------------------------------------
* Quiescent current, enabled, reference at VSS
* ----------------------------------------------------------------------------
xq     ref_q    gate_q    gate_q    rail_q    en_hi  idet_q    enh_q    ibias_q   vdd_q   dvdd  0 boglpf_raildrv
raq    ref_q   0    {r_amp}
xdq    idet_q   iref 0 0 sg13_hv_nmos w=1u l=2u ng=1
rlq    rail_q   0   300

.option reltol=1e-4 method=gear

* The clamp level's operating point at the 10 mA load needs more than the
* default Newton iterations at slow_cold with the 450u pass device.
.option itl1=400

.control
set num_threads=1
save all @n.xpk.xpass.nsg13_hv_pmos[ids] @n.xq.xdw6.nsg13_hv_pmos[ids]

* operating point
op
if length(v(enh_abs)) > 1
  echo "error: operating point failed"
  quit 1
end
let vsupply      = v(vdd)
set supply       = "$&vsupply"
let enh_abs_op_v = v(enh_abs)
let gate_park_v  = v(gate_pk)
let ref_park_v   = v(ref_pk)
let park_pass_ua = @n.xpk.xpass.nsg13_hv_pmos[ids]*1e6
let idd_quiet_ua = -i(vddq)*1e6
let idet_low_v   = v(idet_q)
let idet_high_v  = v(idet_abs)
let idet_pullup_ua = @n.xq.xdw6.nsg13_hv_pmos[ids]*1e6
print enh_abs_op_v gate_park_v ref_park_v park_pass_ua idd_quiet_ua
print idet_pullup_ua idet_low_v idet_high_v

* clamp level from about 0.3 to 10 mA of load, on top of the cell's own
* bleed. The load is a resistor stepped by alter, each step the resistance
* that draws the current at a 1.35 V rail. One operating point for each load:
* a dc sweep finds no first point at slow_cold with the bleed in the cell
* (trouble at node iref).
set clamp_levels = ( )
set clamp_loads = ( )
foreach rload 4.5k 2.7k 1.35k 675 450 270 193 135
  alter rlcl = $rload
  op
  let level = v(rail_cl)
  let load_ma = v(rail_cl)/$rload*1e3
  set clamp_levels = ( $clamp_levels "$&level" )
  set clamp_loads = ( $clamp_loads "$&load_ma" )
end
compose clamp_levels values $clamp_levels
compose clamp_loads values $clamp_loads
let clamp_level_max_v = vecmax(clamp_levels)
let clamp_level_min_v = vecmin(clamp_levels)
let clamp_load_min_ma = vecmin(clamp_loads)
let clamp_load_max_ma = vecmax(clamp_loads)
print clamp_level_max_v clamp_level_min_v clamp_load_min_ma clamp_load_max_ma
alter rlcl = 1.35k

* transient
tran 1n 12u 0 2n
let enh_high_v  = -999
let rail_run_v  = -999
let gate_run_v  = -999
let enh_low_v   = -999
let enh_abs_max = -999
let rail_start  = -999
let t_ref_lo    = -999
let t_ref_hi    = -999
meas tran enh_high_v  find v(enh_run)  at=3.9u
meas tran rail_run_v  find v(rail_run) at=3.9u
meas tran gate_run_v  find v(gate_run) at=3.9u
meas tran enh_low_v   find v(enh_abs)  at=7.9u
meas tran enh_abs_max max  v(enh_abs)  from=0 to=12u
meas tran rail_start  max  v(rail_run) from=0 to=7.9u
meas tran t_ref_lo    when v(ref_run)=0.5 rise=1
meas tran t_ref_hi    when v(ref_run)=1.5 rise=1
let gate_run_vsg      = $supply - gate_run_v
let rail_start_peak_v = rail_start
let ref_release_v_us  = 1/((t_ref_hi - t_ref_lo)*1e6)
print enh_high_v rail_run_v gate_run_vsg rail_start_peak_v ref_release_v_us enh_low_v enh_abs_max

* disable and discharge
let rail_lit_v = -999
let t_dis      = -999
let t_dis_lit  = -999
let gate_off_v = -999
meas tran rail_lit_v  find v(rail_lit) at=7.9u
meas tran t_dis       when v(rail_run)=0.1 fall=last
meas tran t_dis_lit   when v(rail_lit)=0.1 fall=last
meas tran gate_off_v  find v(gate_run) at=8.5u
let rail_discharge_ns       = (t_dis - 8u - 50p)*1e9
let rail_discharge_light_ns = (t_dis_lit - 8u - 50p)*1e9
let gate_off_drop_mv        = ($supply - gate_off_v)*1e3
print rail_lit_v rail_discharge_ns rail_discharge_light_ns gate_off_drop_mv

* reference stuck high
let rail_pre_v         = -999
let clamp_peak_heavy_v = -999
let clamp_rail_v       = -999
let clamp_ripple       = -999
let clamp_peak_light_v = -999
let clamp_rail_light_v = -999
let rail_abs_peak_v    = -999
let rail_park_peak_v   = -999
meas tran rail_pre_v         find v(rail_flt) at=3.9u
meas tran clamp_peak_heavy_v max  v(rail_flt) from=4u  to=12u
meas tran clamp_rail_v       avg  v(rail_flt) from=11u to=12u
meas tran clamp_ripple       pp   v(rail_flt) from=11u to=12u
meas tran clamp_peak_light_v max  v(rail_fll) from=4u  to=12u
meas tran clamp_rail_light_v avg  v(rail_fll) from=11u to=12u
meas tran rail_abs_peak_v    max  v(rail_abs) from=0   to=12u
meas tran rail_park_peak_v   max  v(rail_pk)  from=0   to=12u
let clamp_ripple_mv = clamp_ripple*1e3
let clamp_peak_v    = (clamp_peak_heavy_v + clamp_peak_light_v + abs(clamp_peak_heavy_v - clamp_peak_light_v))/2
print rail_pre_v clamp_peak_heavy_v clamp_rail_v clamp_ripple_mv
print clamp_peak_light_v clamp_rail_light_v clamp_peak_v rail_abs_peak_v rail_park_peak_v

* supply ramp
* VDD is above 1 V from 3.4 us at every corner
let rail_peak_v  = -999
let enh_ramp_max = -999
let enh_ramp_1v  = -999
meas tran rail_peak_v  max v(rail_rp) from=0 to=12u
meas tran enh_ramp_max max v(enh_rp)  from=0 to=12u
meas tran enh_ramp_1v  max v(enh_rp)  from=3.4u to=12u
print rail_peak_v enh_ramp_max enh_ramp_1v

* CPU time of this run, into cpu_seconds in the run folder
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
