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
xsen   DRIVE REF   senm  VSS  sg13_hv_nmos w=80u  l=0.7u  ng=16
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
* sets the rail. In use it is in triode, 0.3 V or more above the gate drive
* that the sense current needs. With REF stuck high it becomes the sense
* device and holds the rail at vclamp less its Vgs, which the stack below
* sets to the gate voltage of an hv NMOS at about 22 uA per square, near its
* zero-temperature-coefficient density. The clamp draws no current of its
* own, and nothing in the rail loop is added.
xclg   senm  vclamp VRAIL VSS  sg13_hv_nmos w=300u l=0.45u ng=60  ; 35 ohm in triode at a 1 V rail

* reference current
* The stack takes its current from the error amplifier's bias diode, which
* IREF feeds, so the clamp level does not follow VDD. Without IREF the stack
* has no current and xclg cuts the sense path, which holds the pass device
* off. Keep xcpm at the density of the amplifier's bias diode.
xcpm   vclamp IBIAS VDD   VDD  sg13_hv_pmos w=8u   l=2u   ng=2  ; 10 uA into the stack

* clamp level
xctr   ctrip ctrip VSS   VSS  sg13_hv_nmos w=4.5u l=10u  ; about 22 uA per square
xclr   vclamp vclamp ctrip VSS  sg13_hv_nmos w=9u   l=0.45u ; a little above xclg's density at 0.4 mA
xccl   vclamp VSS   cap_cmim w=89u l=89u    ; 12 pF, holds the gate against xclg's Cgd on a fast rise

.ends boglpf_raildrv
