boglpf replica and tap string with the rail swept from 0 to 1.3 V

* ============================================================================
* replica_sweep.cir  sense sign, single crossing and lock accuracy
* ============================================================================

* The error is the amplifier's input difference, sense node minus tap, so a
* positive error raises the rail. At the crossing, the transconductance of a
* sub-unit copy, times M and the tap's equivalent resistance (sense voltage
* over the sum of the two sense currents), must be one.
vdd   vdd   0 {vdd}
vdv   dvdd  0 {dvdd}
vr    vrail 0 0
iref  vdd   iref 20u
rref  vdd   iref 10meg
vlo   lo    0 0
vhi   hi    0 {dvdd}
vbias ibias 0 2
vdet  idet  0 1

* sub-unit copy at the common mode, outputs held there, for its g
xg    gin ginn gp gn vrail 0 dvdd 0 boglpf_gm
vgin  gin  vcmb dc 0 ac 0.5
vginn ginn vcmb dc 0 ac 0.5 180
evcm  vcmb 0 vcm 0 1
egp   gpx  0 vcm 0 1
vgp   gp   gpx 0
vgn   gn   gpx 0

xctrl c0 c1 c2 hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 b0 b1 b2 bn0 bn1 bn2 enbuf dvdd 0 boglpf_ctrl
vc0   c0 0 {dvdd * (floor(code / 1) - 2 * floor(code / 2))}
vc1   c1 0 {dvdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2   c2 0 {dvdd * (floor(code / 4) - 2 * floor(code / 8))}

xrep  sa sb vcm iref pb pc ibias idet vrail vdd dvdd 0 boglpf_replica
xtap  sb tap sa so sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 pb pc vdd dvdd 0 boglpf_tapsel

.control
set num_threads=1
dc vr 0 1.3 1m
let err = v(so) - v(tap)
meas dc err_at_zero_v find err at=0
meas dc lock_rail_v when err=0 cross=1
meas dc last_crossing_v when err=0 cross=last
let rail = lock_rail_v
alter vr dc = $&rail
op
let sense_v = v(sa) - v(sb)
let i_sa = @n.xrep.xpsac.nsg13_hv_pmos[ids]
let i_string = @n.xtap.xpfeedc.nsg13_hv_pmos[ids]
let i_sb = @n.xrep.xnsb.nsg13_hv_nmos[ids] - i_string
let r_equiv = sense_v / (i_sa + i_sb)
print sense_v i_sa i_sb i_string r_equiv
ac lin 1 1e3 1e3
let g_sub = mag(i(vgp) - i(vgn))
print g_sub
let lock_product = g_sub * 8 * op1.r_equiv
print lock_product
.endc
.end
