boglpf replica and tap string with the rail swept from 0 to 1.3 V

* ============================================================================
* replica_sweep.cir  sense sign, single crossing and lock accuracy
* ============================================================================

.include $ROOT/benches/fixture.spice

* The error is the amplifier's input difference, sense node minus tap, so a
* positive error raises the rail. At the crossing, the transconductance of a
* sub-unit copy, times M and the tap's equivalent resistance (sense voltage
* over the sum of the two sense currents), must be one. The overdrive of
* each device of the common-mode sub-unit, which sits at its trip point,
* gives the rail window.
vdd   vdd   0 {vdd}
vdv   dvdd  0 {dvdd}
vr    vrail 0 0
xs    vrail sa sb tap so vcm vdd dvdd 0 boglpf_sense_block code={code}

* sub-unit copy at the common mode, outputs held there, for its g
xg    gin ginn gp gn vrail 0 dvdd 0 boglpf_gm
vgin  gin  vcmb dc 0 ac 0.5
vginn ginn vcmb dc 0 ac 0.5 180
evcm  vcmb 0 vcm 0 1
egp   gpx  0 vcm 0 1
vgp   gp   gpx 0
vgn   gn   gpx 0

.control
set num_threads=1
dc vr 0 1.3 1m
let err = v(so) - v(tap)
meas dc err_at_zero_v find err at=0
meas dc lock_rail_v when err=0 cross=1
meas dc last_crossing_v when err=0 cross=last
let extra_crossing_v = last_crossing_v - lock_rail_v
print extra_crossing_v
let rail = lock_rail_v
alter vr dc = $&rail
op
let sense_v = v(sa) - v(sb)
let i_sa = @n.xs.xrep.xpsac.nsg13_hv_pmos[ids]
let i_string = @n.xs.xrep.xpfdc.nsg13_hv_pmos[ids]
let i_sink = @n.xs.xrep.xnsb0.nsg13_hv_nmos[ids] + @n.xs.xrep.xnsb1.nsg13_hv_nmos[ids]
+ + @n.xs.xrep.xnsb2.nsg13_hv_nmos[ids] + @n.xs.xrep.xnsb3.nsg13_hv_nmos[ids]
let i_sb = i_sink - i_string
let r_equiv = sense_v / (i_sa + i_sb)
print sense_v i_sa i_sb i_string r_equiv
let vov_n_v = v(vcm) - v(xs.xrep.xcm.gnd_local) - @n.xs.xrep.xcm.xn1.nsg13_lv_nmos[vth]
let vov_p_v = v(xs.xrep.xcm.rail_local) - v(vcm) - abs(@n.xs.xrep.xcm.xp1.nsg13_lv_pmos[vth])
print vov_n_v vov_p_v
ac lin 1 1e3 1e3
let g_sub = mag(i(vgp) - i(vgn))
print g_sub
let lock_product = g_sub * 128 * op1.r_equiv
print lock_product
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
