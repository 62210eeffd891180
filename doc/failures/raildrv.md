# boglpf_raildrv design failures

## 1. Design

The rail is held by a fast local loop around the hv PMOS pass device (300u/0.45u). A common-gate hv NMOS (160u/0.9u) has its source on the rail and its gate on REF, the error amplifier's output. Its drain current is folded up onto DRIVE, which is joined to the pass gate outside the core, and is loaded there by 9.2 kohm of rppd in parallel with a 0.2 mA PMOS current source. The sense current, 0.3 to 0.8 mA, leaves into the rail. A rise of REF asks for more rail, so the amplifier's inputs were swapped in boglpf_core. The rail is decoupled by 51 pF of cap_cmim and about 3.0 nF of sg13_lv NMOS capacitors, and a 0.5 kohm rppd bleed keeps about 2 mA in the pass device (section 6).

The cell's ports are listed below.

| port | description |
|---|---|
| REF | reference from the error amplifier, joined to AMPOUT outside the core |
| DRIVE, GATE | sense drain and pass gate, joined outside the core |
| VRAIL | the rail |
| EN, IDET, ENH | enable from the control logic, IREF detect, enable to the amplifier's park |
| IBIAS | the amplifier's bias diode, which feeds the clamp |

With EN low, or while IREF is absent, REF is parked at VSS by the driver and by the amplifier, DRIVE is pulled to VDD and the rail is discharged. The gate load holds the pass device off whenever REF is less than one threshold above the rail. On EN, REF rises at the amplifier's own slew rate.

An hv NMOS (now 450u/0.45u) sits in series with the sense device. In use its gate is 0.9 V or more above the rail, so it is in triode. With REF stuck high it becomes the sense device, and the rail settles at its gate voltage less its Vgs. The gate is set by a diode (xclr) on top of a level of about 1.27 V made of 1.29 Vbe of an HBT and a PTAT drop (section 8); it was first a stack of two hv NMOS diodes. Every current of the clamp comes from the amplifier's bias diode, which IREF feeds. It therefore has no current while IREF is absent, and the series device then cuts the sense path. The clamp draws no current from the rail, and no loop is added.

## 2. Figures

The table below gives the driver's rows and the rows that it moves, from `signoff run signoff/boglpf.toml -j 2` (schematic) with a 7.7 kohm gate load. The rows marked with a star were run again with the final 9.2 kohm load by `signoff sim` at each corner and code.

| row | limit | typ code 0 | typ code 7 | slow_cold code 0 | slow_cold code 7 | fast_hot code 0 | fast_hot code 7 |
|---|---|---|---|---|---|---|---|
| local_loop_pm (deg) * | at least 50 | 76.7 | 61.7 | 77.8 | 62.7 | 78.9 | 61.1 |
| rail_z_low (ohm) * | at most 5 | 13.2 | 5.75 | 16.1 | 6.83 | 11.7 | 5.24 |
| rail_z_high (ohm) * | at most 20 | 6.09 | 5.58 | 6.30 | 6.00 | 5.90 | 5.28 |
| cm_settle (ns) * | at most 20 | 2.7 | 1.3 | 2.9 | 23.4 | 2.5 | 1.2 |
| rail_settle (us) | at most 2 | 0.30 | 0.23 | 0.49 | 0.33 | 0.30 | 0.25 |
| rail_peak (V) | at most 1.3 | 1.033 | 1.042 | 1.149 | 1.155 | 0.943 | 0.953 |

The tuning loop's margin (loop_pm) is 53.2 deg at worst, at slow_cold and code 0, and 53.9 deg there with the final load. Power at typ and code 7 is 9.80 mW. The step from code 7 to code 1 peaks at 1.155 V and never leaves the 1 % band. At ss with bcs passives, 85 C, 2.97 V (DVDD 1.08 V), a scratch configuration with that corner gives a start-up and step from code 7 to code 0 that peaks at 1.193 V and settles in 0.24 us, and from code 0 to code 7 1.181 V and 0.35 us.

The clamp's figures from the block bench are listed below (raildrv bench, `signoff sim`, schematic, final cell). The level is the settled rail with REF pulled to VDD through 20 kohm, over loads of 0.3 to 10 mA.

| corner | first-rise peak | level |
|---|---|---|
| typ | 1.325 V | 1.28 to 1.30 V |
| slow_cold | 1.363 V | 1.28 to 1.34 V |
| fast_hot | 1.292 V | 1.24 to 1.27 V |
| ss, bcs passives, 85 C, 2.97 V | 1.394 V | 1.25 to 1.37 V |

On EN the amplifier's output rises at 13.5 V/us (typ, code 7), which is its own slew rate.

## 3. Rail impedance below 20 MHz

The low band misses at every corner, worst at code 0, where the ladder draws only about 0.8 mA from the rail. The local loop's transconductance is gm(pass) x gm(sense) x R(DRIVE), and both devices run at low current there. At code 7 at typ the peak fell from 13.8 ohm to 5.5 ohm over the steps below, each run by `signoff sim signoff/boglpf.toml zrail --corner typ --at code=7` (schematic).

| step | change | low band | high band | local margin |
|---|---|---|---|---|
| 1 | 400u pass, 40u/0.45u sense, 2.5 kohm load, 0.55 nF | 13.8 ohm | 9.3 ohm | 93 deg |
| 2 | 80u sense, 4.9 kohm load and a 0.6 mA source | 7.1 ohm | 7.9 ohm | 63 deg |
| 3 | 160u/0.9u sense for its output resistance, 1.05 nF | 6.8 ohm | 7.2 ohm | 57 deg |
| 4 | 300u pass, smaller source device | 6.7 ohm | 6.5 ohm | 64 deg |
| 5 | 1.55 nF, 7.7 kohm load | 5.5 ohm | 5.5 ohm | 60 deg |
| 6 | source cut to 0.2 mA, for code 0 | 6.1 ohm | 5.4 ohm | 66 deg |

A lag network in the gate load (half of it bypassed by 9.6 pF) raised the gain below 6 MHz but gave 7.0 ohm at the crossover. A 12 kohm load gave 5.8 ohm at code 7 and 11.1 ohm at code 0, with the local margin down to 52 deg, and the final cell takes 9.2 kohm. A second lag network in series with 7.7 kohm, with its zero at 3.4 MHz, cut the sense current and raised slow_cold code 7 to 8.1 ohm. The replica grown to about 128 sub-units adds 2 to 5 mA of rail load, which raises both gm terms at code 0.

## 4. Clamp

The first clamp of this driver kept the comparator of the earlier design (an hv NMOS 1u/10u on the rail against a 2.7 uA reference) and pulled REF down through an 8:1 NMOS mirror. On the block bench, with REF pulled to VDD through 20 kohm from 4 us, the clamp loop did not settle, because the comparator node and REF are both high-impedance nodes in it (raildrv bench, `signoff sim signoff/boglpf.toml raildrv --corner typ --samples 0`, schematic).

| change | peak | ripple |
|---|---|---|
| comparator onto REF | 1.402 V | 161 mV |
| and 2 pF from REF to VSS | 1.399 V | 231 mV |
| and 0.29 pF on the comparator node instead | 1.546 V | 326 mV |

The series clamp of section 1 replaced it. Its first version set the stack from the old 2.7 uA reference of a PMOS with the gate at VSS, and gave 1.25 to 1.35 V at the three corners but 1.18 to 1.23 V at ss with bcs passives, 85 C and 2.97 V, below that corner's 1.19 V lock. The reference current falls with VDD and at the slow corner. A self-biased reference, the trip voltage over 123 kohm of rppd, was tried next. The block bench did not finish within 10 minutes at typ, and gave 1.25 to 1.45 V at the crossing. The stack is now fed from the amplifier's bias, which IREF sets.

## 5. Start-up faults

The start-up faults at fast_hot, code 7 (benches/review/startup_faults.cir, `signoff sim` on a scratch bench entry with fault = 1, 2 and 3, schematic, 7.7 kohm gate load) give the peaks below. Every lv device stays within 1.5 V.

| case | rail peak | SA peak | SB peak | tap peak | VCM peak |
|---|---|---|---|---|---|
| IREF at zero, EN at 0.2 us | 0.000 V | 0.142 V | 0.001 V | 0.002 V | 0.000 V |
| IREF 1 us after EN | 1.169 V | 0.555 V | 0.519 V | 0.575 V | 0.537 V |
| VDD ramped over 10 us, EN high | 1.045 V | 0.500 V | 0.456 V | 0.512 V | 0.478 V |

## 6. After the replica joined the rail

With the 128-unit replica on the rail and the extracted ladder, the whole-circuit run (`signoff run signoff/boglpf.toml -j 8`) gave a local margin of 47.2 deg at typ and code 7, and a low-band impedance of up to 6.44 ohm at slow_cold and code 0. The replica adds 2 to 5 mA of rail load, so the pass device's gm and the local crossover rose, to 23.6 MHz at typ and code 7, where the gate node's pole (9.2 kohm against the pass gate) takes about 45 deg.

The impedance curve at slow_cold and code 0 rises with frequency from 10 kHz, as the tuning loop's gain falls, and reaches a plateau of about 1/gm of the local loop from 2 to 10 MHz. The peak sits on that plateau, so it is set by the local loop's low-frequency transconductance, gm(pass) x gm(sense) x R(DRIVE), and not by the decoupling.

The steps below were each run by `signoff sim signoff/boglpf.toml localloop` and `... zrail` with `--corner typ,slow_cold,fast_hot --at code=0,7` (extracted ladder, other blocks schematic).

| step | change | local margin, worst | low band, worst | high band, worst |
|---|---|---|---|---|
| 0 | as merged: 1.5 nF of lv decoupling | 47.2 deg (typ, code 7) | 6.44 ohm (slow_cold, code 0) | 6.41 ohm |
| 1 | 3.0 nF of lv decoupling (24 devices) | 59.3 deg (typ, code 7) | 6.97 ohm (slow_cold, code 0) | 3.44 ohm |
| 2 | and a 0.5 kohm rppd bleed from the rail to VSS | 55.5 deg (typ, code 7) | 4.85 ohm (slow_cold, code 0) | 3.58 ohm |

Step 1 halves the crossover, to 9.8 to 15.1 MHz, and the margin rises, but the plateau is unchanged. Step 2 adds about 2 mA to the pass device at every code and corner; at slow_cold and code 0 the current drawn from VDD rises from 3.3 to 5.1 mA, and the plateau falls below 5 ohm. The power row at typ and code 7 rose from 19.9 to 26.3 mW, which the 40 mW limit allows. Both rows are met at the three corners after step 2, the low band with 3 % margin at slow_cold and code 0.

At fast_hot the clamp level is 1.24 V at a 10 mA load, so it would act on a 1.25 V rail there, where the rail locks at 0.95 V or less. This stays listed as clamp_margin.

## 7. Headroom at ss with bcs passives, 85 C, 2.97 V

At this crossing the pass gate sits at 1.35 V for 8.9 mA, 0.15 V above the sense device's source, so the sense device is in triode. The rail's impedance below 20 MHz peaks at 13.6 ohm at 1.2 MHz, code 7 (`signoff sim signoff/crossings.toml zrail --corner ss_bcs_hot --at code=7`, extracted ladder), against 4.85 ohm at worst at the three locked corners, and cm_settle misses there (the failure note on the output common mode, section 6). The reference, 2.37 V, also sits above the clamp's gate, 2.34 V, so the series clamp device is close to taking over. The pass device is sized for the locked corners. No fix was tried in this step.

## 8. Clamp level between 1.3 and 1.4 V

Cause: the clamp's gate was set by two hv NMOS diodes at 10 uA. The series device's Vgs cancels one of them, but the other moves with the hv NMOS corner, about 0.1 V between ss and ff. On the driver's block bench the level spread 1.22 to 1.37 V over the three corners and the seven crossings (ff_bcs_cold at 10 mA lowest, ss_wcs_hot at 0.3 mA highest), wider than the 1.3 to 1.4 V window that the trim needs (TR2). A level that follows the sense current, or a stiffer stack of the same diodes, still carries that corner. At 10 mA and 2.97 V the pass device needs about 1.58 V of gate drive at ss and 85 C, so the sense device and the series device share under 0.1 V there and the clamp falls by 45 to 55 mV with the load.

Fix: the lower diode became a level with no MOS corner in it: 1.29 Vbe of an HBT (a Vbe multiplier) plus the drop of a PTAT current, which an HBT pair of 1:8 makes from the amplifier's 10 uA, in an rppd of the same width as the pair's. A constant sink from the same bias takes about 7 uA off that node, so that its share of the rppd corner cancels that of the PTAT current's log term. With IREF absent every current of the clamp is zero and the series device cuts the sense path, as before. xccl became two 75 x 75 um cmim (MIM.g), 8.4 pF each.

The three attempts were judged first on reduced decks (one driver, the clamp case with ideal current loads, and the stuck-reference case alone), then on the block bench.

| attempt | change | lowest level | highest first rise |
|---|---|---|---|
| 1 | HBT level, series device 600u, xclr 40u, two 63 x 63 um cmim | 1.306 V (ss_bcs_hot, 10 mA) | 1.421 V (fast_hot, block bench) |
| 2 | series device 450u, xclr 30u, two 75 x 75 um cmim | 1.301 V (ss_bcs_hot, 10 mA) | 1.404 V (ff_wcs_hot) |
| 3 | xclr 8u, PTAT rppd 118u to 100u, two hv NMOS gate capacitors of 8.6 pF | 1.305 V (slow_cold, 10 mA) | 1.397 V (ff_wcs_hot) |

In the first attempt the level held, but the rail's rise of about 0.3 V coupled through the series device's gate capacitance (1.3 pF at 600u) lifted its gate by 32 to 44 mV, and the first rise overshot the level by 40 to 47 mV. The narrower device halves that but gives back headroom at 10 mA and 2.97 V, and with 450u the two ends of the range, ss and 85 C at 10 mA against ff and 85 C at 3.63 V with its larger first rise, lie about 100 mV apart. A denser xclr lifts ss against ff. A 540u pass device, tried for the headroom, took local_loop_pm at typ, code 7 from 58.9 to 54.3 deg with the first attempt's clamp (`signoff sim signoff/boglpf.toml localloop --corner typ,slow_cold,fast_hot --samples 0 --at code=0,7 -j 6`) and left slow_cold at 10 mA the lowest level, so the pass device stays 450u.

The final cell on the block bench (`signoff sim signoff/boglpf.toml raildrv --corner typ,slow_cold,fast_hot --samples 0 -j 3`, `signoff sim signoff/crossings.toml raildrv --corner ss_wcs_hot,ff_bcs_cold,ff_bcs_hot_low,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 3`, and ss_bcs_cold_low from a scratch configuration with that corner, schematic) gives the figures below. The load is now a resistor stepped by alter, 4.5 kohm to 135 ohm, 0.29 to 10.05 mA on the clamped rail.

| corner | level, lowest | level, highest | first rise (clamp_peak_v) |
|---|---|---|---|
| typ | 1.331 V | 1.344 V | 1.363 V |
| slow_cold | 1.305 V | 1.323 V | 1.337 V |
| fast_hot | 1.357 V | 1.370 V | 1.393 V |
| ss_wcs_hot | 1.320 V | 1.359 V | 1.372 V |
| ff_bcs_cold | 1.334 V | 1.344 V | 1.370 V |
| ff_bcs_hot_low | 1.343 V | 1.362 V | 1.374 V |
| ss_bcs_hot | 1.308 V | 1.358 V | 1.370 V |
| ff_wcs_cold | 1.324 V | 1.334 V | 1.364 V |
| ff_wcs_hot | 1.356 V | 1.369 V | 1.397 V |
| ss_bcs_cold_low | 1.309 V | 1.332 V | 1.344 V |

The margins are thin: 5 mV above 1.3 V at slow_cold and 10 mA (9.7 mA from the 135 ohm step), and 3 mV below 1.4 V in the first rise at ff_wcs_hot. With IREF absent the rail stays below 2 uV. The clamp's reference draws about 35 uA from VDD. With every supply at exactly zero, the HBTs at 0 C stopped the bench's first operating point, so the bench's VDD ramp now starts at 1 mV.

With the final cell, local_loop_pm is 59.0 to 64.5 deg over typ, slow_cold and fast_hot at codes 0 and 7 (the same command), and rail_z_low is 3.08 to 4.95 ohm and rail_z_high 3.06 to 3.48 ohm there, judged at the ladder's star (`signoff sim signoff/boglpf.toml zrail --corner typ --samples 0 --at code=0,7 -j 2`, then `--corner slow_cold,fast_hot ... -j 4`).
