* ============================================================================
* boglpf_erramp.spice  two-stage Miller error amplifier
* ============================================================================

.subckt boglpf_erramp INP INN OUT ENH IBIAS VDD VSS

* ----------------------------------------------------------------------------
* PMOS bias from IBIAS, 5 uA per 4 um finger
* ----------------------------------------------------------------------------
xpb    IBIAS  IBIAS  VDD    VDD  sg13_hv_pmos w=8u   l=2u    ng=2   ; 10 uA diode
xpt    tail   IBIAS  VDD    VDD  sg13_hv_pmos w=16u  l=2u    ng=4   ; 20 uA tail
xpl    OUT    IBIAS  VDD    VDD  sg13_hv_pmos w=40u  l=2u    ng=10  ; 50 uA output load

* ----------------------------------------------------------------------------
* Input pair, bulk at VDD
* ----------------------------------------------------------------------------
* Each side is split into four instances for a common-centroid array. The
* kit draws its length mismatch once per instance, so one wide instance
* would overstate the offset. INP sees the tap behind at most 3.4 kohm of
* string, so even 480 um2 per side leaves that pole above 40 MHz.
xpn0   mirror INN    tail   VDD  sg13_hv_pmos w=60u  l=2u    ng=6   ; 480 um2 per side
xpn1   mirror INN    tail   VDD  sg13_hv_pmos w=60u  l=2u    ng=6   ; matches xpn0
xpn2   mirror INN    tail   VDD  sg13_hv_pmos w=60u  l=2u    ng=6   ; matches xpn0
xpn3   mirror INN    tail   VDD  sg13_hv_pmos w=60u  l=2u    ng=6   ; matches xpn0
xpp0   stage  INP    tail   VDD  sg13_hv_pmos w=60u  l=2u    ng=6   ; matches xpn0
xpp1   stage  INP    tail   VDD  sg13_hv_pmos w=60u  l=2u    ng=6   ; matches xpn0
xpp2   stage  INP    tail   VDD  sg13_hv_pmos w=60u  l=2u    ng=6   ; matches xpn0
xpp3   stage  INP    tail   VDD  sg13_hv_pmos w=60u  l=2u    ng=6   ; matches xpn0

* ----------------------------------------------------------------------------
* NMOS mirror load, two 11.2 um devices in series per side
* ----------------------------------------------------------------------------
* In strong inversion the load's share of the offset falls only with
* length, so each side is a 22.4 um stack of 627 um2 at the old W/L, which
* keeps the output device's reference. Its pole-zero doublet near 5 MHz
* costs the loop a few degrees, which the zero resistor wins back.
xnmt   mirror mirror mirmid VSS  sg13_hv_nmos w=28u  l=11.2u ng=4   ; diode, 22.4 um stack
xnmb   mirmid mirror VSS    VSS  sg13_hv_nmos w=28u  l=11.2u ng=4   ; diode, 22.4 um stack
xnst   stage  mirror stgmid VSS  sg13_hv_nmos w=28u  l=11.2u ng=4   ; matches xnmt
xnsb   stgmid mirror VSS    VSS  sg13_hv_nmos w=28u  l=11.2u ng=4   ; matches xnmb

* ----------------------------------------------------------------------------
* Output stage and compensation
* ----------------------------------------------------------------------------
xno    OUT    stage  VSS    VSS  sg13_hv_nmos w=10u  l=0.5u  ng=2   ; 50 uA at the mirror's Vgs, no systematic offset
xrz    stage  zero   VSS    rppd w=1u l=31u                         ; 8 kohm, left-half-plane zero near 9 MHz
xcc    zero   OUT    cap_cmim w=42u l=42u                           ; 2.6 pF, loop crossover at most 1.4 MHz

* ----------------------------------------------------------------------------
* Park
* ----------------------------------------------------------------------------
xip    enh_n  ENH    VDD    VDD  sg13_hv_pmos w=1u   l=0.45u        ; enable inverter
xin    enh_n  ENH    VSS    VSS  sg13_hv_nmos w=1u   l=0.45u        ; enable inverter
* The output drives the rail driver's reference, where low asks for no rail,
* so the park pulls OUT down and leaves the first stage free. On release OUT
* then rises at the amplifier's own slew rate.
xpark  OUT    enh_n  VSS    VSS  sg13_hv_nmos w=2u   l=0.45u        ; sinks the output load, about 1 mA at full drive

.ends boglpf_erramp
