boglpf trimsweep: locked rail over the 32 TRIM codes, loop closed

* ============================================================================
* trimsweep.cir  locked rail against TRIM, operating points only
* ============================================================================

.include $ROOT/benches/fixture.spice
.include $ROOT/cells/boglpf_ladder.spice
.include $ROOT/cells/boglpf_core.spice
.include $ROOT/cells/boglpf_top.spice

* ----------------------------------------------------------------------------
* TRIM drive
* ----------------------------------------------------------------------------
* The fixture sets TRIM from parameters, which a dc sweep can't step. Here
* each bit is decoded from the swept code voltage CODE and reaches its pin
* through 1 kohm and a kit buffer, as in the fixture, so that all 32 codes
* are points of one dc sweep and each starts from the last one's solution.
.subckt boglpf_trim_sweep CODE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DVDD VSS
bt0  t0_src VSS v = {dvdd} * (floor((v(CODE) + 0.5) / 1)  - 2 * floor((v(CODE) + 0.5) / 2))
bt1  t1_src VSS v = {dvdd} * (floor((v(CODE) + 0.5) / 2)  - 2 * floor((v(CODE) + 0.5) / 4))
bt2  t2_src VSS v = {dvdd} * (floor((v(CODE) + 0.5) / 4)  - 2 * floor((v(CODE) + 0.5) / 8))
bt3  t3_src VSS v = {dvdd} * (floor((v(CODE) + 0.5) / 8)  - 2 * floor((v(CODE) + 0.5) / 16))
bt4  t4_src VSS v = {dvdd} * (floor((v(CODE) + 0.5) / 16) - 2 * floor((v(CODE) + 0.5) / 32))
rt0  t0_src t0_in 1k
rt1  t1_src t1_in 1k
rt2  t2_src t2_in 1k
rt3  t3_src t3_in 1k
rt4  t4_src t4_in 1k
xbt0 TRIM0 t0_in DVDD VSS sg13g2_buf_1
xbt1 TRIM1 t1_in DVDD VSS sg13g2_buf_1
xbt2 TRIM2 t2_in DVDD VSS sg13g2_buf_1
xbt3 TRIM3 t3_in DVDD VSS sg13g2_buf_1
xbt4 TRIM4 t4_in DVDD VSS sg13g2_buf_1
.ends boglpf_trim_sweep

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
vdd  vdd   0 {vdd}
vdv  dvdd  0 {dvdd}
xpins en code0 code1 code2 spare0 spare1 spare2 spare3 spare4 iref vdd dvdd 0 boglpf_pins
+ code_a={code} code_b={code}
vtrim trim 0 0
xtrim trim trim0 trim1 trim2 trim3 trim4 dvdd 0 boglpf_trim_sweep
xsig  srcp srcn cm inp inn outp outn vcm 0 boglpf_signal
vsp   srcp cm 0
vsn   srcn cm 0
xdut  vdd dvdd 0 iref en code0 code1 code2 trim0 trim1 trim2 trim3 trim4 inp inn outp outn vcm
+ boglpf_top

* Start near the lock and skip the first Newton pass, as the ac bench does.
* Only the sweep's first point needs it.
.nodeset v(xdut.xcore.vrail)=1.0
.option noopiter

.control
set num_threads=1
dc vtrim 0 31 1
write trimsweep.raw v(xdut.xcore.vrail)
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
