* ============================================================================
* boglpf_gm.spice  Nauta transconductor sub-unit with bank switches
* ============================================================================

.subckt boglpf_gm INP INN OUTP OUTN VRAIL VSS BANK BANK_N scale=1

* scale widens every device, so that the input cell can make up the gain
* lost to the damped terminations with devices that track the rest.

* bank switches
* Shared by both inverters, so their source nodes are a virtual ground for
* differential signals and only the common mode sees the switch resistance.
xhead  rail_local BANK_N VRAIL VRAIL sg13_lv_pmos w={scale*8u} l=0.13u ng=2  ; 4 mV drop at 40 uA
xfoot  gnd_local  BANK   VSS   VSS   sg13_lv_nmos w={scale*4u} l=0.13u ng=2  ; 4 mV drop at DVDD 1.08 V

* inverter 1
xn1    OUTN INP gnd_local  VSS   sg13_lv_nmos w={scale*0.75u} l=0.3u   ; g 0.18 mS near 1.05 V rail
xp1    OUTN INP rail_local VRAIL sg13_lv_pmos w={scale*1.9u}  l=0.3u   ; trip near rail/2

* inverter 2
xn2    OUTP INN gnd_local  VSS   sg13_lv_nmos w={scale*0.75u} l=0.3u   ; matches inverter 1
xp2    OUTP INN rail_local VRAIL sg13_lv_pmos w={scale*1.9u}  l=0.3u   ; matches inverter 1

.ends boglpf_gm
