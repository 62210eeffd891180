* ============================================================================
* boglpf_gm.spice  Nauta transconductor sub-unit with bank switches
* ============================================================================

.subckt boglpf_gm INP INN OUTP OUTN VRAIL VSS BANK BANK_N wn=0.75u wp=1.9u wh=8u wf=4u

* The widths are parameters so that the input cell can make up the gain lost
* to the damped terminations with devices that track the rest. Every width
* given must sit on the 5 nm layout grid, and per finger for the switches.

* bank switches
* Shared by both inverters, so their source nodes are a virtual ground for
* differential signals and only the common mode sees the switch resistance.
xhead  rail_local BANK_N VRAIL VRAIL sg13_lv_pmos w={wh} l=0.13u ng=2  ; 4 mV drop at 40 uA
xfoot  gnd_local  BANK   VSS   VSS   sg13_lv_nmos w={wf} l=0.13u ng=2  ; 4 mV drop at DVDD 1.08 V

* inverter 1
xn1    OUTN INP gnd_local  VSS   sg13_lv_nmos w={wn} l=0.3u   ; g 0.18 mS near 1.05 V rail
xp1    OUTN INP rail_local VRAIL sg13_lv_pmos w={wp} l=0.3u   ; trip near rail/2

* inverter 2
xn2    OUTP INN gnd_local  VSS   sg13_lv_nmos w={wn} l=0.3u   ; matches inverter 1
xp2    OUTP INN rail_local VRAIL sg13_lv_pmos w={wp} l=0.3u   ; matches inverter 1

.ends boglpf_gm
