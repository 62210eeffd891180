* ============================================================================
* boglpf_top.spice  boglpf top level
* ============================================================================

.subckt boglpf_top VDD DVDD VSS IREF EN CODE0 CODE1 CODE2 INP INN OUTP OUTN VCM
xcore VDD DVDD VSS IREF EN CODE0 CODE1 CODE2 INP INN OUTP OUTN VCM gate gate boglpf_core
cwgate gate VSS 50f   ; amplifier output to the pass gate
.ends boglpf_top
