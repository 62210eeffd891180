* ============================================================================
* boglpf_ring.spice  node ring, Inv3 to Inv6, one bank sub-unit
* ============================================================================

* The self-loaded inverters are wnd and wpd wide, the cross-coupled pair wnc
* and wpc. Against a sub-unit inverter (0.75u and 1.9u), the differential
* conductance is the self-loaded multiple less the cross-coupled one, so
* twice and once a sub-unit makes a one-unit termination, and equal widths
* an integrator node. Every width must sit on the 5 nm layout grid.
.subckt boglpf_ring OUTP OUTN VRAIL VSS BANK BANK_N wnd=0.75u wpd=1.9u wnc=0.75u wpc=1.9u

* bank switches
xhead  rail_local BANK_N VRAIL VRAIL sg13_lv_pmos w=16u l=0.13u ng=4  ; four inverters share it
xfoot  gnd_local  BANK   VSS   VSS   sg13_lv_nmos w=8u  l=0.13u ng=4  ; four inverters share it

* self-loaded pair
xn4    OUTP OUTP gnd_local  VSS   sg13_lv_nmos w={wnd} l=0.3u
xp4    OUTP OUTP rail_local VRAIL sg13_lv_pmos w={wpd} l=0.3u
xn5    OUTN OUTN gnd_local  VSS   sg13_lv_nmos w={wnd} l=0.3u
xp5    OUTN OUTN rail_local VRAIL sg13_lv_pmos w={wpd} l=0.3u

* cross-coupled pair
xn3    OUTN OUTP gnd_local  VSS   sg13_lv_nmos w={wnc} l=0.3u
xp3    OUTN OUTP rail_local VRAIL sg13_lv_pmos w={wpc} l=0.3u
xn6    OUTP OUTN gnd_local  VSS   sg13_lv_nmos w={wnc} l=0.3u
xp6    OUTP OUTN rail_local VRAIL sg13_lv_pmos w={wpc} l=0.3u

.ends boglpf_ring
