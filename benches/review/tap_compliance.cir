boglpf tap string feed compliance against the supply

* ============================================================================
* tap_compliance.cir  string current over VDD at the lock rail
* ============================================================================

.include $ROOT/benches/fixture.spice

* The loop is held at its lock by the rail source, and VDD is swept through
* the low end of its range. The knee is where the string current falls 1 %
* below its value at 2.97 V.
vsup  vdd   0 {vdd}
vdv   dvdd  0 {dvdd}
vr    vrail 0 {rail}
xs    vrail sa sb tap so vcm vdd dvdd 0 boglpf_sense_block code={code}

.control
set num_threads=1
op
let string_ua = 1e6 * @n.xs.xrep.xpfdc.nsg13_hv_pmos[ids]
let top_v = v(xs.feed)
let headroom_v = v(vdd) - v(xs.feed)
let cascode_vds_v = v(xs.xrep.fdmid) - v(xs.feed)
let mirror_vds_v = v(vdd) - v(xs.xrep.fdmid)
print string_ua top_v headroom_v cascode_vds_v mirror_vds_v
save all @n.xs.xrep.xpfdc.nsg13_hv_pmos[ids]
dc vsup 2.0 3.7 10m
let sweep_ua = 1e6 * @n.xs.xrep.xpfdc.nsg13_hv_pmos[ids]
meas dc string_at_297_ua find sweep_ua at=2.97
meas dc string_at_363_ua find sweep_ua at=3.63
let edge_ua = 0.99 * string_at_297_ua
meas dc knee_vdd_v when sweep_ua=edge_ua cross=1
let margin_v = 2.97 - knee_vdd_v
print margin_v
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
