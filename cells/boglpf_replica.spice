* ============================================================================
* boglpf_replica.spice  master replica transconductor and reference mirrors
* ============================================================================

* Each replica sub-unit has inverter 1 shorted at SA and inverter 2 shorted
* at SB. The current sourced into SA and sunk from SB move the two in
* opposite directions, so their shared switch nodes stay a virtual ground,
* as in the ladder under a differential signal. The dummy switches are gated
* from DVDD so that the sense works from a rail at zero.
.subckt boglpf_replica SA SB VCM IREF PB PC IBIAS IDET VRAIL VDD DVDD VSS

* ----------------------------------------------------------------------------
* Replica, M = 8 sub-units
* ----------------------------------------------------------------------------
xm0  SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm1  SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm2  SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm3  SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm4  SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm5  SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm6  SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm7  SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm

* common-mode reference, trip point of a shorted sub-unit
xcm  VCM VCM VCM VCM VRAIL VSS DVDD VSS boglpf_gm

* ----------------------------------------------------------------------------
* NMOS mirrors from IREF, 4 uA per 2 um finger
* ----------------------------------------------------------------------------
xnref  IREF  IREF VSS VSS sg13_hv_nmos w=10u l=2u ng=5   ; 20 uA, pin near 0.9 V
xnpb   pbm   IREF VSS VSS sg13_hv_nmos w=10u l=2u ng=5   ; 20 uA into the PMOS reference
xnpbc  PB    ncas pbm VSS sg13_hv_nmos w=10u l=2u ng=5   ; cascode, so PB does not follow VDD
xnpc   PC    IREF VSS VSS sg13_hv_nmos w=2u  l=2u ng=1   ; 4 uA cascode bias leg
xnsb   SB    IREF VSS VSS sg13_hv_nmos w=22.7u l=2u ng=5 ; 45.4 uA, I plus the string current
xnamp  IBIAS IREF VSS VSS sg13_hv_nmos w=5u  l=2u ng=2   ; 10 uA amplifier bias
xndet  IDET  IREF VSS VSS sg13_hv_nmos w=1u  l=2u ng=1   ; 2 uA reference detect

* The cascode gate sits two NMOS diodes up, so the PB leg's mirror sees the
* reference diode's own drain voltage. Its bias needs no IREF to start.
xpcas  ncas  VSS  VDD   VDD sg13_hv_pmos w=1u  l=20u ng=1  ; about 2 uA leak bias
xncas1 ncas  ncas ncasm VSS sg13_hv_nmos w=1u  l=2u  ng=1  ; upper diode
xncas2 ncasm ncasm VSS  VSS sg13_hv_nmos w=1u  l=2u  ng=1  ; lower diode

* ----------------------------------------------------------------------------
* PMOS wide-swing cascode mirror, 4 uA per 4 um finger
* ----------------------------------------------------------------------------
xppc   PC    PC   VDD   VDD sg13_hv_pmos w=1u  l=2u ng=1   ; quarter width sets the cascode bias
xpref  pmid  PB   VDD   VDD sg13_hv_pmos w=20u l=2u ng=5   ; 20 uA reference
xprefc PB    PC   pmid  VDD sg13_hv_pmos w=20u l=2u ng=5   ; reference cascode
xpsa   samid PB   VDD   VDD sg13_hv_pmos w=44u l=2u ng=11  ; 44 uA into SA, 62 mV of sense
xpsac  SA    PC   samid VDD sg13_hv_pmos w=44u l=2u ng=11  ; cascode for the 2.8 V drop

.ends boglpf_replica
