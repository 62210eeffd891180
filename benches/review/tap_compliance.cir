boglpf tap string feed compliance against the supply

* ============================================================================
* tap_compliance.cir  string current over VDD at the lock rail
* ============================================================================

* The loop is held at its lock by the rail source, and VDD is swept through
* the low end of its range. The knee is where the string current falls 1 %
* below its value at 2.97 V.
vsup  vdd   0 {vdd}
vdv   dvdd  0 {dvdd}
vr    vrail 0 {rail}
iref  vdd   iref 20u
rref  vdd   iref 10meg
vhi   hi    0 {dvdd}
vbias ibias 0 2
vdet  idet  0 1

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
op
let string_ua = 1e6 * @n.xtap.xpfeedc.nsg13_hv_pmos[ids]
let top_v = v(xtap.top)
let headroom_v = v(vdd) - v(xtap.top)
let cascode_vds_v = v(xtap.fmid) - v(xtap.top)
let mirror_vds_v = v(vdd) - v(xtap.fmid)
print string_ua top_v headroom_v cascode_vds_v mirror_vds_v
save all @n.xtap.xpfeedc.nsg13_hv_pmos[ids]
dc vsup 2.0 3.7 10m
let sweep_ua = 1e6 * @n.xtap.xpfeedc.nsg13_hv_pmos[ids]
meas dc string_at_297_ua find sweep_ua at=2.97
meas dc string_at_363_ua find sweep_ua at=3.63
let edge_ua = 0.99 * string_at_297_ua
meas dc knee_vdd_v when sweep_ua=edge_ua cross=1
let margin_v = 2.97 - knee_vdd_v
print margin_v
.endc
.end
