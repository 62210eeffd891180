* ============================================================================
* boglpf_ring.spice  node ring, Inv3 to Inv6, one bank sub-unit
* ============================================================================

* kd scales the self-loaded inverters and kc the cross-coupled pair. The
* differential conductance is (kd - kc) sub-units, so kd = 2, kc = 1 makes a
* one-unit termination and kd = kc an integrator node.
.subckt boglpf_ring OUTP OUTN VRAIL VSS BANK BANK_N kd=1 kc=1

* bank switches
xhead  rail_local BANK_N VRAIL VRAIL sg13_lv_pmos w=16u l=0.13u ng=4  ; four inverters share it
xfoot  gnd_local  BANK   VSS   VSS   sg13_lv_nmos w=8u  l=0.13u ng=4  ; four inverters share it

* self-loaded pair
xn4    OUTP OUTP gnd_local  VSS   sg13_lv_nmos w={kd*0.75u} l=0.3u  ; sub-unit inverter times kd
xp4    OUTP OUTP rail_local VRAIL sg13_lv_pmos w={kd*1.9u}  l=0.3u  ; sub-unit inverter times kd
xn5    OUTN OUTN gnd_local  VSS   sg13_lv_nmos w={kd*0.75u} l=0.3u  ; sub-unit inverter times kd
xp5    OUTN OUTN rail_local VRAIL sg13_lv_pmos w={kd*1.9u}  l=0.3u  ; sub-unit inverter times kd

* cross-coupled pair
xn3    OUTN OUTP gnd_local  VSS   sg13_lv_nmos w={kc*0.75u} l=0.3u  ; sub-unit inverter times kc
xp3    OUTN OUTP rail_local VRAIL sg13_lv_pmos w={kc*1.9u}  l=0.3u  ; sub-unit inverter times kc
xn6    OUTP OUTN gnd_local  VSS   sg13_lv_nmos w={kc*0.75u} l=0.3u  ; sub-unit inverter times kc
xp6    OUTP OUTN rail_local VRAIL sg13_lv_pmos w={kc*1.9u}  l=0.3u  ; sub-unit inverter times kc

.ends boglpf_ring
