boglpf model fit: node admittances of the ladder at the lock rail

* ============================================================================
* ladder.cir  capacitance matrix of the ladder's nodes
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/ladder_nodes.spice

* boglpf_ladder_nodes is the ladder as simulated, its inner nodes brought out
* as ports. The rail and bank lines are held by sources, the ladder's own test
* condition. A differential current is put into one node pair at a time,
* and the node voltages of the four runs give the impedance matrix.
.param bank0 = {floor(code / 2) > 0 ? dvdd : 0}
.param bank1 = {floor(code / 2) > 1 ? dvdd : 0}
.param bank2 = {floor(code / 2) > 2 ? dvdd : 0}

vdv   dvdd  0 {dvdd}
vr    vrail 0 {rail}
vb0   b0    0 {bank0}
vb1   b1    0 {bank1}
vb2   b2    0 {bank2}
vbn0  bn0   0 {dvdd - bank0}
vbn1  bn1   0 {dvdd - bank1}
vbn2  bn2   0 {dvdd - bank2}

* trip point of shorted sub-units, the input common mode
xcm   vcm vcm vcm vcm vrail 0 dvdd 0 boglpf_gm
xcm2  vcm vcm vcm vcm vrail 0 dvdd 0 boglpf_gm
emid  mid 0 vcm 0 1
rbp   inp mid 1meg
rbn   inn mid 1meg

xl    inp inn outp outn vrail 0 b0 b1 b2 bn0 bn1 bn2 n1p n1n n2p n2n boglpf_ladder_nodes
i0    inn  inp  dc 0 ac 1
i1    n1n  n1p  dc 0 ac 0
i2    n2n  n2p  dc 0 ac 0
i3    outn outp dc 0 ac 0

.control
set num_threads=1
op
echo "fit_trip_v $&v(vcm)"
ac dec 10 3e6 3e9
write ladder0.raw v(inp) v(inn) v(n1p) v(n1n) v(n2p) v(n2n) v(outp) v(outn)
alter @i0[acmag] = 0
alter @i1[acmag] = 1
ac dec 10 3e6 3e9
write ladder1.raw v(inp) v(inn) v(n1p) v(n1n) v(n2p) v(n2n) v(outp) v(outn)
alter @i1[acmag] = 0
alter @i2[acmag] = 1
ac dec 10 3e6 3e9
write ladder2.raw v(inp) v(inn) v(n1p) v(n1n) v(n2p) v(n2n) v(outp) v(outn)
alter @i2[acmag] = 0
alter @i3[acmag] = 1
ac dec 10 3e6 3e9
write ladder3.raw v(inp) v(inn) v(n1p) v(n1n) v(n2p) v(n2n) v(outp) v(outn)
.endc
.end
