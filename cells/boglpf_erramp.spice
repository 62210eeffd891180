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
* would overstate the offset. INP is fed from the tap behind up to 52 kohm
* of string, so the gate area is held to 80 um2 per side to keep that pole
* above 10 MHz. A larger pair lowers the offset but turns the pole into
* phase loss in the tuning loop.
xpn0   mirror INN    tail   VDD  sg13_hv_pmos w=10u  l=2u    ng=1   ; 80 um2 per side
xpn1   mirror INN    tail   VDD  sg13_hv_pmos w=10u  l=2u    ng=1   ; matches xpn0
xpn2   mirror INN    tail   VDD  sg13_hv_pmos w=10u  l=2u    ng=1   ; matches xpn0
xpn3   mirror INN    tail   VDD  sg13_hv_pmos w=10u  l=2u    ng=1   ; matches xpn0
xpp0   stage  INP    tail   VDD  sg13_hv_pmos w=10u  l=2u    ng=1   ; matches xpn0
xpp1   stage  INP    tail   VDD  sg13_hv_pmos w=10u  l=2u    ng=1   ; matches xpn0
xpp2   stage  INP    tail   VDD  sg13_hv_pmos w=10u  l=2u    ng=1   ; matches xpn0
xpp3   stage  INP    tail   VDD  sg13_hv_pmos w=10u  l=2u    ng=1   ; matches xpn0

* ----------------------------------------------------------------------------
* NMOS mirror load, two 4 um devices in series per side
* ----------------------------------------------------------------------------
* In strong inversion the load's share of the offset falls only with
* length, so each side is an 8 um stack, kept short enough that its
* pole-zero doublet stays above the loop's crossover.
xnmt   mirror mirror mirmid VSS  sg13_hv_nmos w=10u  l=4u    ng=2   ; diode, 8 um stack
xnmb   mirmid mirror VSS    VSS  sg13_hv_nmos w=10u  l=4u    ng=2   ; diode, 8 um stack
xnst   stage  mirror stgmid VSS  sg13_hv_nmos w=10u  l=4u    ng=2   ; matches xnmt
xnsb   stgmid mirror VSS    VSS  sg13_hv_nmos w=10u  l=4u    ng=2   ; matches xnmb

* ----------------------------------------------------------------------------
* Output stage and compensation
* ----------------------------------------------------------------------------
xno    OUT    stage  VSS    VSS  sg13_hv_nmos w=10u  l=0.5u  ng=2   ; 50 uA at the mirror's Vgs, no systematic offset
xrz    stage  zero   VSS    rppd w=1u l=13u                         ; 3.4 kohm, left-half-plane zero near 70 MHz
xcc    zero   OUT    cap_cmim w=34u l=34u                           ; 1.7 pF for 11 MHz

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
