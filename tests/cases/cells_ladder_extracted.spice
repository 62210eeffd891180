* The cells of bench ac
* boglpf_ladder, extracted by Magic
.subckt boglpf_ladder INP INN OUTP OUTN VRAIL VSS
c1 INP VSS 1f
.ends
* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
.ends
* boglpf_replica
.subckt boglpf_replica SA SB VRAIL VSS
.ends
* boglpf_tapsel
.subckt boglpf_tapsel BOT TAP VSS
.ends
