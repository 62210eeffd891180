* ============================================================================
* boglpf_raildrv.spice  rail driver with local loop, enable and clamp
* ============================================================================

.subckt boglpf_raildrv REF DRIVE GATE VRAIL EN IDET ENH IBIAS VDD DVDD VSS

* ----------------------------------------------------------------------------
* Pass device
* ----------------------------------------------------------------------------
* Sized so that at 8.9 mA, at ss with bcs passives, 85 C and VDD 2.97 V, its
* gate still sits about 0.35 V above the rail, which keeps the sense device in
* saturation.
xpass  VRAIL GATE  VDD   VDD  sg13_hv_pmos w=450u l=0.45u ng=90  ; 5 um fingers as before

* ----------------------------------------------------------------------------
* Local loop
* ----------------------------------------------------------------------------
* The sense device is common-gate with its source on the rail, so its drain
* current folds the rail error up onto DRIVE, far above the rail. Its current
* leaves into the rail and replaces part of the pass current.
* The sense device is kept small, because its capacitance on DRIVE costs more
* local-loop margin than the pass gate's. Its saturation voltage is about 0.25 V.
xsen   DRIVE REF   senm  VSS  sg13_hv_nmos w=80u  l=0.7u  ng=16  ; half the old width, less Cgs on DRIVE
xrg    VDD   DRIVE VSS   rppd w=1u l=36u                         ; 9.2 kohm, sets the second pole

* The current source carries most of the sense current, so that xrg can be
* large for gain while DRIVE stays one pass-device Vsg below VDD.
xpbr   pb    VSS   VSS   rppd w=1u l=440u                        ; 20 uA at 3.3 V
xpbd   pb    pb    VDD   VDD  sg13_hv_pmos w=2u   l=0.45u        ; bias diode
xpcs   DRIVE pb    VDD   VDD  sg13_hv_pmos w=20u  l=0.45u ng=4   ; 10:1, 0.2 mA

* A fixed bleed keeps the pass device's current, and so its gm, up at code 0,
* where the ladder draws least. It costs about 6.6 mW from VDD.
xbl    VRAIL VSS   VSS   rppd w=4u l=8u                          ; 0.5 kohm, 2 mA at a 1 V rail

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------
xcd1   VRAIL VSS   cap_cmim w=65u l=65u    ; 6.3 pF each, 50.7 pF in all
xcd2   VRAIL VSS   cap_cmim w=65u l=65u    ; as xcd1
xcd3   VRAIL VSS   cap_cmim w=65u l=65u    ; as xcd1
xcd4   VRAIL VSS   cap_cmim w=65u l=65u    ; as xcd1
xcd5   VRAIL VSS   cap_cmim w=65u l=65u    ; as xcd1
xcd6   VRAIL VSS   cap_cmim w=65u l=65u    ; as xcd1
xcd7   VRAIL VSS   cap_cmim w=65u l=65u    ; as xcd1
xcd8   VRAIL VSS   cap_cmim w=65u l=65u    ; as xcd1

xmd1   VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; 124 pF each in inversion, 3.0 nF in all
xmd2   VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd3   VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd4   VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd5   VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd6   VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd7   VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd8   VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd9   VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd10  VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd11  VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd12  VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd13  VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd14  VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd15  VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd16  VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd17  VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd18  VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd19  VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd20  VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd21  VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd22  VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd23  VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1
xmd24  VSS   VRAIL VSS   VSS  sg13_lv_nmos w=1000u l=10u ng=100 ; as xmd1

* ----------------------------------------------------------------------------
* Reference detect pull-up
* ----------------------------------------------------------------------------
xdw1   dw1   VSS   VDD   VDD  sg13_hv_pmos w=0.3u l=10u  ; six in series for 0.4 to 0.55 uA
xdw2   dw2   VSS   dw1   VDD  sg13_hv_pmos w=0.3u l=10u  ; as xdw1
xdw3   dw3   VSS   dw2   VDD  sg13_hv_pmos w=0.3u l=10u  ; as xdw1
xdw4   dw4   VSS   dw3   VDD  sg13_hv_pmos w=0.3u l=10u  ; as xdw1
xdw5   dw5   VSS   dw4   VDD  sg13_hv_pmos w=0.3u l=10u  ; as xdw1
xdw6   IDET  VSS   dw5   VDD  sg13_hv_pmos w=0.3u l=10u  ; as xdw1

* The pull-up is off below about 1 V of VDD. The capacitor carries IDET up
* with a VDD ramp there, so that the NOR below already reads IREF as absent.
xcdet  VDD   IDET  cap_cmim w=8u l=8u      ; 96 fF, larger than the wiring and gate load

* ----------------------------------------------------------------------------
* EN level shifter
* ----------------------------------------------------------------------------
* DVDD inverter
xeip   en_n  EN    DVDD  DVDD sg13_lv_pmos w=1u   l=0.13u  ; drives one hv gate
xein   en_n  EN    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u  ; drives one hv gate

* cross-coupled pair
xlsn1  lvl_n EN    VSS   VSS  sg13_hv_nmos w=4u   l=0.45u  ; beats xlsp1 and xlsw at DVDD 1.08 V
xlsn2  lvl   en_n  VSS   VSS  sg13_hv_nmos w=4u   l=0.45u  ; as xlsn1
xlsp1  lvl_n lvl   VDD   VDD  sg13_hv_pmos w=0.5u l=1u     ; weak against the NMOS
xlsp2  lvl   lvl_n VDD   VDD  sg13_hv_pmos w=0.5u l=1u     ; as xlsp1

* Presets lvl_n high, so disabled, while DVDD is down and neither pull-down is driven.
xlsw   lvl_n VSS   VDD   VDD  sg13_hv_pmos w=0.3u l=10u  ; 3 uA

* ----------------------------------------------------------------------------
* Enable gate and park
* ----------------------------------------------------------------------------
* ENH is EN and not IDET. The NOR is static, so a high IDET holds ENH low
* whatever state the shifter comes up in. Every stage is skewed towards the
* disabled state for the same reason at low VDD.
xnrp1  nrm   lvl_n VDD   VDD  sg13_hv_pmos w=1u   l=0.45u  ; series pair, weak
xnrp2  run   IDET  nrm   VDD  sg13_hv_pmos w=1u   l=0.45u  ; as xnrp1
xnrn1  run   lvl_n VSS   VSS  sg13_hv_nmos w=1u   l=0.45u  ; parallel pair
xnrn2  run   IDET  VSS   VSS  sg13_hv_nmos w=2u   l=0.45u  ; wider, IDET wins early on a VDD ramp

* park, high while disabled
xpkp   park  run   VDD   VDD  sg13_hv_pmos w=2u   l=0.45u  ; drives xdis, skewed high
xpkn   park  run   VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u  ; skewed high

* ENH output
xohp   ENH   park  VDD   VDD  sg13_hv_pmos w=2u   l=0.45u  ; amplifier park input and wiring
xohn   ENH   park  VSS   VSS  sg13_hv_nmos w=2u   l=0.45u  ; skewed low

* The reference is parked at VSS, the level that asks for no rail. xrg then
* holds the pass device off on its own, and xpark makes sure of it.
xrpk   REF   park  VSS   VSS  sg13_hv_nmos w=2u   l=0.45u  ; beats the amplifier's output load
xpark  DRIVE run   VDD   VDD  sg13_hv_pmos w=4u   l=0.45u  ; gate pull-up
xdis   VRAIL park  VSS   VSS  sg13_hv_nmos w=8u   l=0.45u  ; discharges the decoupling

* ----------------------------------------------------------------------------
* Rail clamp
* ----------------------------------------------------------------------------
* xclg sits in series with the sense device, so the lower of REF and vclamp
* sets the rail. In use it is in triode, its gate 0.9 V or more above the
* rail. With REF stuck high it becomes the sense device and holds the rail at
* vclamp less its Vgs. vclamp is xclr's Vgs on top of ctrip, so the two Vgs
* cancel, and the rail sits about 70 mV above ctrip at typ. The clamp
* draws nothing from the rail, and nothing in the rail loop is added. With
* IREF absent, xcpq and xkp carry nothing, vclamp falls and xclg cuts the
* sense path, which holds the pass device off.
* ctrip is a Vbe plus a PTAT drop, which the hv NMOS corners do not move.
* The clamp is lowest at 10 mA and 2.97 V, where the pass gate leaves xsen
* and xclg under 0.1 V.
xclg   senm  vclamp VRAIL VSS  sg13_hv_nmos w=450u l=0.45u ng=90 ; 0.25 to 0.41 mA; wider for headroom at 10 mA, 2.97 V, narrower for a lower first rise

* PTAT current: Q1 takes 10 uA from the amplifier's bias, which IREF sets,
* and Q2, eight times its area, runs at the current that its emitter resistor
* takes for the difference of the two Vbe.
xcpq   qd    IBIAS  VDD   VDD  sg13_hv_pmos w=8u   l=2u   ng=2 ; as the amplifier's bias diode, 10 uA
xqd    qd    qd     qb    VSS  sg13_hv_nmos w=1u   l=2u        ; lifts qd to bias xcas
xq1    qb    qb     VSS   VSS  npn13G2 Nx=1 selft=0            ; 10 uA
xq2    qc    qb     qe    VSS  npn13G2 Nx=8 selft=0            ; about 2.5 uA at 27 C
xr1    qe    VSS    VSS   rppd w=1u l=140u                     ; 36 kohm across the Vbe difference
xcas   pm    qd     qc    VSS  sg13_hv_nmos w=2u   l=1u        ; holds Q2's collector near Q1's, so Vce matches
xpm    pm    pm     VDD   VDD  sg13_hv_pmos w=6u   l=6u        ; mirror input, long for matching
xpo    vclamp pm    VDD   VDD  sg13_hv_pmos w=48u  l=6u   ng=8 ; 8:1, about 20 uA into the stack

* Constant sink: takes a share of xpo's current off ctrip before xr2, so that
* the part of ctrip that follows the rppd corner cancels that of the PTAT
* current's log term.
xkp    kd    IBIAS  VDD   VDD  sg13_hv_pmos w=4u   l=2u        ; 5 uA from the amplifier's bias
xkd    kd    kd     VSS   VSS  sg13_hv_nmos w=2u   l=2u        ; mirror input
xks    ctrip kd     VSS   VSS  sg13_hv_nmos w=2.8u l=2u        ; about 7 uA off ctrip

* Clamp level: ctrip, 1.27 V at typ, is 1.29 times Q3's Vbe plus the PTAT
* current in xr2, a sum with little temperature slope. xr1 and xr2 are of one
* width, so their ratio holds at both rppd corners.
xclr   vclamp vclamp ctrip VSS sg13_hv_nmos w=8u   l=0.45u       ; cancels xclg's Vgs; 4 times its density, lifting ss against ff
xr2    ctrip qm     VSS   rppd w=1u l=100u                      ; 26 kohm, 13 uA, 0.34 V of PTAT drop; sets the level
xq3    qm    qmb    VSS   VSS  npn13G2 Nx=1 selft=0             ; Vbe multiplier with xra and xrb
xra    qm    qmb    VSS   rppd w=1u l=170u                      ; 1 + xra/xrb = 1.29
xrb    qmb   VSS    VSS   rppd w=1u l=588u                      ; about 5 uA
* Holds vclamp against xclg's gate capacitance on a fast rail rise. Two
* devices, because MIM.g allows at most 5625 um2 each. Only xpo charges these
* 34 pF, from IREF and whether EN is high or low, so EN waits 10 us after
* power-up (boglpf datasheet, section 3, Operating conditions).
xccl1  vclamp VSS   cap_cmim w=75u l=75u                          ; 8.4 pF, 5625 um2
xccl2  vclamp VSS   cap_cmim w=75u l=75u                          ; as xccl1
xcm1   VSS   vclamp VSS   VSS  sg13_hv_nmos w=100u l=20u ng=10  ; 8.6 pF of gate, 4 mV off the first rise at 3.63 V
xcm2   VSS   vclamp VSS   VSS  sg13_hv_nmos w=100u l=20u ng=10  ; as xcm1

.ends boglpf_raildrv
