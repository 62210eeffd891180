* ============================================================================
* boglpf_core.spice  filter, tuning loop and control logic
* ============================================================================

* Two pin pairs are joined outside this cell, so that the loop benches can
* break either loop there: AMPOUT to REF for the replica loop, and DRIVE to
* GATE for the rail driver's local loop. Both amplifier inputs carry loop
* signal, because the trip point of the replica moves with the rail, so the
* replica loop can only be broken at a point that carries all of it.
.subckt boglpf_core VDD DVDD VSS IREF EN CODE0 CODE1 CODE2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ INP INN OUTP OUTN VCM AMPOUT REF DRIVE GATE

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------
xctrl CODE0 CODE1 CODE2 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 bank0 bank1 bank2 bankn0 bankn1 bankn2
+ tbank0 tbank1 tbankn0 tbankn1 tseg0 tseg1 tseg2 tseg3 tseg4 tseg5 tseg6
+ tsegn0 tsegn1 tsegn2 tsegn3 tsegn4 tsegn5 tsegn6 enbuf DVDD VSS boglpf_ctrl

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
xladder INP INN OUTP OUTN vrail VSS bank0 bank1 bank2 bankn0 bankn1 bankn2 boglpf_ladder

* ----------------------------------------------------------------------------
* Tuning loop
* ----------------------------------------------------------------------------
xrep  sa sb VCM IREF feed ibias idet vrail_rep VDD DVDD vss_rep
+ tbank0 tbank1 tbankn0 tbankn1 tseg0 tseg1 tseg2 tseg3 tseg4 tseg5 tseg6
+ tsegn0 tsegn1 tsegn2 tsegn3 tsegn4 tsegn5 tsegn6 boglpf_replica
xtap  sb tap sa sense sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 feed DVDD VSS boglpf_tapsel
* REF up asks for more rail, so the sense node is the non-inverting input.
xamp  sense tap AMPOUT enh ibias VDD VSS boglpf_erramp
xdrv  REF DRIVE GATE vrail_drv enbuf idet enh ibias VDD DVDD vss_drv boglpf_raildrv

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* About 0.2 fF/um of metal 2 to 4 over the route each net is expected to take:
* 100 to 150 um for the short analog nets and 300 um for the bank lines.
cwout   AMPOUT VSS 20f
cwsa    sa     VSS 30f
cwsb    sb     VSS 30f
cwtap   tap    VSS 20f
cwsense sense  VSS 20f
cwfeed  feed   VSS 20f
cwbias  ibias  VSS 20f
cwdet   idet   VSS 20f
cwenh   enh    VSS 20f
cwen    enbuf  VSS 20f
cwb0    bank0  VSS 60f    ; bank lines run the length of the ladder
cwb1    bank1  VSS 60f
cwb2    bank2  VSS 60f
cwbn0   bankn0 VSS 60f
cwbn1   bankn1 VSS 60f
cwbn2   bankn2 VSS 60f

* trim lines, 150 um across to the replica
cwtb0   tbank0  VSS 30f
cwtb1   tbank1  VSS 30f
cwtbn0  tbankn0 VSS 30f
cwtbn1  tbankn1 VSS 30f
cwts0   tseg0   VSS 30f
cwts1   tseg1   VSS 30f
cwts2   tseg2   VSS 30f
cwts3   tseg3   VSS 30f
cwts4   tseg4   VSS 30f
cwts5   tseg5   VSS 30f
cwts6   tseg6   VSS 30f
cwtsn0  tsegn0  VSS 30f
cwtsn1  tsegn1  VSS 30f
cwtsn2  tsegn2  VSS 30f
cwtsn3  tsegn3  VSS 30f
cwtsn4  tsegn4  VSS 30f
cwtsn5  tsegn5  VSS 30f
cwtsn6  tsegn6  VSS 30f

* ----------------------------------------------------------------------------
* Rail and ground spine
* ----------------------------------------------------------------------------
* The ladder's star point is vrail, where the VSS pin enters, and the ladder
* takes its rail there. The driver feeds the star, and the replica takes its
* rail and ground from it. This replaces the 300 fF once estimated for
* 1.5 mm of rail spine, and adds the resistance of rail and ground. VRAIL and
* VSS run side by side in TopMetal2, 20 um wide each, at the kit's typical
* 11 mohm/sq. The routes run between block centres, with blocks taken as
* squares of their datasheet area and 20 um apart: 420 um from the driver
* (378,709 um2) to the ladder (181.82 um wide), and 230 um on to the replica,
* whose 15,645 um2 estimate is taken three and a half times, as for the drawn
* ladder core. Capacitance is TopMetal2 to substrate, 3.2 aF/um2 and 31 aF/um
* of edge, 126 aF per um of route, half of each segment at either end.
* The drawn driver is 1066.55 x 366.00 um with its star over the pass
* device, so a floorplan could bring the ladder within about 150 um of it.
* The 420 um route is kept as the longer case until a top level is drawn.
rsrd    vrail_drv vrail     0.231    ; 420 um, 21 squares
rsgd    vss_drv   VSS       0.231    ; as rsrd
rsrr    vrail     vrail_rep 0.127    ; 230 um, 11.5 squares
rsgr    vss_rep   VSS       0.127    ; as rsrr
csrd    vrail_drv VSS       27f      ; half of 53 fF
csrl    vrail     VSS       41f      ; halves of 53 and 29 fF
csrr    vrail_rep VSS       14f      ; half of 29 fF

.ends boglpf_core
