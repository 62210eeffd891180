boglpf model reference: ac response of the transistor circuit with its loop closed

* ============================================================================
* reference.cir  whole filter, op at the lock, then ac
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/boglpf_core.spice
.include $ROOT/cells/boglpf_top.spice

.param trim = 15

vdd  vdd   0 {vdd}
vdv  dvdd  0 {dvdd}
xpins en code0 code1 code2 trim0 trim1 trim2 trim3 trim4 iref vdd dvdd 0 boglpf_pins
+ code_a={code} code_b={code} trim_a={trim} trim_b={trim}
xsig  srcp srcn cm inp inn outp outn vcm 0 boglpf_signal
vsp   srcp cm dc 0 ac 0.5
vsn   srcn cm dc 0 ac 0.5 180
xdut  vdd dvdd 0 iref en code0 code1 code2 trim0 trim1 trim2 trim3 trim4
+ inp inn outp outn vcm boglpf_top

* Start the operating point near the lock, as the ac bench does.
.nodeset v(xdut.xcore.vrail)=1.0

* The rail is read from the ac analysis's own operating point.
.option keepopinfo noopiter

.control
set num_threads=1
ac dec 100 1e6 4e9
setplot op1
echo "fit_rail_v $&v(xdut.xcore.vrail)"
setplot ac1
write reference.raw v(outp) v(outn) v(srcp) v(srcn)
.endc
.end
