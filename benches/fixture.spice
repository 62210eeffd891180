* ============================================================================
* fixture.spice  bench drivers and loads around boglpf
* ============================================================================

* ----------------------------------------------------------------------------
* Logic pins and reference current
* ----------------------------------------------------------------------------
* EN rises at t_en, or is high from the start when t_en is zero. CODE moves
* from code_a to code_b at t_code, and TRIM from trim_a to trim_b at t_trim.
* TRIM defaults to 15, which gives the untrimmed cutoff, so a bench that does
* not trim leaves it out. Every pin is driven by a kit buffer from a 100 ps
* edge. IREF arrives at t_iref with a ramp of t_iref_rise, 100 ns unless set.
.subckt boglpf_pins EN CODE0 CODE1 CODE2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IREF VDD DVDD VSS
+ t_en=0 code_a=0 code_b=0 t_code=1 trim_a=15 trim_b=15 t_trim=1 t_iref=0 i_ref=20u
+ t_iref_rise=100n
.param en_0 = {t_en > 0 ? 0 : dvdd}
.param a0 = {dvdd * (floor(code_a / 1) - 2 * floor(code_a / 2))}
.param a1 = {dvdd * (floor(code_a / 2) - 2 * floor(code_a / 4))}
.param a2 = {dvdd * (floor(code_a / 4) - 2 * floor(code_a / 8))}
.param b0 = {dvdd * (floor(code_b / 1) - 2 * floor(code_b / 2))}
.param b1 = {dvdd * (floor(code_b / 2) - 2 * floor(code_b / 4))}
.param b2 = {dvdd * (floor(code_b / 4) - 2 * floor(code_b / 8))}
.param ta0 = {dvdd * (floor(trim_a / 1) - 2 * floor(trim_a / 2))}
.param ta1 = {dvdd * (floor(trim_a / 2) - 2 * floor(trim_a / 4))}
.param ta2 = {dvdd * (floor(trim_a / 4) - 2 * floor(trim_a / 8))}
.param ta3 = {dvdd * (floor(trim_a / 8) - 2 * floor(trim_a / 16))}
.param ta4 = {dvdd * (floor(trim_a / 16) - 2 * floor(trim_a / 32))}
.param tb0 = {dvdd * (floor(trim_b / 1) - 2 * floor(trim_b / 2))}
.param tb1 = {dvdd * (floor(trim_b / 2) - 2 * floor(trim_b / 4))}
.param tb2 = {dvdd * (floor(trim_b / 4) - 2 * floor(trim_b / 8))}
.param tb3 = {dvdd * (floor(trim_b / 8) - 2 * floor(trim_b / 16))}
.param tb4 = {dvdd * (floor(trim_b / 16) - 2 * floor(trim_b / 32))}

ven  en_src VSS pwl(0 {en_0} {max(t_en, 1p)} {en_0} {max(t_en, 1p) + 100p} {dvdd})
vc0  c0_src VSS pwl(0 {a0} {t_code} {a0} {t_code + 100p} {b0})
vc1  c1_src VSS pwl(0 {a1} {t_code} {a1} {t_code + 100p} {b1})
vc2  c2_src VSS pwl(0 {a2} {t_code} {a2} {t_code + 100p} {b2})
vt0  t0_src VSS pwl(0 {ta0} {t_trim} {ta0} {t_trim + 100p} {tb0})
vt1  t1_src VSS pwl(0 {ta1} {t_trim} {ta1} {t_trim + 100p} {tb1})
vt2  t2_src VSS pwl(0 {ta2} {t_trim} {ta2} {t_trim + 100p} {tb2})
vt3  t3_src VSS pwl(0 {ta3} {t_trim} {ta3} {t_trim + 100p} {tb3})
vt4  t4_src VSS pwl(0 {ta4} {t_trim} {ta4} {t_trim + 100p} {tb4})
ren  en_src en_in 1k
rc0  c0_src c0_in 1k
rc1  c1_src c1_in 1k
rc2  c2_src c2_in 1k
rt0  t0_src t0_in 1k
rt1  t1_src t1_in 1k
rt2  t2_src t2_in 1k
rt3  t3_src t3_in 1k
rt4  t4_src t4_in 1k

xben EN    en_in DVDD VSS sg13g2_buf_1
xbc0 CODE0 c0_in DVDD VSS sg13g2_buf_1
xbc1 CODE1 c1_in DVDD VSS sg13g2_buf_1
xbc2 CODE2 c2_in DVDD VSS sg13g2_buf_1
xbt0 TRIM0 t0_in DVDD VSS sg13g2_buf_1
xbt1 TRIM1 t1_in DVDD VSS sg13g2_buf_1
xbt2 TRIM2 t2_in DVDD VSS sg13g2_buf_1
xbt3 TRIM3 t3_in DVDD VSS sg13g2_buf_1
xbt4 TRIM4 t4_in DVDD VSS sg13g2_buf_1

* Bench reference with a 10 Mohm output resistance.
iref VDD IREF pwl(0 {t_iref > 0 ? 0 : i_ref} {max(t_iref, 1p)} {t_iref > 0 ? 0 : i_ref}
+ {max(t_iref, 1p) + t_iref_rise} {i_ref})
rref VDD IREF 10meg
.ends boglpf_pins

* ----------------------------------------------------------------------------
* TRIM sweep drive
* ----------------------------------------------------------------------------
* boglpf_pins sets TRIM from parameters, which a dc sweep can't step. Here
* each bit is decoded from the voltage CODE, swept from 0 to 31 V, and
* reaches its pin through 1 kohm and a kit buffer, so that all 32 codes are
* points of one dc sweep and each starts from the last one's solution.
.subckt boglpf_trim_sweep CODE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DVDD VSS
bt0  t0_src VSS v = {dvdd} * (floor((v(CODE) + 0.5) / 1)  - 2 * floor((v(CODE) + 0.5) / 2))
bt1  t1_src VSS v = {dvdd} * (floor((v(CODE) + 0.5) / 2)  - 2 * floor((v(CODE) + 0.5) / 4))
bt2  t2_src VSS v = {dvdd} * (floor((v(CODE) + 0.5) / 4)  - 2 * floor((v(CODE) + 0.5) / 8))
bt3  t3_src VSS v = {dvdd} * (floor((v(CODE) + 0.5) / 8)  - 2 * floor((v(CODE) + 0.5) / 16))
bt4  t4_src VSS v = {dvdd} * (floor((v(CODE) + 0.5) / 16) - 2 * floor((v(CODE) + 0.5) / 32))
rt0  t0_src t0_in 1k
rt1  t1_src t1_in 1k
rt2  t2_src t2_in 1k
rt3  t3_src t3_in 1k
rt4  t4_src t4_in 1k
xbt0 TRIM0 t0_in DVDD VSS sg13g2_buf_1
xbt1 TRIM1 t1_in DVDD VSS sg13g2_buf_1
xbt2 TRIM2 t2_in DVDD VSS sg13g2_buf_1
xbt3 TRIM3 t3_in DVDD VSS sg13g2_buf_1
xbt4 TRIM4 t4_in DVDD VSS sg13g2_buf_1
.ends boglpf_trim_sweep

* ----------------------------------------------------------------------------
* Signal source and ADC load
* ----------------------------------------------------------------------------
* 100 ohm differential source. Its common mode CM follows VCM through a bench
* buffer, which draws nothing from VCM. The deck places its EMFs from CM to
* SRCP and SRCN.
.subckt boglpf_signal SRCP SRCN CM INP INN OUTP OUTN VCM VSS
ecm  CM   VSS VCM VSS 1
rsp  SRCP INP 50
rsn  SRCN INN 50
clp  OUTP VSS 200f   ; ADC sampling capacitance
cln  OUTN VSS 200f
.ends boglpf_signal

* ----------------------------------------------------------------------------
* Replica and tap block at a fixed code and trim, for the review benches
* ----------------------------------------------------------------------------
* The rail is a port, so that a deck can sweep or hold it. The amplifier's
* bias pin and the reference-detect pin are held by sources at voltages
* inside their mirrors' compliance.
.subckt boglpf_sense_block VRAIL SA SB TAP SENSE VCM VDD DVDD VSS code=0 trim=15
iref  VDD   iref 20u
rref  VDD   iref 10meg
vhi   hi    VSS {dvdd}
vbias ibias VSS 2
vdet  idet  VSS 1
vc0   c0    VSS {dvdd * (floor(code / 1) - 2 * floor(code / 2))}
vc1   c1    VSS {dvdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2   c2    VSS {dvdd * (floor(code / 4) - 2 * floor(code / 8))}
vt0   t0    VSS {dvdd * (floor(trim / 1) - 2 * floor(trim / 2))}
vt1   t1    VSS {dvdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vt2   t2    VSS {dvdd * (floor(trim / 4) - 2 * floor(trim / 8))}
vt3   t3    VSS {dvdd * (floor(trim / 8) - 2 * floor(trim / 16))}
vt4   t4    VSS {dvdd * (floor(trim / 16) - 2 * floor(trim / 32))}

xctrl c0 c1 c2 hi t0 t1 t2 t3 t4 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 b0 b1 b2 bn0 bn1 bn2
+ tb0 tb1 tbn0 tbn1 ts0 ts1 ts2 ts3 ts4 ts5 ts6 tsn0 tsn1 tsn2 tsn3 tsn4 tsn5 tsn6
+ enbuf DVDD VSS boglpf_ctrl
xrep  SA SB VCM iref feed ibias idet VRAIL VDD DVDD VSS tb0 tb1 tbn0 tbn1
+ ts0 ts1 ts2 ts3 ts4 ts5 ts6 tsn0 tsn1 tsn2 tsn3 tsn4 tsn5 tsn6 boglpf_replica
xtap  SB TAP SA SENSE sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 feed DVDD VSS boglpf_tapsel
.ends boglpf_sense_block
