erramp  error amplifier gain, phase margin, slew, offset, swing and park
* ============================================================================
* erramp.cir  error amplifier block testbench
* ============================================================================

.param vq  = {vdd - 1.5}
.param vcm = 0.55

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The pass device and the reference draw from sup, so that vdd carries only
* the amplifier current.
vdd    vdd    0      {vdd}
vsup   sup    0      {vdd}
venh   enh    0      {vdd}

iref   sup    iref   20u
xnref  iref   iref   0     0    sg13_hv_nmos w=10u l=2u ng=5
xnamp  ibias  iref   0     0    sg13_hv_nmos w=5u  l=2u ng=2

* ----------------------------------------------------------------------------
* Inputs and feedback
* ----------------------------------------------------------------------------
* INN follows OUT shifted by vq, so the operating point is a unity-gain loop
* around OUT = vq. The 1 F capacitor opens the loop for the ac analysis and
* is shorted out before the transient.
vcm    cmn    0      {vcm}
vinp   srcp   cmn    dc 0 ac 1 pulse(0.45 -0.35 100n 10n 10n 500n 1.2u)
rsp    srcp   INP    1k

vqs    qn     0      {vq}
eout   fbx    0      OUT   0    1
rfb    fbx    fb     1g
cfb    fb     0      1
bfb    srcn   0      v = v(cmn) + v(fb) - v(qn)
rsn    srcn   INN    1k

* ----------------------------------------------------------------------------
* Amplifier and pass-device load
* ----------------------------------------------------------------------------
xamp   INP    INN    OUT   enh  ibias  vdd  0  boglpf_erramp

xpass  rail   OUT    sup   sup  sg13_hv_pmos w=120u l=0.45u ng=24
rrail  rail   railr  300
vrail  railr  0      1.1
cwire  OUT    0      0.3p

.option reltol=1e-4 method=gear

.control
set num_threads=1

* operating point
op
if length(v(out)) > 1
  echo "error: operating point failed"
  quit 1
end
let idd_ua    = -i(vdd)*1e6
let offset_mv = (v(inp) - v(inn))*1e3
let out_v     = v(out)
let vsupply   = v(vdd)
set supply    = "$&vsupply"
print idd_ua offset_mv out_v

* open-loop response
ac dec 40 0.1 1g
let aol = v(out)/(v(inp) - v(inn))
let adb = db(aol)
let aph = 180/pi*cph(aol)
let gain_db = -999
let ugf_hz  = -999
let ph_ugf  = -999
meas ac gain_db find adb at=1
meas ac ugf_hz  when adb=0
meas ac ph_ugf  find aph when adb=0
let ugf_mhz = ugf_hz/1e6
let pm_deg  = 180 + ph_ugf
print gain_db ugf_mhz pm_deg

* gain at the ends of the input range
alter vcm dc=0.2
ac dec 10 0.1 10
let acm = db(v(out)/(v(inp) - v(inn)))
let gain_cm_low_db = acm[0]
print gain_cm_low_db
alter vcm dc=1.0
ac dec 10 0.1 10
let acm = db(v(out)/(v(inp) - v(inn)))
let gain_cm_high_db = acm[0]
print gain_cm_high_db
alter vcm dc=0.55

* output swing
* Sweeping the shift vq drives the pins up to 0.3 V apart at the ends.
let qmax = $supply + 0.3
dc vqs -0.3 $&qmax 0.01
let out_high_drop_v = $supply - maximum(v(out))
let out_low_v       = minimum(v(out))
print out_high_drop_v out_low_v

* large step in unity gain
alter rfb = 1
alter cfb = 1e-18
tran 0.2n 1.2u
meas tran out_top find v(out) at=95n
meas tran out_bot find v(out) at=600n
let step_v = out_top - out_bot
let level_80 = out_bot + 0.8*step_v
let level_20 = out_bot + 0.2*step_v
meas tran t_fall_80 when v(out)=$&level_80 fall=1
meas tran t_fall_20 when v(out)=$&level_20 fall=1
meas tran t_rise_20 when v(out)=$&level_20 rise=1
meas tran t_rise_80 when v(out)=$&level_80 rise=1
let slew_v_per_us      = 0.6*step_v/(t_fall_20 - t_fall_80)/1e6
let slew_rise_v_per_us = 0.6*step_v/(t_rise_80 - t_rise_20)/1e6
print step_v slew_v_per_us slew_rise_v_per_us

* no bias current
alter iref dc=0
op
if length(v(out)) > 1
  echo "error: operating point without bias failed"
  quit 1
end
let idd_off_ua = -i(vdd)*1e6
print idd_off_ua
alter iref dc=20u

* parked
alter venh dc=0
op
if length(v(out)) > 1
  echo "error: parked operating point failed"
  quit 1
end
let park_drop_mv = (v(vdd) - v(out))*1e3
let idd_park_ua  = -i(vdd)*1e6
print park_drop_mv idd_park_ua
.endc

.end
