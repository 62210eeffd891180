boglpf node capacitance of ladder nodes 1 and 2 against g/(2 pi C_side)

* ============================================================================
* integrator.cir  nodes 1 and 2 of the ladder, each driven by one unit
* ============================================================================

.include $ROOT/cells/boglpf_ring.spice
.include $ROOT/cells/boglpf_ladder.spice

* Each node is rebuilt with its loads as in the ladder and driven by one
* unit, so it is an integrator g/(G + sC). At 30 MHz, far below the excess
* phase of the inverters, g times 1/H gives G and sC apart. Node 1 carries
* the two input units (1.11 times a sub-unit), the x21 output, the x12
* input, ring 1 and the C1 halves. Node 2 carries the x12 and x32 outputs,
* the x21 and x23 inputs, ring 2 and the C2 halves. Node 3 carries the x23
* output, the x32 input, ring 3, the C3 halves and the 200 fF ADC load.
* Copies of the driving units with their outputs held at the common mode
* give g. The wire loads are the drawn core's extracted wiring per side,
* coupling between the sides counted twice.
.param f_meas = 30e6

vdd   vdd   0 {vdd}
vdv   dvdd  0 {dvdd}
vr    vrail 0 {rail}
vlo   lo    0 0
vhi   hi    0 {dvdd}

* common-mode level, the trip point of shorted sub-units
xcm   vcm vcm vcm vcm vrail 0 dvdd 0 boglpf_gm
xcm2  vcm vcm vcm vcm vrail 0 dvdd 0 boglpf_gm
esnk  snk  0 vcm 0 1

* differential drive through 50 ohm per side
ecm   cm   0 vcm 0 1
vsp   srcp cm dc 0 ac 0.5
vsn   srcn cm dc 0 ac 0.5 180
rsp   srcp inp 50
rsn   srcn inn 50

* node 1
xd1   inp inn n1p n1n vrail 0 hi hi hi lo lo lo boglpf_unit wn=0.835u wp=2.11u wh=8.88u wf=4.44u
xl1in vcm vcm n1p n1n vrail 0 hi hi hi lo lo lo boglpf_unit wn=0.835u wp=2.11u wh=8.88u wf=4.44u
xl121 vcm vcm n1n n1p vrail 0 hi hi hi lo lo lo boglpf_unit
xl112 n1p n1n snk snk vrail 0 hi hi hi lo lo lo boglpf_unit
xr1   n1p n1n vrail 0 hi hi hi lo lo lo boglpf_ringbank wnd=1.425u wpd=3.61u wnc=0.75u wpc=1.9u
xc1a  n1p n1n cap_cmim w=9.925u l=9.925u
xc1b  n1n n1p cap_cmim w=9.925u l=9.925u
cw1p  n1p 0 230f
cw1n  n1n 0 230f

* node 2
xd2   inp inn n2p n2n vrail 0 hi hi hi lo lo lo boglpf_unit
xl232 vcm vcm n2n n2p vrail 0 hi hi hi lo lo lo boglpf_unit
xl221 n2p n2n snk snk vrail 0 hi hi hi lo lo lo boglpf_unit
xl223 n2p n2n snk snk vrail 0 hi hi hi lo lo lo boglpf_unit
xr2   n2p n2n vrail 0 hi hi hi lo lo lo boglpf_ringbank wnd=0.375u wpd=0.95u wnc=0.46u wpc=1.16u
xc2a  n2p n2n cap_cmim w=3.56u l=3.56u
xc2b  n2n n2p cap_cmim w=3.56u l=3.56u
cw2p  n2p 0 220f
cw2n  n2n 0 220f

* node 3, the output with the ADC load
xd3   inp inn n3p n3n vrail 0 hi hi hi lo lo lo boglpf_unit
xl332 n3p n3n snk snk vrail 0 hi hi hi lo lo lo boglpf_unit
xr3   n3p n3n vrail 0 hi hi hi lo lo lo boglpf_ringbank wnd=1.48u wpd=3.745u wnc=0.75u wpc=1.9u
xc3a  n3p n3n cap_cmim w=9.265u l=9.265u
xc3b  n3n n3p cap_cmim w=9.265u l=9.265u
cw3p  n3p 0 160f
cw3n  n3n 0 160f
cadp  n3p 0 200f
cadn  n3n 0 200f

* transconductance copies, outputs held at the common mode
xg1   inp inn g1p g1n vrail 0 hi hi hi lo lo lo boglpf_unit wn=0.835u wp=2.11u wh=8.88u wf=4.44u
xg2   inp inn g2p g2n vrail 0 hi hi hi lo lo lo boglpf_unit
egx   gx   0 vcm 0 1
vg1p  g1p  gx 0
vg1n  g1n  gx 0
vg2p  g2p  gx 0
vg2n  g2n  gx 0

* cmim halves alone, for the share of each node that is MIM
xm1   m1 0 cap_cmim w=9.925u l=9.925u
vm1   m1 0 dc 0 ac 1
xm2   m2 0 cap_cmim w=3.56u l=3.56u
vm2   m2 0 dc 0 ac 1
xm3   m3 0 cap_cmim w=9.265u l=9.265u
vm3   m3 0 dc 0 ac 1

.control
set num_threads=1
op
ac dec 50 1e6 100e6
let vin = v(inp) - v(inn)
let inv1 = vin / (v(n1p) - v(n1n))
let inv2 = vin / (v(n2p) - v(n2n))
let inv3 = vin / (v(n3p) - v(n3n))
let g1 = mag((i(vg1p) - i(vg1n)) / vin)
let g2 = mag((i(vg2p) - i(vg2n)) / vin)
let c1 = g1 * imag(inv1) / (2 * pi * frequency)
let c2 = g2 * imag(inv2) / (2 * pi * frequency)
let c3 = g2 * imag(inv3) / (2 * pi * frequency)
let r1 = g1 * real(inv1)
let r2 = g2 * real(inv2)
let r3 = g2 * real(inv3)
let h1 = mag(i(vm1)) / (2 * pi * frequency)
let h2 = mag(i(vm2)) / (2 * pi * frequency)
let h3 = mag(i(vm3)) / (2 * pi * frequency)
meas ac g1_s find g1 at=30e6
meas ac g2_s find g2 at=30e6
meas ac c1_side_f find c1 at=30e6
meas ac c2_side_f find c2 at=30e6
meas ac c3_side_f find c3 at=30e6
meas ac g1_node_s find r1 at=30e6
meas ac g2_node_s find r2 at=30e6
meas ac g3_node_s find r3 at=30e6
meas ac c1_half_f find h1 at=30e6
meas ac c2_half_f find h2 at=30e6
meas ac c3_half_f find h3 at=30e6
let c1_mim_f = 4 * c1_half_f
let c2_mim_f = 4 * c2_half_f
let c3_mim_f = 4 * c3_half_f
let c1_other_f = c1_side_f - c1_mim_f
let c2_other_f = c2_side_f - c2_mim_f
let c3_other_f = c3_side_f - c3_mim_f - 200e-15
let ratio1 = 1.21e-12 / c1_side_f
let ratio2 = 0.59e-12 / c2_side_f
let ratio3 = 1.21e-12 / c3_side_f
print c1_mim_f c2_mim_f c3_mim_f c1_other_f c2_other_f c3_other_f ratio1 ratio2 ratio3
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
