* ============================================================================
* boglpf_top.spice  boglpf top level
* ============================================================================

.subckt boglpf_top VDD DVDD VSS IREF EN CODE0 CODE1 CODE2 INP INN OUTP OUTN VCM
xcore VDD DVDD VSS IREF EN CODE0 CODE1 CODE2 INP INN OUTP OUTN VCM sense sense boglpf_core
cwamp sense VSS 10f   ; sense wire into the amplifier
.ends boglpf_top
