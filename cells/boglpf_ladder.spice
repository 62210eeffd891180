* ============================================================================
* boglpf_ladder.spice  third-order Chebyshev gm-C ladder core
* ============================================================================

* ----------------------------------------------------------------------------
* Unit: eleven sub-units, five always on and three banks of two
* ----------------------------------------------------------------------------
* The always-on sub-units keep their switches, gated on, so that every
* sub-unit sees the same switch drop as the replica.
.subckt boglpf_unit INP INN OUTP OUTN VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 scale=1
xs0  INP INN OUTP OUTN VRAIL VSS VRAIL VSS boglpf_gm scale={scale}
xs1  INP INN OUTP OUTN VRAIL VSS VRAIL VSS boglpf_gm scale={scale}
xs2  INP INN OUTP OUTN VRAIL VSS VRAIL VSS boglpf_gm scale={scale}
xs3  INP INN OUTP OUTN VRAIL VSS VRAIL VSS boglpf_gm scale={scale}
xs4  INP INN OUTP OUTN VRAIL VSS VRAIL VSS boglpf_gm scale={scale}
xs5  INP INN OUTP OUTN VRAIL VSS BANK0 BANK_N0 boglpf_gm scale={scale}
xs6  INP INN OUTP OUTN VRAIL VSS BANK0 BANK_N0 boglpf_gm scale={scale}
xs7  INP INN OUTP OUTN VRAIL VSS BANK1 BANK_N1 boglpf_gm scale={scale}
xs8  INP INN OUTP OUTN VRAIL VSS BANK1 BANK_N1 boglpf_gm scale={scale}
xs9  INP INN OUTP OUTN VRAIL VSS BANK2 BANK_N2 boglpf_gm scale={scale}
xs10 INP INN OUTP OUTN VRAIL VSS BANK2 BANK_N2 boglpf_gm scale={scale}
.ends boglpf_unit

* ----------------------------------------------------------------------------
* Ring bank: eleven ring sub-units, banked like the units
* ----------------------------------------------------------------------------
.subckt boglpf_ringbank OUTP OUTN VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 kd=1 kc=1
xr0  OUTP OUTN VRAIL VSS VRAIL VSS     boglpf_ring kd={kd} kc={kc}
xr1  OUTP OUTN VRAIL VSS VRAIL VSS     boglpf_ring kd={kd} kc={kc}
xr2  OUTP OUTN VRAIL VSS VRAIL VSS     boglpf_ring kd={kd} kc={kc}
xr3  OUTP OUTN VRAIL VSS VRAIL VSS     boglpf_ring kd={kd} kc={kc}
xr4  OUTP OUTN VRAIL VSS VRAIL VSS     boglpf_ring kd={kd} kc={kc}
xr5  OUTP OUTN VRAIL VSS BANK0 BANK_N0 boglpf_ring kd={kd} kc={kc}
xr6  OUTP OUTN VRAIL VSS BANK0 BANK_N0 boglpf_ring kd={kd} kc={kc}
xr7  OUTP OUTN VRAIL VSS BANK1 BANK_N1 boglpf_ring kd={kd} kc={kc}
xr8  OUTP OUTN VRAIL VSS BANK1 BANK_N1 boglpf_ring kd={kd} kc={kc}
xr9  OUTP OUTN VRAIL VSS BANK2 BANK_N2 boglpf_ring kd={kd} kc={kc}
xr10 OUTP OUTN VRAIL VSS BANK2 BANK_N2 boglpf_ring kd={kd} kc={kc}
.ends boglpf_ringbank

* ----------------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------------
* Node 1 and node 3 are the terminations, node 2 the gyrator's capacitor.
* Each floating cmim is split into halves drawn in anti-parallel so that
* the bottom plate loads both sides alike.
.subckt boglpf_ladder INP INN OUTP OUTN VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2

* input cell, two units widened by the terminations' excess damping for 0 dB
xin1  INP INN n1p  n1n  VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 boglpf_unit scale=1.11
xin2  INP INN n1p  n1n  VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 boglpf_unit scale=1.11

* gyrator
x12   n1p  n1n  n2p  n2n  VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 boglpf_unit
x21   n2p  n2n  n1n  n1p  VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 boglpf_unit
x23   n2p  n2n  OUTP OUTN VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 boglpf_unit
x32   OUTP OUTN n2n  n2p  VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 boglpf_unit

* rings, terminations unbalanced by one unit and damped a further 10 % to
* offset the Q enhancement of the inverters' excess phase at the top code
xring1 n1p  n1n  VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 boglpf_ringbank kd=1.90 kc=1
xring2 n2p  n2n  VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 boglpf_ringbank kd=0.5 kc=0.61
xring3 OUTP OUTN VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 boglpf_ringbank kd=1.97 kc=1

* node capacitors
* Sized from the integrator bench at the code 7 lock rail, typ, which finds
* 464, 337 and 413 fF of device capacitance per side at nodes 1, 2 and 3,
* plus the 15 fF wire estimate and at node 3 the ADC load.
xc1a  n1p  n1n  cap_cmim w=10.99u l=10.99u  ; 183 fF, C1 less devices
xc1b  n1n  n1p  cap_cmim w=10.99u l=10.99u  ; anti-parallel half
xc2a  n2p  n2n  cap_cmim w=6.23u  l=6.23u   ; 59 fF, C2 less devices
xc2b  n2n  n2p  cap_cmim w=6.23u  l=6.23u   ; anti-parallel half
xc3a  OUTP OUTN cap_cmim w=9.80u  l=9.80u   ; 146 fF, C3 less devices and ADC
xc3b  OUTN OUTP cap_cmim w=9.80u  l=9.80u   ; anti-parallel half

* estimated wire load, 75 um of node wiring per side at 0.2 fF/um
cw1p  n1p  VSS 15f
cw1n  n1n  VSS 15f
cw2p  n2p  VSS 15f
cw2n  n2n  VSS 15f
cw3p  OUTP VSS 15f
cw3n  OUTN VSS 15f

.ends boglpf_ladder
