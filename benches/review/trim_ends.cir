boglpf replica lock at one trim code and the residual of a trimmed segment

* ============================================================================
* trim_ends.cir  replica lock and trimmed-off segment residual
* ============================================================================

.include $ROOT/benches/fixture.spice

* The lock is found as in the replica sweep, and the lock product takes the
* replica's count at this trim code, M = 158 - 2 x TRIM. Two copies of a
* segment of 8 sub-units, one on and one off, are then held at the sense
* nodes with the rail at rail_hi, the highest rail that a trim can ask for.
* The off header's gate sits at DVDD, below that rail, so the off segment's
* differential conductance is given against the on segment's.
.param trim    = 15
.param rail_hi = 1.37
.csparam trim_code = {trim}
.csparam rail_hi_v = {rail_hi}

vdd   vdd   0 {vdd}
vdv   dvdd  0 {dvdd}
vr    vrail 0 0
xs    vrail sa sb tap so vcm vdd dvdd 0 boglpf_sense_block code={code} trim={trim}

* sub-unit copy at the common mode, outputs held there, for its g
xg    gin ginn gp gn vrail 0 dvdd 0 boglpf_gm
vgin  gin  vcmb dc 0 ac 0.5
vginn ginn vcmb dc 0 ac 0.5 180
evcm  vcmb 0 vcm 0 1
egp   gpx  0 vcm 0 1
vgp   gp   gpx 0
vgn   gn   gpx 0

* segment copies at the sense nodes
esa   sax  0 sa 0 1
esb   sbx  0 sb 0 1
vona  ona  sax dc 0 ac 0.5
vonb  onb  sbx dc 0 ac 0.5 180
voffa offa sax dc 0 ac 0.5
voffb offb sbx dc 0 ac 0.5 180
xon0  ona onb onb ona vrail 0 dvdd 0 boglpf_gm
xon1  ona onb onb ona vrail 0 dvdd 0 boglpf_gm
xon2  ona onb onb ona vrail 0 dvdd 0 boglpf_gm
xon3  ona onb onb ona vrail 0 dvdd 0 boglpf_gm
xon4  ona onb onb ona vrail 0 dvdd 0 boglpf_gm
xon5  ona onb onb ona vrail 0 dvdd 0 boglpf_gm
xon6  ona onb onb ona vrail 0 dvdd 0 boglpf_gm
xon7  ona onb onb ona vrail 0 dvdd 0 boglpf_gm
xoff0 offa offb offb offa vrail 0 0 dvdd boglpf_gm
xoff1 offa offb offb offa vrail 0 0 dvdd boglpf_gm
xoff2 offa offb offb offa vrail 0 0 dvdd boglpf_gm
xoff3 offa offb offb offa vrail 0 0 dvdd boglpf_gm
xoff4 offa offb offb offa vrail 0 0 dvdd boglpf_gm
xoff5 offa offb offb offa vrail 0 0 dvdd boglpf_gm
xoff6 offa offb offb offa vrail 0 0 dvdd boglpf_gm
xoff7 offa offb offb offa vrail 0 0 dvdd boglpf_gm

.control
set num_threads=1

* lock
dc vr 0 1.45 1m
let err = v(so) - v(tap)
meas dc err_at_zero_v find err at=0
meas dc lock_rail_v when err=0 cross=1
meas dc last_crossing_v when err=0 cross=last
let extra_crossing_v = last_crossing_v - lock_rail_v
print extra_crossing_v

* lock product at the replica's own count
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
let vov_n_v = v(vcm) - v(xs.xrep.xcm.gnd_local) - @n.xs.xrep.xcm.xn1.nsg13_lv_nmos[vth]
let vov_p_v = v(xs.xrep.xcm.rail_local) - v(vcm) - abs(@n.xs.xrep.xcm.xp1.nsg13_lv_pmos[vth])
print sense_v r_equiv vov_n_v vov_p_v
ac lin 1 1e3 1e3
let g_sub = mag(i(vgp) - i(vgn))
let m_count = 158 - 2 * trim_code
let lock_product = g_sub * m_count * op1.r_equiv
print g_sub m_count lock_product

* off segment at the highest rail
let rail_top = rail_hi_v
alter vr dc = $&rail_top
op
let off_leak_ua = 1e6 * abs(i(voffa))
let header_vgs_v = v(dvdd) - v(vrail)
let off_rail_local_v = v(xoff0.rail_local)
let off_gnd_local_v = v(xoff0.gnd_local)
print ac1.rail_top header_vgs_v off_leak_ua off_rail_local_v off_gnd_local_v
ac lin 1 1e3 1e3
let g_on = mag(i(vona) - i(vonb))
let g_off = mag(i(voffa) - i(voffb))
let off_ratio = g_off / g_on
let off_ppm_of_replica = 1e6 * g_off / (g_on * ac1.m_count / 8)
print g_on g_off off_ratio off_ppm_of_replica
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
