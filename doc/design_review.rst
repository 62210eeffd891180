=========================
boglpf design review
=========================

1 Findings
==========

The plan was reviewed before design work, from the specification and the plan
alone, and a second review of the plan later added the cases SR1 and SR2.
The first whole circuit was then run outside the locked corners and with
more mismatch samples (LR1 to LR6), and the revised plan of a two-loop rail
and a larger replica was reviewed again (RR1 to RR5). The design signed off
at the three locked corners was then read as a design review (SD1 to SD8),
and the plan for the cutoff trim and the drawn tuning blocks was reviewed
(TR1 to TR7). The
table gives each finding with its failing case, its severity, the
fix taken into the design and the test or run that covers it. The runs named
here are ``make review`` (outside CI, results in the README), the rows of
``signoff run signoff/crossings.toml`` (in CI) and the rows of
``signoff run signoff/boglpf.toml`` (in CI).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Node capacitors and replica lock used two meanings of gm. At code 7,
       typical, a floating 1.21 pF driven by 2 mS integrates at g/(2C), so
       f-3dB came out near 292 MHz against 585 MHz.
     - critical
     - Every figure is per side. C1_side = C3_side = 1.21 pF and C2_side =
       0.59 pF at g = 2 mS, built as floating cmim halves in anti-parallel,
       sized from the measured device share.
     - ``make review``: each node driven by one unit, C_side from g times
       1/H at 30 MHz against 1.21 pF and 0.59 pF at three corners. Rows
       fc_error at code 7.
   * - DR2
     - The fixed-current, one-sided replica could not lock at code 0. At
       fast_hot the sense needed 120 mV but gave at most 101 mV, so the rail
       stayed at zero.
     - critical
     - Symmetric sense about the trip point (44 uA sourced into one shorted
       inverter set, 44 uA sunk from the other), banks of 5, 7, 9 or 11
       sub-units, and a 62 mV sense.
     - ``make review``: replica sweep of VRAIL from 0 to 1.3 V at codes 0 and
       7 at three corners, sign at zero, number of crossings and the lock
       product. Rows rail_settle at codes 0 and 7.
   * - DR3
     - The drift of beta_n/beta_p with temperature became a cutoff error of
       -2.6 % at slow_cold and +4.7 % at fast_hot in the one-sided sense.
     - major
     - The symmetric sense of DR2 cancels this even-order term.
     - ``make review``: lock product at codes 0 and 7 at three corners. Rows
       fc_error at codes 0 and 7.
   * - DR4
     - The rail window was set at the wrong corners. At code 0, slow_cold the
       overdrive was about 65 mV per device, and the rail at code 7 reached
       about 1.4 V at ss, 85 C with bcs passives.
     - critical
     - CODE[2:1] selects 5, 7, 9 or 11 of 11 sub-units in every unit and ring.
       The sub-units use L = 0.3 um.
     - ``make review``: replica sweep at every code at slow_cold, fast_hot,
       ss at 85 C with bcs passives and ff at 0 C with wcs passives, giving
       the lock rail and the overdrive of each device at the trip point.
       Rows rail_level and hd3 at the three corners. The least overdrive
       misses 0.10 V by 1 mV at ff, 0 C, wcs, which is listed.
   * - DR5
     - The loop gain spread 12 to 15:1 over codes and corners, so one end
       crossed at 13.5 MHz with 14 to 18 degrees of margin.
     - major
     - Banking cuts the spread. The crossover is placed at the top of the
       range, with the rail pole and the amplifier's second pole above it.
     - Rows loop_pm at all eight codes and three corners, rail_settle at
       codes 0 and 7.
   * - DR6
     - The tap gate put a right-half-plane zero in the loop, and the margin
       went negative at a 3 MHz crossover at code 7, fast_hot.
     - major
     - A matched, always-on gate with seven off dummies sits in the sense
       input's path.
     - Rows loop_pm at all eight codes and three corners (DVDD at 1.08 V at
       slow_cold), with the matched gate in place.
   * - DR7
     - A 20 kohm string at the 110 uA sense current dropped over 2 V.
     - major
     - The string carries 1.375 uA from a cascoded hv PMOS feed and is sized
       from the lock rule, about 45 to 53 kohm. Each code has its own tap.
     - ``make review``: operating point and VDD sweep of the feed at
       slow_cold, code 0. Rows fc_error at code 7, fast_hot.
   * - DR8
     - With IREF missing or late under EN at fast_hot, nothing limited VRAIL,
       which could rise toward 3.63 V across every lv device.
     - major
     - EN reaches the driver only while IREF is present, a weak pull-up holds
       the pass gate off while the amplifier is unbiased, and a clamp holds
       VRAIL below 1.4 V.
     - ``make review``: start-up at fast_hot with IREF at zero, IREF 1 us
       after EN, and VDD ramped while EN is high.
   * - DR9
     - The cutoff budget put each passive extreme at its favourable
       temperature. The crossings rppd wcs at 85 C and bcs at 0 C reach about
       -19.5 % and +19.5 %.
     - major
     - The crossings are stated in the budget. The rppd temperature
       coefficient is not cancelled. The device capacitance, about a third
       of each node, tracks the MOS corner and takes up part of the spread.
     - Row fc_error_crossing of signoff/crossings.toml, codes 0 and 7 at
       both crossings, in CI. ``make corners`` runs the ac bench over every
       combination of corners.
   * - DR10
     - Device capacitance may be 30 to 60 % of C2_side, not the 10 % the
       budget assumed, and it moves with corner and rail.
     - minor
     - The cmim values are set from the measured device share at each node.
       The sub-units that a bank turns off load the nodes with less gate
       capacitance, so every code has its own tap.
     - ``make review``: capacitance of each of the three nodes, rebuilt with
       its loads and driven by one unit, at three corners. Node 2 is about
       60 % device capacitance at typ.
   * - DR11
     - A 3 mV amplifier offset and 4.4 mV of replica trip mismatch against a
       50 mV sense give 6 to 14 % cutoff spread.
     - minor
     - The replica has 128 sub-units and the amplifier's pair 480 um2 per
       side (RR rows below).
     - Rows fc_mismatch and fc_mismatch_3sigma (30 samples, codes 0 and 7,
       three corners) and ripple_mismatch. ``make mc`` adds ss with wcs
       passives at 85 C, with its table in the README.
   * - DR12
     - The CPU budget left out the job transients.
     - minor
     - The job transient starts its tones after the rail settles, so that
       only its last 30 ns need short steps.
     - The CI run's wall time, recorded in the README.
   * - SR1
     - A second review found that the budget's corners plus the mismatch it
       allows put the cutoff at about +21 % at fast_hot and -21 % at
       slow_cold, while fc_error runs no mismatch samples and neither
       crossing.
     - major
     - With a 45 mV sense, ten seeds reached +21.7 % at fast_hot and
       -19.3 % at slow_cold. The sense was raised to about 62 mV at typ,
       and the same seeds now stay within -17.5 % and +17.5 %. The
       crossings stay within -15.4 % and +12.7 %.
     - Project row fc_mismatch, now 30 samples at codes 0 and 7 at three
       corners, and row fc_error_crossing of signoff/crossings.toml.
   * - SR2
     - A second review found that code 1 locks the highest rail, and that a
       step from code 7 to code 1 sheds 6/11 of the load while the target
       rises, but the start-up rows run only codes 0 and 7.
     - major
     - None needed. The rail peaks at 1.247 V from enable at code 1 and at
       1.266 V after the step from code 7, both at slow_cold.
     - Project rows rail_peak_code1, rail_settle_code1, step_peak_code1 and
       step_settle_code1 at three corners.
   * - LR1
     - At ss with bcs passives, 85 C, 2.97 V, a step of CODE from 7 to 0 threw
       VRAIL from 1.219 V to 1.406 V within about 10 ns, because the
       pass device was a current source at those speeds.
     - critical
     - A fast local loop around the hv PMOS pass device, with a common-gate hv
       NMOS sense device on the rail folding the error onto the pass
       gate, and about 3.0 nF of lv MOS decoupling and a bleed. The amplifier's
       output is the local loop's reference.
     - Crossings rows rail_peak_crossing, rail_settle_crossing,
       step_peak_crossing and step_settle_crossing at that corner. Rows
       rail_z_low and rail_z_high at codes 0 and 7 at three corners.
   * - LR2
     - The output common mode followed the rail's 15 to 35 mV droop after a 100
       mV input common-mode step and settled in 147 to 434 ns against 20
       ns.
     - critical
     - As LR1. This is the third recorded attempt on cm_settle. The row is
       met at the three corners (3.6 ns at worst) and at four crossings, but
       misses at ss with bcs passives, 85 C, 2.97 V (269 ns), where the
       sense device runs out of headroom; that case is listed as open. Two
       later attempts at that corner are recorded in the failure note on the
       output common mode. The second, a 450u pass device with an 80u/0.7u
       sense device, gave 1.41 ns there in ``signoff sim`` runs and is not
       in the cell yet.
     - Row cm_settle at codes 0 and 7 at three corners, the rail impedance
       rows, and crossings row cm_settle_crossing.
   * - LR3
     - Thirty seeds gave a cutoff sigma of 3.2 to 5.3 %, and 4 of 60 samples at
       fast_hot lay above +20 %, while the ten-seed row passed.
     - critical
     - 128 replica sub-units with the sense current scaled to 704 uA, five
       cross-coupled sub-units cancelling gds, and an amplifier pair of
       480 um2 per side.
     - Project rows fc_mismatch (30 samples, every sample) and
       fc_mismatch_3sigma (mean plus or minus 3 sigma) at codes 0 and 7
       at three corners. make mc adds ss with wcs passives at 85 C.
   * - LR4
     - The string feed and the sense sources had different lengths, so their
       current ratio moved with process, temperature and drain voltage.
     - minor
     - Every current of the ratio comes from one hv PMOS unit (5.5u/2u): 128
       units for each sense source and 4 for the string.
     - Rows fc_error at three corners and the crossings rows, and the mismatch
       rows of LR3.
   * - LR5
     - ff with wcs passives at 0 C, 3.63 V, code 0 gave -38.5 dBc, inside the
       binding limit and outside the stretch.
     - minor
     - None needed for the binding row.
     - Crossings row hd3_crossing.
   * - LR6
     - make review wrote its own corner header for the crossings beside the
       sign-off command.
     - minor
     - The runner is gone. The crossings are signoff/crossings.toml, and make
       review and make corners run configurations through signoff.
     - signoff/crossings.toml in CI.
   * - RR1
     - A plain flipped voltage follower cannot drive a pass gate near 2.0 to
       2.7 V from a sense device on a rail near 1 V.
     - critical
     - The sense device is a common-gate hv NMOS with its source on the rail
       and its drain on the pass gate, loaded by 9.2 kohm and a 0.2 mA
       source from VDD. 3 nF of lv MOS decoupling holds the local crossover
       at 13 to 17 MHz with the replica's load on the rail.
     - Rows local_loop_pm, rail_z_low and rail_z_high at codes 0 and 7 at three
       corners.
   * - RR2
     - Behind the local loop, the amplifier's old park level at VDD would ask
       for the highest rail on enable.
     - critical
     - With ENH low the reference is held at VSS by both the amplifier and the
       driver, the pass gate is pulled to VDD and the rail discharged.
       The reference then rises at the amplifier's slew rate, about 13.5
       V/us, faster than the few V/us planned, which is listed.
     - Rows rail_peak and rail_settle at three corners and the crossings, row
       clamp_first_rise, and make review's start-up faults.
   * - RR3
     - Thirty-two replica sub-units leave about 1.4 mV of offset, 2.1 % of
       cutoff at the crossing with the lowest cutoff.
     - major
     - 128 sub-units and six times the amplifier's first pair area.
     - Rows fc_mismatch and fc_mismatch_3sigma. make mc at the crossing.
   * - RR4
     - A larger amplifier pair behind a 45 to 53 kohm string puts the tap's
       pole into the loop.
     - major
     - The string current is scaled with the sense current to 22 uA and the
       string re-cut at W = 10 um, about 2.8 to 3.4 kohm.
     - Row loop_pm at all eight codes and three corners.
   * - RR5
     - A flat 20 ohm rail gives the whole common-mode band to the rail.
     - major
     - At most 5 ohm to 20 MHz and 20 ohm to 200 MHz are project rows. The
       low band is met after the decoupling was doubled to 3 nF and a 2 mA
       bleed was put on the rail, which keeps the pass device's gm up at
       code 0.
     - Rows rail_z_low, rail_z_high and cm_settle.
   * - SD1
     - At ss with bcs passives, 85 C, 2.97 V, code 7, the pass device needs
       so much gate drive that its gate sits 0.15 V above the sense
       device's source. The sense device drops into triode, the rail
       impedance peaks at 13.6 ohm near 1.2 MHz, and the output common mode
       takes 269 ns to settle after a 100 mV input step.
     - critical
     - The pass device is widened to 450u/0.45u and the sense device cut to
       80u/0.7u, the second attempt of the failure note on the output common
       mode. The driver's block bench gets a Newton limit of 400, without
       which one clamp operating point at slow_cold does not converge.
       cm_settle at that crossing is then 1.35 ns (the fresh-clone CI run
       of the README, section 6, extracted core).
     - Crossings row cm_settle_crossing, rows cm_settle, local_loop_pm,
       rail_z_low and rail_z_high at three corners, and the rail rows at the
       crossings.
   * - SD2
     - The untrimmed cutoff spread over every corner combination ran from
       -18.7 to +13.4 %, centred near -2.6 %, so the low end sat closest to
       the limit. With a 1.3 % mismatch sigma, mean less 3 sigma at ff with
       wcs passives, 85 C, 3.63 V would fall near -22.6 %, and no mismatch
       run had been made there.
     - major
     - Each code's tap is re-centred on the extracted core, so that the two
       ends of the spread lie equally far from nominal (-16.3 and +16.4 %
       at code 0 in ``signoff sim signoff/crossings.toml ac``, extracted
       core, before the spine was added, and -16.14 and +16.62 % in
       ``make corners`` with it). Codes 3 and 7 share a tap, because their
       centred taps lie closer than the string's shortest segment.
     - Crossings rows fc_mismatch_lowest and fc_mismatch_lowest_3sigma (30
       samples at ff with wcs passives, 85 C, 3.63 V, code 0),
       fc_mismatch_highest and fc_mismatch_highest_3sigma (30 samples at ss
       with bcs passives, 0 C, 2.97 V, code 0), and fc_error at three
       corners.
   * - SD3
     - The passive corners alone move R x C from 0.81 to 1.21 of typical, so
       no untrimmed R-locked cutoff on this kit can meet the +-10 % stretch
       row.
     - major
     - A five-bit cutoff trim in the replica, searched once at code 3. The
       stretch row fc_error_tight is untrimmed and is still printed as
       missed, and the trimmed error is held within 3 % by the trim rows.
     - Rows trim_error, trim_rail, trim_error_mismatch and trim_monotonic.
   * - SD4
     - The string feed sat in the tap block and the 128 sense-source units in
       the replica, so once drawn they could not share one common-centroid
       array, and a gradient between the two cells would move the ratio
       that sets the cutoff.
     - major
     - The four feed units are in the replica's unit mirror array, with a
       port FEED to the string. Nominal figures are unchanged (typ, code 0,
       ac bench, -3.84 % before and after).
     - Rows fc_mismatch and fc_mismatch_3sigma. The drawn replica
       (layout/boglpf_replica.py) places the 128 sense-source, 33 sink
       reference, 4 feed and 4 reference units with 6 spares in one
       point-symmetric array of 5 x 35 with dummies at the row ends, and its
       locked row replica_fc_error is met on the extracted replica, -10.18
       to +9.41 % at three corners (``signoff run signoff/replica.toml``).
   * - SD5
     - The rail decoupling, about 3.0 nF of lv MOS and 51 pF of cmim, takes
       about 0.39 of the 0.44 mm2 estimated for the macro (``make
       datasheet-area``).
     - minor
     - None in the schematic. The cmim is to be drawn above the MOS
       decoupling in one footprint when the rail driver is drawn.
     - The drawn rail driver, 1066.55 x 366.00 um (390,357 um2), with the
       ten cmim above the MOS decoupling in one footprint, and the macro at
       522,874 um2 as the sum of every layout (``make datasheet-area``).
       rail_z_low and rail_z_high on the extracted driver are 2.98 to 3.55
       ohm at typ (``signoff sim signoff/raildrv.toml zrail``, not a row).
       The driver stays schematic in the whole filter, listed as
       raildrv_whole_filter.
   * - SD6
     - CI took 55 to 58 minutes on 8 cores, about 351 CPU-minutes, so a
       machine of 2 cores would need about three hours against the 120
       minutes that CI allows. Each ac run found its operating point twice,
       both times through gmin stepping.
     - critical
     - The ac bench and the model's reference read the rail from the ac
       analysis's own operating point, so each finds it once, and hd3 stops
       four periods after 20 ns of settling, within 0.07 dB of its earlier
       figures. Newton from nodesets written at the lock still needs gmin
       stepping after three attempts, and is listed as op_newton in
       signoff/pending, so every whole-circuit deck but the start-up bench
       skips that first Newton pass, and the loop benches change their
       injection without rebuilding the circuit. The Miller fault moves from
       loop_pm (24 cases) to rail_z_low (6 cases), which it lifts to 5.66
       to 42.04 ohm in all six cases in the fresh-clone CI run. The gyrator
       fault stays on model_fc. With it the whole circuit's cutoff at
       fast_hot, code 0 falls to -2.5 % (``signoff sim signoff/boglpf.toml
       ac`` on a patched copy, before the spine was added), which fc_error
       does not catch, and no shorter row was found that does.
     - The CPU-minutes that make check prints at its end, against a budget
       of 180.
   * - SD7
     - The 0.5 kohm rail bleed costs about 6.6 mW from VDD at every code, a
       quarter of the power at code 7.
     - minor
     - None. The power row is met with margin, and a bleed that follows the
       bank setting is left to a later power step.
     - Row power, and the datasheet's power at each code.
   * - SD8
     - EN tied high or raised early: the IREF-charged clamp reference held
       the rail back, then let it overshoot.
     - minor
     - The datasheet states a 10 us wait before EN.
     - Start-up review bench case 4, slow_cold, code 7.
   * - TR1
     - Magic extracts capacitance only, so no netlist showed the resistance of
       the rail, ground and sense wiring. Each ohm of rail or ground between
       replica and ladder moves the cutoff by about 1 % between codes, and a
       1.5 mm spine is 1.65 ohm even in the top metal at 10 um.
     - major
     - boglpf_core models the rail and ground spine from the driver to the
       ladder and on to the replica with its estimated resistance as well as
       its capacitance, the replica takes its rail and ground from the
       ladder's star point, and the rail impedance is judged at that point.
       Force and sense wiring and stated wiring resistances come with the
       drawn blocks. The spine is 0.231 ohm from the driver to the star and
       0.127 ohm on to the replica, and rail_z_low there is 4.82 ohm at
       slow_cold, code 0, the highest case (``signoff sim
       signoff/boglpf.toml zrail``, extracted core). The drawn blocks state
       their wiring from the star or sense point in their layout scripts:
       SA 0.051, SB 0.070, VRAIL 0.035 and VSS 0.048 ohm in the replica, with
       separate force and sense wiring and the sense at the array's centre;
       VRAIL 0.012 to 0.017 and VSS 0.043 to 0.052 ohm in the driver's top
       metal; 0.066 to 0.089 ohm of ground in the amplifier; and 0.01 ohm at
       the string's bottom and 0.05 ohm of ground in the tap string.
     - Rows rail_z_low and rail_z_high at the ladder's star point. The drawn
       replica's locked row, in the later step.
   * - TR2
     - Trimmed up at ss with bcs passives, 85 C, 2.97 V, code 1, the rail
       would ask for about 1.36 V, above the clamp's 1.20 to 1.24 V under
       load, so the loop would not lock. At the top of the trim range the
       loop gain rises by a quarter and loop_pm would fall to about 42 to 45
       degrees.
     - major
     - The clamp's level is now an HBT Vbe multiplier plus a PTAT drop, with
       no MOS corner in it, and lies at 1.305 to 1.370 V from 0.3 to 10 mA
       of load at the three corners and seven crossings, with its first rise
       at most 1.397 V (driver block bench, schematic). The TRIM search
       starts at the default and reaches only codes near its target, and the
       loop's margin is held with TRIM at both ends (50.8 degrees at worst,
       slow_cold, code 0, TRIM 0, single-bench run in the README, section
       2.1).
     - Row clamp_first_rise and the driver bench's clamp levels at three
       corners, and the block bench's clamp levels at the crossings (the
       rail driver's failure note). Row loop_pm_trim in
       signoff/boglpf.toml, and rows trim_top_peak and trim_top_settle in
       signoff/crossings.toml (start-up at TRIM 31, ss with bcs passives,
       85 C, code 1).
   * - TR3
     - The trimmed budget of +-3 % did not close with a binary top bank and
       the offset left at other taps, about 3.1 to 3.8 % in all.
     - major
     - Seven thermometer segments and binary banks of 2 and 4, each code's
       tap re-centred on the extracted core (done now), and a monotonic
       sweep of all 32 codes, with the trim.
     - Rows trim_error, trim_error_mismatch and trim_monotonic in
       signoff/boglpf.toml, the trim rows of ``make corners``, and
       mc_trim_error of ``make mc`` on 30 samples at typ and at ff with wcs
       passives, 85 C (-1.67 to +1.18 %).
   * - TR4
     - A re-centring of +2.5 % alone would leave mean less 3 sigma at ff with
       wcs passives, 85 C near -20.7 to -21.0 %. Even centred, both ends with
       3 sigma need a window of about 1.53:1 against the 1.5:1 of +-20 %.
     - major
     - The ends of the spread over every combination are centred, each code
       on its own, and both ends run with 30 samples in CI. In the
       fresh-clone CI run with the trim the low end met both rows (worst
       sample -17.65 %, mean less 3 sigma -18.64 %), and the high end met
       every sample (+19.25 %) but missed at mean plus 3 sigma, +20.04 %,
       because its sigma is 1.29 % against 0.73 %. The miss is listed in
       signoff/pending, at the limit of the kit's passives, and the trim
       centres each part.
     - Crossings rows fc_mismatch_lowest, fc_mismatch_lowest_3sigma,
       fc_mismatch_highest and fc_mismatch_highest_3sigma.
   * - TR5
     - 351 CPU-minutes now, and the trim and drawn blocks would add several
       hundred more, so the CI budget was not credible.
     - critical
     - The budget is itemised per configuration and bench from each
       simulation's user time: at most 180 CPU-minutes without the trim,
       220 with it and 300 with the drawn blocks. The trim runs in CI at the
       three corners and on five samples at typ, and its fault is aimed at
       the one-run sweep. Four fresh-clone CI runs with the drawn blocks'
       configurations took 309.1, 285.2, 519.0 and 604.1 CPU-minutes against
       300, which is listed as ci_cpu_minutes (README, section 6).
     - The CPU-minutes that make check prints at its end.
   * - TR6
     - The clamp's capacitor xccl was 89 x 89 um, against the kit's limit of
       5625 um2 per MIM device.
     - minor
     - It is split into two cmim of at most 75 x 75 um each.
     - DRC of the drawn rail driver, with xccl1 and xccl2 at 75 x 75 um
       (``signoff run signoff/raildrv.toml``).
   * - TR7
     - Two swapped TRIM bits would go uncaught by a least-error search.
     - minor
     - The fault is aimed at the trim's monotonic sweep.
     - Row trim_monotonic and tests/faults/trim_swap.patch in
       signoff/boglpf.toml.

