boglpf model fit: sub-unit transconductance and output conductance against the rail

* ============================================================================
* subunit.cir  sub-unit g, go and trip point over VRAIL
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* The rail and the bank lines are held by sources, the sub-unit's own test
* condition. Each copy sits at the trip point of two shorted sub-units and is
* moved by +-1 mV differentially, so that g and go are slopes at the trip
* point with the even-order curvature cancelled.
.param delta = 1m

vdv   dvdd  0 {dvdd}
vr    vrail 0 1
xcm   vcm vcm vcm vcm vrail 0 dvdd 0 boglpf_gm
xcm2  vcm vcm vcm vcm vrail 0 dvdd 0 boglpf_gm
emid  mid  0 vcm 0 1
vhi   hi   mid {delta}
vlo   lo   mid {-delta}

* transconductance, outputs held at the trip point
xg    hi lo gp gn vrail 0 dvdd 0 boglpf_gm
vgp   gp  mid 0
vgn   gn  mid 0
xgi   hi lo ip in vrail 0 dvdd 0 boglpf_gm wn=0.835u wp=2.11u wh=8.88u wf=4.44u
vip   ip  mid 0
vin   in  mid 0

* output conductance, inputs at the trip point
xo    mid mid op on vrail 0 dvdd 0 boglpf_gm
vop   op  mid {delta}
von   on  mid {-delta}
xoi   mid mid oip oin vrail 0 dvdd 0 boglpf_gm wn=0.835u wp=2.11u wh=8.88u wf=4.44u
voip  oip mid {delta}
voin  oin mid {-delta}

.control
set num_threads=1
dc vr 0.5 1.45 5m
let delta = 1m
let trip_v  = v(vcm)
let g_s     = (i(vgp) - i(vgn)) / (2 * delta)
let gin_s   = (i(vip) - i(vin)) / (2 * delta)
let go_s    = (i(von) - i(vop)) / (2 * delta)
let goin_s  = (i(voin) - i(voip)) / (2 * delta)
set wr_singlescale
set wr_vecnames
wrdata subunit.txt trip_v g_s gin_s go_s goin_s
.endc
.end
