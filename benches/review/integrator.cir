boglpf one-unit integrator against g/(2 pi C_side)

* ============================================================================
* integrator.cir  node 1 of the ladder driven by one unit
* ============================================================================

.include $ROOT/cells/boglpf_ladder.spice

* Node 1 is rebuilt with its loads as in the ladder: the two input units'
* outputs, the x21 output and the x12 input, the node ring and the C1 cmim
* halves. The node ring terminates it as in the ladder, so the node is a
* lossy integrator g/(G + sC). Its gain-bandwidth product is g/(2 pi C_side).
* A copy of the driving unit with its outputs held at the common mode gives g.

vdd   vdd   0 {vdd}
vdv   dvdd  0 {dvdd}
vr    vrail 0 {rail}
vlo   lo    0 0
vhi   hi    0 {dvdd}

* common-mode level, the trip point of a shorted sub-unit
xcm   vcm vcm vcm vcm vrail 0 dvdd 0 boglpf_gm
xcm2  vcm vcm vcm vcm vrail 0 dvdd 0 boglpf_gm

* differential drive through 50 ohm per side
ecm   cm   0 vcm 0 1
vsp   srcp cm dc 0 ac 0.5
vsn   srcn cm dc 0 ac 0.5 180
rsp   srcp inp 50
rsn   srcn inn 50

* integrator node 1
xdrv  inp inn n1p n1n vrail 0 hi hi hi lo lo lo boglpf_unit
xld2  vcm vcm n1p n1n vrail 0 hi hi hi lo lo lo boglpf_unit
xld21 vcm vcm n1n n1p vrail 0 hi hi hi lo lo lo boglpf_unit
xld12 n1p n1n snk snk vrail 0 hi hi hi lo lo lo boglpf_unit
xring n1p n1n vrail 0 hi hi hi lo lo lo boglpf_ringbank kd=1.80 kc=1
xc1a  n1p n1n cap_cmim w=11.33u l=11.33u
xc1b  n1n n1p cap_cmim w=11.33u l=11.33u
cw1p  n1p 0 15f
cw1n  n1n 0 15f

esnk  snk  0 vcm 0 1

* transconductance copy, outputs held at the common mode
xgm   inp inn gp gn vrail 0 hi hi hi lo lo lo boglpf_unit
egp   gpx  0 vcm 0 1
egn   gnx  0 vcm 0 1
vgp   gp  gpx 0
vgn   gn  gnx 0

* cmim alone, for the share of the node that is MIM
xcm1  m1 0 cap_cmim w=11.33u l=11.33u
vm1   m1 0 dc 0 ac 1

.control
set num_threads=1
op
ac dec 200 1e6 10e9
let vin = v(srcp) - v(srcn)
let gain = mag((v(n1p) - v(n1n)) / vin)
let gunit = mag((i(vgp) - i(vgn)) / vin)
let chalf = mag(i(vm1)) / (2 * pi * frequency)
meas ac dc_gain find gain at=1e6
let gain_3db = dc_gain / sqrt(2)
meas ac pole_hz when gain=gain_3db fall=1
meas ac g_s find gunit at=10e6
meas ac c_half find chalf at=10e6
let gbw_hz = dc_gain * pole_hz
let c_side_f = g_s / (2 * pi * gbw_hz)
let c_mim_side_f = 4 * c_half
let c_other_f = c_side_f - c_mim_side_f
let gbw_ratio = gbw_hz * 2 * pi * 1.21e-12 / g_s
print g_s dc_gain gbw_hz c_side_f c_mim_side_f c_other_f gbw_ratio
.endc
.end
