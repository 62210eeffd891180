boglpf model fit: lock rail of the replica and tap at one code

* ============================================================================
* lock.cir  lock rail from a sweep of the sense block
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixture.spice

* The error is the amplifier's input difference, sense node minus tap. The
* rail is held by a source, the replica's own test condition, and the lock
* is where the error crosses zero on its way down.
.param trim = 15

vdd   vdd   0 {vdd}
vdv   dvdd  0 {dvdd}
vr    vrail 0 0
xs    vrail sa sb tap so vcm vdd dvdd 0 boglpf_sense_block code={code} trim={trim}

.control
set num_threads=1
dc vr 0.6 1.35 2m
let err = v(so) - v(tap)
meas dc lock_rail_v when err=0 cross=1
meas dc err_low_v find err at=0.6
meas dc err_high_v find err at=1.35
echo "fit_lock_rail_v $&lock_rail_v"
echo "fit_err_low_v $&err_low_v"
echo "fit_err_high_v $&err_high_v"
.endc
.end
