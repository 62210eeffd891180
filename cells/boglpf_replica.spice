* ============================================================================
* boglpf_replica.spice  master replica transconductor and reference mirrors
* ============================================================================

* Each replica sub-unit has inverter 1 shorted at SA and inverter 2 shorted
* at SB. The current sourced into SA and sunk from SB move the two in
* opposite directions, so their shared switch nodes stay a virtual ground,
* as in the ladder under a differential signal. The dummy switches are gated
* from DVDD so that the sense works from a rail at zero.
.subckt boglpf_replica SA SB VCM IREF FEED IBIAS IDET VRAIL VDD DVDD VSS TRIM_BANK0 TRIM_BANK1 TRIM_BANK_N0 TRIM_BANK_N1 TRIM_SEG0 TRIM_SEG1 TRIM_SEG2 TRIM_SEG3 TRIM_SEG4 TRIM_SEG5 TRIM_SEG6 TRIM_SEG_N0 TRIM_SEG_N1 TRIM_SEG_N2 TRIM_SEG_N3 TRIM_SEG_N4 TRIM_SEG_N5 TRIM_SEG_N6

* ----------------------------------------------------------------------------
* Replica, M = 96 to 158 sub-units
* ----------------------------------------------------------------------------
* Every sub-unit is its own instance so that each draws its own mismatch.
* The trip offset between SA and SB then falls as 1/sqrt(M).

* base, always on
xm000 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm001 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm002 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm003 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm004 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm005 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm006 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm007 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm008 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm009 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm010 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm011 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm012 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm013 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm014 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm015 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm016 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm017 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm018 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm019 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm020 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm021 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm022 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm023 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm024 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm025 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm026 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm027 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm028 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm029 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm030 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm031 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm032 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm033 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm034 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm035 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm036 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm037 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm038 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm039 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm040 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm041 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm042 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm043 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm044 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm045 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm046 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm047 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm048 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm049 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm050 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm051 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm052 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm053 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm054 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm055 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm056 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm057 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm058 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm059 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm060 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm061 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm062 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm063 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm064 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm065 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm066 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm067 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm068 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm069 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm070 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm071 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm072 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm073 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm074 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm075 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm076 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm077 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm078 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm079 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm080 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm081 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm082 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm083 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm084 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm085 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm086 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm087 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm088 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm089 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm090 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm091 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm092 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm093 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm094 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm
xm095 SA SB SB SA VRAIL VSS DVDD VSS boglpf_gm

* trim banks of 2 and 4, TRIM[1:0]
* A trimmed sub-unit is cut at both rails. Its header gate sits at DVDD,
* below a rail that a trim can raise to 1.37 V, so the footer is the cut
* that holds.
xb00 SA SB SB SA VRAIL VSS TRIM_BANK0 TRIM_BANK_N0 boglpf_gm
xb01 SA SB SB SA VRAIL VSS TRIM_BANK0 TRIM_BANK_N0 boglpf_gm
xb10 SA SB SB SA VRAIL VSS TRIM_BANK1 TRIM_BANK_N1 boglpf_gm
xb11 SA SB SB SA VRAIL VSS TRIM_BANK1 TRIM_BANK_N1 boglpf_gm
xb12 SA SB SB SA VRAIL VSS TRIM_BANK1 TRIM_BANK_N1 boglpf_gm
xb13 SA SB SB SA VRAIL VSS TRIM_BANK1 TRIM_BANK_N1 boglpf_gm

* trim segments of 8, TRIM[4:2] thermometer-decoded
* A step changes at most one segment and the banks, 14 sub-units, so the
* locked g stays monotonic in TRIM under mismatch.
xs00 SA SB SB SA VRAIL VSS TRIM_SEG0 TRIM_SEG_N0 boglpf_gm
xs01 SA SB SB SA VRAIL VSS TRIM_SEG0 TRIM_SEG_N0 boglpf_gm
xs02 SA SB SB SA VRAIL VSS TRIM_SEG0 TRIM_SEG_N0 boglpf_gm
xs03 SA SB SB SA VRAIL VSS TRIM_SEG0 TRIM_SEG_N0 boglpf_gm
xs04 SA SB SB SA VRAIL VSS TRIM_SEG0 TRIM_SEG_N0 boglpf_gm
xs05 SA SB SB SA VRAIL VSS TRIM_SEG0 TRIM_SEG_N0 boglpf_gm
xs06 SA SB SB SA VRAIL VSS TRIM_SEG0 TRIM_SEG_N0 boglpf_gm
xs07 SA SB SB SA VRAIL VSS TRIM_SEG0 TRIM_SEG_N0 boglpf_gm

xs10 SA SB SB SA VRAIL VSS TRIM_SEG1 TRIM_SEG_N1 boglpf_gm
xs11 SA SB SB SA VRAIL VSS TRIM_SEG1 TRIM_SEG_N1 boglpf_gm
xs12 SA SB SB SA VRAIL VSS TRIM_SEG1 TRIM_SEG_N1 boglpf_gm
xs13 SA SB SB SA VRAIL VSS TRIM_SEG1 TRIM_SEG_N1 boglpf_gm
xs14 SA SB SB SA VRAIL VSS TRIM_SEG1 TRIM_SEG_N1 boglpf_gm
xs15 SA SB SB SA VRAIL VSS TRIM_SEG1 TRIM_SEG_N1 boglpf_gm
xs16 SA SB SB SA VRAIL VSS TRIM_SEG1 TRIM_SEG_N1 boglpf_gm
xs17 SA SB SB SA VRAIL VSS TRIM_SEG1 TRIM_SEG_N1 boglpf_gm

xs20 SA SB SB SA VRAIL VSS TRIM_SEG2 TRIM_SEG_N2 boglpf_gm
xs21 SA SB SB SA VRAIL VSS TRIM_SEG2 TRIM_SEG_N2 boglpf_gm
xs22 SA SB SB SA VRAIL VSS TRIM_SEG2 TRIM_SEG_N2 boglpf_gm
xs23 SA SB SB SA VRAIL VSS TRIM_SEG2 TRIM_SEG_N2 boglpf_gm
xs24 SA SB SB SA VRAIL VSS TRIM_SEG2 TRIM_SEG_N2 boglpf_gm
xs25 SA SB SB SA VRAIL VSS TRIM_SEG2 TRIM_SEG_N2 boglpf_gm
xs26 SA SB SB SA VRAIL VSS TRIM_SEG2 TRIM_SEG_N2 boglpf_gm
xs27 SA SB SB SA VRAIL VSS TRIM_SEG2 TRIM_SEG_N2 boglpf_gm

xs30 SA SB SB SA VRAIL VSS TRIM_SEG3 TRIM_SEG_N3 boglpf_gm
xs31 SA SB SB SA VRAIL VSS TRIM_SEG3 TRIM_SEG_N3 boglpf_gm
xs32 SA SB SB SA VRAIL VSS TRIM_SEG3 TRIM_SEG_N3 boglpf_gm
xs33 SA SB SB SA VRAIL VSS TRIM_SEG3 TRIM_SEG_N3 boglpf_gm
xs34 SA SB SB SA VRAIL VSS TRIM_SEG3 TRIM_SEG_N3 boglpf_gm
xs35 SA SB SB SA VRAIL VSS TRIM_SEG3 TRIM_SEG_N3 boglpf_gm
xs36 SA SB SB SA VRAIL VSS TRIM_SEG3 TRIM_SEG_N3 boglpf_gm
xs37 SA SB SB SA VRAIL VSS TRIM_SEG3 TRIM_SEG_N3 boglpf_gm

xs40 SA SB SB SA VRAIL VSS TRIM_SEG4 TRIM_SEG_N4 boglpf_gm
xs41 SA SB SB SA VRAIL VSS TRIM_SEG4 TRIM_SEG_N4 boglpf_gm
xs42 SA SB SB SA VRAIL VSS TRIM_SEG4 TRIM_SEG_N4 boglpf_gm
xs43 SA SB SB SA VRAIL VSS TRIM_SEG4 TRIM_SEG_N4 boglpf_gm
xs44 SA SB SB SA VRAIL VSS TRIM_SEG4 TRIM_SEG_N4 boglpf_gm
xs45 SA SB SB SA VRAIL VSS TRIM_SEG4 TRIM_SEG_N4 boglpf_gm
xs46 SA SB SB SA VRAIL VSS TRIM_SEG4 TRIM_SEG_N4 boglpf_gm
xs47 SA SB SB SA VRAIL VSS TRIM_SEG4 TRIM_SEG_N4 boglpf_gm

xs50 SA SB SB SA VRAIL VSS TRIM_SEG5 TRIM_SEG_N5 boglpf_gm
xs51 SA SB SB SA VRAIL VSS TRIM_SEG5 TRIM_SEG_N5 boglpf_gm
xs52 SA SB SB SA VRAIL VSS TRIM_SEG5 TRIM_SEG_N5 boglpf_gm
xs53 SA SB SB SA VRAIL VSS TRIM_SEG5 TRIM_SEG_N5 boglpf_gm
xs54 SA SB SB SA VRAIL VSS TRIM_SEG5 TRIM_SEG_N5 boglpf_gm
xs55 SA SB SB SA VRAIL VSS TRIM_SEG5 TRIM_SEG_N5 boglpf_gm
xs56 SA SB SB SA VRAIL VSS TRIM_SEG5 TRIM_SEG_N5 boglpf_gm
xs57 SA SB SB SA VRAIL VSS TRIM_SEG5 TRIM_SEG_N5 boglpf_gm

xs60 SA SB SB SA VRAIL VSS TRIM_SEG6 TRIM_SEG_N6 boglpf_gm
xs61 SA SB SB SA VRAIL VSS TRIM_SEG6 TRIM_SEG_N6 boglpf_gm
xs62 SA SB SB SA VRAIL VSS TRIM_SEG6 TRIM_SEG_N6 boglpf_gm
xs63 SA SB SB SA VRAIL VSS TRIM_SEG6 TRIM_SEG_N6 boglpf_gm
xs64 SA SB SB SA VRAIL VSS TRIM_SEG6 TRIM_SEG_N6 boglpf_gm
xs65 SA SB SB SA VRAIL VSS TRIM_SEG6 TRIM_SEG_N6 boglpf_gm
xs66 SA SB SB SA VRAIL VSS TRIM_SEG6 TRIM_SEG_N6 boglpf_gm
xs67 SA SB SB SA VRAIL VSS TRIM_SEG6 TRIM_SEG_N6 boglpf_gm

* gds cancellation
* A shorted inverter conducts gm + gds, while the ladder's rings cancel gds
* at every node. Five sub-units cross-coupled between SA and SB take back
* about 3.9 % of the sense conductance at M = 128, so the loop locks gm
* alone. They stay fixed over the trim, where their share runs from 3.2 %
* at M = 158 to 5.2 % at M = 96, and the trim search absorbs the difference.
xx0  SB SA SB SA VRAIL VSS DVDD VSS boglpf_gm
xx1  SB SA SB SA VRAIL VSS DVDD VSS boglpf_gm
xx2  SB SA SB SA VRAIL VSS DVDD VSS boglpf_gm
xx3  SB SA SB SA VRAIL VSS DVDD VSS boglpf_gm
xx4  SB SA SB SA VRAIL VSS DVDD VSS boglpf_gm

* common-mode reference, trip point of a shorted sub-unit
xcm  VCM VCM VCM VCM VRAIL VSS DVDD VSS boglpf_gm

* ----------------------------------------------------------------------------
* NMOS mirrors from IREF, 4 uA per 2 um finger
* ----------------------------------------------------------------------------
xnref  IREF  IREF VSS VSS sg13_hv_nmos w=10u l=2u ng=5   ; 20 uA, pin near 0.9 V
xnpb   pbm   IREF VSS VSS sg13_hv_nmos w=11u l=2u ng=5   ; 22 uA, four PMOS units
xnpbc  pb    ncas pbm VSS sg13_hv_nmos w=11u l=2u ng=5   ; cascode, so pb does not follow VDD
xnpc   pc    IREF VSS VSS sg13_hv_nmos w=2u  l=2u ng=1   ; 4 uA cascode bias leg
xnamp  IBIAS IREF VSS VSS sg13_hv_nmos w=5u  l=2u ng=2   ; 10 uA amplifier bias
xndet  IDET  IREF VSS VSS sg13_hv_nmos w=1u  l=2u ng=1   ; 2 uA reference detect

* The cascode gate sits two NMOS diodes up, so the pb leg's mirror sees the
* reference diode's own drain voltage. Its bias needs no IREF to start.
xpcas  ncas  VSS  VDD   VDD sg13_hv_pmos w=1u  l=20u ng=1  ; about 2 uA leak bias
xncas1 ncas  ncas ncasm VSS sg13_hv_nmos w=1u  l=2u  ng=1  ; upper diode
xncas2 ncasm ncasm VSS  VSS sg13_hv_nmos w=1u  l=2u  ng=1  ; lower diode

* ----------------------------------------------------------------------------
* PMOS unit mirror, 5.5 uA per 5.5u/2u finger
* ----------------------------------------------------------------------------
* The string feed is four of these units and each sense source 128, so the
* ratio of the sense current to the string current is set by unit count
* alone, in one array. The sink on SB is folded through an NMOS mirror of
* one unit size, so no NMOS-to-PMOS ratio enters the lock.
xppc   pc    pc   VDD   VDD sg13_hv_pmos w=1u   l=2u ng=1    ; quarter width sets the cascode bias
xpref  pmid  pb   VDD   VDD sg13_hv_pmos w=22u  l=2u ng=4    ; 22 uA reference, 4 units
xprefc pb    pc   pmid  VDD sg13_hv_pmos w=22u  l=2u ng=4    ; reference cascode

* string feed, 22 uA in four instances, each of which draws its own
* length mismatch, because this current sets the cutoff directly
xpfd0  fdmid pb   VDD   VDD sg13_hv_pmos w=5.5u l=2u ng=1    ; one unit
xpfd1  fdmid pb   VDD   VDD sg13_hv_pmos w=5.5u l=2u ng=1    ; as xpfd0
xpfd2  fdmid pb   VDD   VDD sg13_hv_pmos w=5.5u l=2u ng=1    ; as xpfd0
xpfd3  fdmid pb   VDD   VDD sg13_hv_pmos w=5.5u l=2u ng=1    ; as xpfd0
xpfdc  FEED  pc   fdmid VDD sg13_hv_pmos w=22u  l=2u ng=4    ; cascode, compliance to VDD - 0.6 V

* SA source, 128 units in eight instances, 704 uA for 62 mV of sense
xpsa0  samid pb   VDD   VDD sg13_hv_pmos w=88u  l=2u ng=16   ; 16 units
xpsa1  samid pb   VDD   VDD sg13_hv_pmos w=88u  l=2u ng=16   ; as xpsa0
xpsa2  samid pb   VDD   VDD sg13_hv_pmos w=88u  l=2u ng=16   ; as xpsa0
xpsa3  samid pb   VDD   VDD sg13_hv_pmos w=88u  l=2u ng=16   ; as xpsa0
xpsa4  samid pb   VDD   VDD sg13_hv_pmos w=88u  l=2u ng=16   ; as xpsa0
xpsa5  samid pb   VDD   VDD sg13_hv_pmos w=88u  l=2u ng=16   ; as xpsa0
xpsa6  samid pb   VDD   VDD sg13_hv_pmos w=88u  l=2u ng=16   ; as xpsa0
xpsa7  samid pb   VDD   VDD sg13_hv_pmos w=88u  l=2u ng=16   ; as xpsa0
xpsac  SA    pc   samid VDD sg13_hv_pmos w=704u l=2u ng=128  ; cascode for the 2.8 V drop

* SB sink reference, 33 units, a quarter of the sense current plus the string's
xpsk0  skmid pb   VDD   VDD sg13_hv_pmos w=60.5u  l=2u ng=11 ; 11 units
xpsk1  skmid pb   VDD   VDD sg13_hv_pmos w=60.5u  l=2u ng=11 ; as xpsk0
xpsk2  skmid pb   VDD   VDD sg13_hv_pmos w=60.5u  l=2u ng=11 ; as xpsk0
xpskc  sk    pc   skmid VDD sg13_hv_pmos w=181.5u l=2u ng=33 ; cascode

* ----------------------------------------------------------------------------
* SB sink, NMOS 1:4 of 5.5 uA per 2.75u/2u finger
* ----------------------------------------------------------------------------
* 726 uA, the sense current plus the string current that enters SB.
xnsk   sk    sk   VSS   VSS sg13_hv_nmos w=90.75u l=2u ng=33 ; diode, 33 units
xnsb0  SB    sk   VSS   VSS sg13_hv_nmos w=90.75u l=2u ng=33 ; 33 units
xnsb1  SB    sk   VSS   VSS sg13_hv_nmos w=90.75u l=2u ng=33 ; as xnsb0
xnsb2  SB    sk   VSS   VSS sg13_hv_nmos w=90.75u l=2u ng=33 ; as xnsb0
xnsb3  SB    sk   VSS   VSS sg13_hv_nmos w=90.75u l=2u ng=33 ; as xnsb0

.ends boglpf_replica
