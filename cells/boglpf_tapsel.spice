* ============================================================================
* boglpf_tapsel.spice  rppd tap string and tap gates
* ============================================================================

* The string sits on the replica's low sense node, so tap k lies I_s x R(k)
* above it. With 22 uA in the string and 704 uA in each half of the
* 128-unit replica, the loop sets the sub-unit g to 1/(2 R(k)). Every code
* has its own tap because the sub-units that a bank turns off still load
* the nodes, with less gate capacitance than when on, so f-3dB does not
* scale with the bank count.
.subckt boglpf_tapsel BOT TAP SENSE SENSE_OUT SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SEL_N0 SEL_N1 SEL_N2 SEL_N3 SEL_N4 SEL_N5 SEL_N6 SEL_N7 TOP DVDD VSS

* ----------------------------------------------------------------------------
* rppd string, R = 7.0 + 25.97 x L ohm at W = 10 um
* ----------------------------------------------------------------------------
* The width keeps the shortest step above the 0.5 um minimum length and
* gives the long segment about 1000 um2 for matching.
xr1  t1   BOT  VSS rppd w=10u l=107.955u    ; code 1 at 2810 ohm
xr7  t7   t1   VSS rppd w=10u l=1.315u      ; code 7 at 2852 ohm
xr3  t3   t7   VSS rppd w=10u l=0.55u       ; codes 3 and 5 at 2873 ohm
xr6  t6   t3   VSS rppd w=10u l=9.025u      ; code 6 at 3114 ohm
xr4  t4   t6   VSS rppd w=10u l=2.88u       ; code 4 at 3196 ohm
xr2  t2   t4   VSS rppd w=10u l=2.96u       ; code 2 at 3280 ohm
xr0  TOP  t2   VSS rppd w=10u l=3.01u       ; code 0 at 3365 ohm

* ----------------------------------------------------------------------------
* Tap gates
* ----------------------------------------------------------------------------
xn0  TOP  SEL0   TAP VSS  sg13_lv_nmos w=2u l=0.13u  ; 0.5 V tap at 1.08 V drive
xp0  TOP  SEL_N0 TAP DVDD sg13_lv_pmos w=4u l=0.13u  ; pairs with the NMOS
xn1  t1   SEL1   TAP VSS  sg13_lv_nmos w=2u l=0.13u  ; as tap 0
xp1  t1   SEL_N1 TAP DVDD sg13_lv_pmos w=4u l=0.13u  ; as tap 0
xn2  t2   SEL2   TAP VSS  sg13_lv_nmos w=2u l=0.13u  ; as tap 0
xp2  t2   SEL_N2 TAP DVDD sg13_lv_pmos w=4u l=0.13u  ; as tap 0
xn3  t3   SEL3   TAP VSS  sg13_lv_nmos w=2u l=0.13u  ; as tap 0
xp3  t3   SEL_N3 TAP DVDD sg13_lv_pmos w=4u l=0.13u  ; as tap 0
xn4  t4   SEL4   TAP VSS  sg13_lv_nmos w=2u l=0.13u  ; as tap 0
xp4  t4   SEL_N4 TAP DVDD sg13_lv_pmos w=4u l=0.13u  ; as tap 0
xn5  t3   SEL5   TAP VSS  sg13_lv_nmos w=2u l=0.13u  ; as tap 0
xp5  t3   SEL_N5 TAP DVDD sg13_lv_pmos w=4u l=0.13u  ; as tap 0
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
