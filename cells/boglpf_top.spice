* ============================================================================
* boglpf_top.spice  boglpf top level
* ============================================================================

.subckt boglpf_top VDD DVDD VSS IREF EN CODE0 CODE1 CODE2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ INP INN OUTP OUTN VCM
xcore VDD DVDD VSS IREF EN CODE0 CODE1 CODE2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ INP INN OUTP OUTN VCM ref ref gate gate boglpf_core
cwref  ref  VSS 50f   ; amplifier output to the rail driver
cwgate gate VSS 10f   ; sense drain to the pass gate, inside the driver
.ends boglpf_top
