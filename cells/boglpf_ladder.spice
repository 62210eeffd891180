* ============================================================================
* boglpf_ladder.spice  third-order Chebyshev gm-C ladder core
* ============================================================================

* ----------------------------------------------------------------------------
* Unit: eleven sub-units, five always on and three banks of two
* ----------------------------------------------------------------------------
* The always-on sub-units keep their switches, gated on, so that every
* sub-unit sees the same switch drop as the replica.
.subckt boglpf_unit INP INN OUTP OUTN VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2
+ wn=0.75u wp=1.9u wh=8u wf=4u
xs0  INP INN OUTP OUTN VRAIL VSS VRAIL VSS boglpf_gm wn={wn} wp={wp} wh={wh} wf={wf}
xs1  INP INN OUTP OUTN VRAIL VSS VRAIL VSS boglpf_gm wn={wn} wp={wp} wh={wh} wf={wf}
xs2  INP INN OUTP OUTN VRAIL VSS VRAIL VSS boglpf_gm wn={wn} wp={wp} wh={wh} wf={wf}
xs3  INP INN OUTP OUTN VRAIL VSS VRAIL VSS boglpf_gm wn={wn} wp={wp} wh={wh} wf={wf}
xs4  INP INN OUTP OUTN VRAIL VSS VRAIL VSS boglpf_gm wn={wn} wp={wp} wh={wh} wf={wf}
xs5  INP INN OUTP OUTN VRAIL VSS BANK0 BANK_N0 boglpf_gm wn={wn} wp={wp} wh={wh} wf={wf}
xs6  INP INN OUTP OUTN VRAIL VSS BANK0 BANK_N0 boglpf_gm wn={wn} wp={wp} wh={wh} wf={wf}
xs7  INP INN OUTP OUTN VRAIL VSS BANK1 BANK_N1 boglpf_gm wn={wn} wp={wp} wh={wh} wf={wf}
xs8  INP INN OUTP OUTN VRAIL VSS BANK1 BANK_N1 boglpf_gm wn={wn} wp={wp} wh={wh} wf={wf}
xs9  INP INN OUTP OUTN VRAIL VSS BANK2 BANK_N2 boglpf_gm wn={wn} wp={wp} wh={wh} wf={wf}
xs10 INP INN OUTP OUTN VRAIL VSS BANK2 BANK_N2 boglpf_gm wn={wn} wp={wp} wh={wh} wf={wf}
.ends boglpf_unit

* ----------------------------------------------------------------------------
* Ring bank: eleven ring sub-units, banked like the units
* ----------------------------------------------------------------------------
.subckt boglpf_ringbank OUTP OUTN VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2
+ wnd=0.75u wpd=1.9u wnc=0.75u wpc=1.9u
xr0  OUTP OUTN VRAIL VSS VRAIL VSS     boglpf_ring wnd={wnd} wpd={wpd} wnc={wnc} wpc={wpc}
xr1  OUTP OUTN VRAIL VSS VRAIL VSS     boglpf_ring wnd={wnd} wpd={wpd} wnc={wnc} wpc={wpc}
xr2  OUTP OUTN VRAIL VSS VRAIL VSS     boglpf_ring wnd={wnd} wpd={wpd} wnc={wnc} wpc={wpc}
xr3  OUTP OUTN VRAIL VSS VRAIL VSS     boglpf_ring wnd={wnd} wpd={wpd} wnc={wnc} wpc={wpc}
xr4  OUTP OUTN VRAIL VSS VRAIL VSS     boglpf_ring wnd={wnd} wpd={wpd} wnc={wnc} wpc={wpc}
xr5  OUTP OUTN VRAIL VSS BANK0 BANK_N0 boglpf_ring wnd={wnd} wpd={wpd} wnc={wnc} wpc={wpc}
xr6  OUTP OUTN VRAIL VSS BANK0 BANK_N0 boglpf_ring wnd={wnd} wpd={wpd} wnc={wnc} wpc={wpc}
xr7  OUTP OUTN VRAIL VSS BANK1 BANK_N1 boglpf_ring wnd={wnd} wpd={wpd} wnc={wnc} wpc={wpc}
xr8  OUTP OUTN VRAIL VSS BANK1 BANK_N1 boglpf_ring wnd={wnd} wpd={wpd} wnc={wnc} wpc={wpc}
xr9  OUTP OUTN VRAIL VSS BANK2 BANK_N2 boglpf_ring wnd={wnd} wpd={wpd} wnc={wnc} wpc={wpc}
xr10 OUTP OUTN VRAIL VSS BANK2 BANK_N2 boglpf_ring wnd={wnd} wpd={wpd} wnc={wnc} wpc={wpc}
.ends boglpf_ringbank

* ----------------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------------
* Node 1 and node 3 are the terminations, node 2 the gyrator's capacitor.
* Each floating cmim is split into halves drawn in anti-parallel so that
* the bottom plate loads both sides alike.
.subckt boglpf_ladder INP INN OUTP OUTN VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2

* input cell, two units widened by the terminations' excess damping for 0 dB
* The widths are 1.11 times a sub-unit's, rounded to the 5 nm grid.
xin1  INP INN n1p  n1n  VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 boglpf_unit
+ wn=0.835u wp=2.11u wh=8.88u wf=4.44u
xin2  INP INN n1p  n1n  VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 boglpf_unit
+ wn=0.835u wp=2.11u wh=8.88u wf=4.44u

* gyrator
x12   n1p  n1n  n2p  n2n  VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 boglpf_unit
x21   n2p  n2n  n1n  n1p  VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 boglpf_unit
x23   n2p  n2n  OUTP OUTN VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 boglpf_unit
x32   OUTP OUTN n2n  n2p  VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 boglpf_unit

* rings, terminations unbalanced by one unit and damped a further 10 % to
* offset the Q enhancement of the inverters' excess phase at the top code
* The self-loaded widths are 1.90, 0.5 and 1.97 sub-units and the cross-coupled
* 1, 0.61 and 1, rounded to the 5 nm grid.
xring1 n1p  n1n  VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 boglpf_ringbank
+ wnd=1.425u wpd=3.61u  wnc=0.75u wpc=1.9u
xring2 n2p  n2n  VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 boglpf_ringbank
+ wnd=0.375u wpd=0.95u  wnc=0.46u wpc=1.16u
xring3 OUTP OUTN VRAIL VSS BANK0 BANK1 BANK2 BANK_N0 BANK_N1 BANK_N2 boglpf_ringbank
+ wnd=1.48u  wpd=3.745u wnc=0.75u wpc=1.9u

* node capacitors
* Sized so that the extracted core, with its wiring and no wire estimate,
* gives the cutoff, ripple and rejection that this schematic gave with a
* 15 fF wire estimate per node side (code 7, typ). The wiring adds most at
* node 2, where the devices already hold about 60 % of the node.
xc1a  n1p  n1n  cap_cmim w=9.925u l=9.925u  ; 149 fF, C1 less devices and wiring
xc1b  n1n  n1p  cap_cmim w=9.925u l=9.925u  ; anti-parallel half
xc2a  n2p  n2n  cap_cmim w=3.56u  l=3.56u   ; 20 fF, C2 less devices and wiring
xc2b  n2n  n2p  cap_cmim w=3.56u  l=3.56u   ; anti-parallel half
xc3a  OUTP OUTN cap_cmim w=9.265u l=9.265u  ; 130 fF, C3 less devices, wiring and ADC
xc3b  OUTN OUTP cap_cmim w=9.265u l=9.265u  ; anti-parallel half

.ends boglpf_ladder
