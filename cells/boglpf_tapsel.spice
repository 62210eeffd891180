* ============================================================================
* boglpf_tapsel.spice  rppd tap string and tap gates
* ============================================================================

* The string sits on the replica's low sense node, so tap k lies I_s x R(k)
* above it. With 22 uA in the string and 704 uA in each half of the
* 128-unit replica, the loop sets the sub-unit g to 1/(2 R(k)). Each code's
* tap is set on its own, because the sub-units that a bank turns off still
* load the nodes, with less gate capacitance than when on, so f-3dB does not
* scale with the bank count. Each tap is centred so that the lowest and
* highest cutoff over every corner combination lie equally far from
* nominal. Codes 3 and 7 share a tap, because their centred taps lie 3 ohm
* apart, less than the shortest segment.
.subckt boglpf_tapsel BOT TAP SENSE SENSE_OUT SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SEL_N0 SEL_N1 SEL_N2 SEL_N3 SEL_N4 SEL_N5 SEL_N6 SEL_N7 TOP DVDD VSS

* ----------------------------------------------------------------------------
* rppd string, R = 7.0 + 25.97 x L ohm at W = 10 um
* ----------------------------------------------------------------------------
* The width keeps the shortest step above the 0.5 um minimum length and
* gives the long segment about 1000 um2 for matching.
xr1  t1   BOT  VSS rppd w=10u l=104.875u    ; code 1 at 2731 ohm
xr7  t7   t1   VSS rppd w=10u l=2.15u       ; codes 3 and 7 at 2793 ohm
xr5  t5   t7   VSS rppd w=10u l=0.5u        ; code 5 at 2813 ohm
xr6  t6   t5   VSS rppd w=10u l=8.97u       ; code 6 at 3053 ohm
xr4  t4   t6   VSS rppd w=10u l=2.48u       ; code 4 at 3125 ohm
xr2  t2   t4   VSS rppd w=10u l=2.54u       ; code 2 at 3198 ohm
xr0  TOP  t2   VSS rppd w=10u l=2.58u       ; code 0 at 3272 ohm

* ----------------------------------------------------------------------------
* Tap gates
* ----------------------------------------------------------------------------
xn0  TOP  SEL0   TAP VSS  sg13_lv_nmos w=2u l=0.13u  ; 0.5 V tap at 1.08 V drive
xp0  TOP  SEL_N0 TAP DVDD sg13_lv_pmos w=4u l=0.13u  ; pairs with the NMOS
xn1  t1   SEL1   TAP VSS  sg13_lv_nmos w=2u l=0.13u  ; as tap 0
xp1  t1   SEL_N1 TAP DVDD sg13_lv_pmos w=4u l=0.13u  ; as tap 0
xn2  t2   SEL2   TAP VSS  sg13_lv_nmos w=2u l=0.13u  ; as tap 0
xp2  t2   SEL_N2 TAP DVDD sg13_lv_pmos w=4u l=0.13u  ; as tap 0
xn3  t7   SEL3   TAP VSS  sg13_lv_nmos w=2u l=0.13u  ; as tap 0
xp3  t7   SEL_N3 TAP DVDD sg13_lv_pmos w=4u l=0.13u  ; as tap 0
xn4  t4   SEL4   TAP VSS  sg13_lv_nmos w=2u l=0.13u  ; as tap 0
xp4  t4   SEL_N4 TAP DVDD sg13_lv_pmos w=4u l=0.13u  ; as tap 0
xn5  t5   SEL5   TAP VSS  sg13_lv_nmos w=2u l=0.13u  ; as tap 0
xp5  t5   SEL_N5 TAP DVDD sg13_lv_pmos w=4u l=0.13u  ; as tap 0
xn6  t6   SEL6   TAP VSS  sg13_lv_nmos w=2u l=0.13u  ; as tap 0
xp6  t6   SEL_N6 TAP DVDD sg13_lv_pmos w=4u l=0.13u  ; as tap 0
xn7  t7   SEL7   TAP VSS  sg13_lv_nmos w=2u l=0.13u  ; as tap 0
xp7  t7   SEL_N7 TAP DVDD sg13_lv_pmos w=4u l=0.13u  ; as tap 0

* ----------------------------------------------------------------------------
* Matched gate in the sense path
* ----------------------------------------------------------------------------
* One gate always on and seven held off give SENSE_OUT the same resistance
* and junction load as TAP, so the tap gate adds no zero to the loop.
xnm   SENSE DVDD SENSE_OUT VSS  sg13_lv_nmos w=2u l=0.13u  ; always on, as a selected tap gate
xpm   SENSE VSS  SENSE_OUT DVDD sg13_lv_pmos w=4u l=0.13u  ; always on, as a selected tap gate
xnd1  SENSE VSS  SENSE_OUT VSS  sg13_lv_nmos w=2u l=0.13u  ; off, junction match
xpd1  SENSE DVDD SENSE_OUT DVDD sg13_lv_pmos w=4u l=0.13u  ; off, junction match
xnd2  SENSE VSS  SENSE_OUT VSS  sg13_lv_nmos w=2u l=0.13u  ; off, junction match
xpd2  SENSE DVDD SENSE_OUT DVDD sg13_lv_pmos w=4u l=0.13u  ; off, junction match
xnd3  SENSE VSS  SENSE_OUT VSS  sg13_lv_nmos w=2u l=0.13u  ; off, junction match
xpd3  SENSE DVDD SENSE_OUT DVDD sg13_lv_pmos w=4u l=0.13u  ; off, junction match
xnd4  SENSE VSS  SENSE_OUT VSS  sg13_lv_nmos w=2u l=0.13u  ; off, junction match
xpd4  SENSE DVDD SENSE_OUT DVDD sg13_lv_pmos w=4u l=0.13u  ; off, junction match
xnd5  SENSE VSS  SENSE_OUT VSS  sg13_lv_nmos w=2u l=0.13u  ; off, junction match
xpd5  SENSE DVDD SENSE_OUT DVDD sg13_lv_pmos w=4u l=0.13u  ; off, junction match
xnd6  SENSE VSS  SENSE_OUT VSS  sg13_lv_nmos w=2u l=0.13u  ; off, junction match
xpd6  SENSE DVDD SENSE_OUT DVDD sg13_lv_pmos w=4u l=0.13u  ; off, junction match
xnd7  SENSE VSS  SENSE_OUT VSS  sg13_lv_nmos w=2u l=0.13u  ; off, junction match
xpd7  SENSE DVDD SENSE_OUT DVDD sg13_lv_pmos w=4u l=0.13u  ; off, junction match

.ends boglpf_tapsel
