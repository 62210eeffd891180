# boglpf

boglpf is a third-order Chebyshev gm-C low-pass filter for IHP SG13G2, built from Nauta inverter transconductors. It is the anti-alias filter ahead of the ADC in an optical-link receiver. The cutoff is set by CODE[2:0] to 250 + 50 x CODE MHz, from 250 to 600 MHz.

The inverters of the ladder run from one rail, VRAIL. A master replica of 96 to 158 sub-units of the same inverters, 128 at the default TRIM, is compared with a length of rppd resistor, and an error amplifier sets the rail until the replica's transconductance matches the selected tap. The cutoff therefore follows the product of the rppd resistor and the cap_cmim capacitors, and not the MOS process or temperature. The rail itself is held by a fast local loop around an hv PMOS pass device, whose reference is the error amplifier's output, so that load steps from a code change or the input common mode are taken by the local loop and not by the slow replica loop. The two upper code bits switch banks of 5, 7, 9 or 11 sub-units in every transconductor, so the rail stays in a narrow window over all eight codes.

## 1 Block diagram

The tuning loop sits above the signal path.

```
 IREF 20 uA   +-----------------+ sense +------------+ REF  +------------------+
 ------------>| replica, 128    |------>| error amp  |----->| rail driver      |---+ VRAIL
              | sub-units,      | tap   | hv Miller  |      | local loop, EN,  |   |
              | unit mirrors    |------>+------------+      | clamp, 3 nF,     |   |
              +-----------------+             ^             +------------------+   |
                 |   ^ VRAIL                  |                      ^             |
                 |   +------------------------|----------------------+-------------+
                 | VCM        +---------------+--+       +--------------+          |
                 v            | rppd string,     |<-SEL--| control logic|<-- CODE[2:0], EN
                              | 8 tap gates      |       +------+-------+          |
                              +------------------+              | BANK[2:0]        v
 INP, INN --> [ input cell ] -> node 1 -> [ gyrator ] -> node 2 -> [ gyrator ] -> node 3 --> OUTP, OUTN
 (100 ohm)      ring + R1                   ring                   ring + R2     (200 fF per side)
```

The cells are listed in the table below. Each is one SPICE subcircuit under cells/, with kit devices only, and the control logic is synthesised from rtl/boglpf_ctrl.sv. The ladder core is also drawn (section 3), and every figure of the whole circuit is taken with its extracted netlist in place of the schematic.

| cell | contents |
|---|---|
| boglpf_gm | one transconductor sub-unit (two inverters) with its bank header and footer |
| boglpf_ring | node ring of four inverters, banked like the sub-units |
| boglpf_ladder | the ladder: input cell, two gyrators, three rings, floating cmim in anti-parallel halves; drawn by layout/boglpf_ladder.py |
| boglpf_replica | 96 always-on replica sub-units and 62 trim sub-units in banks of 2 and 4 and seven segments of 8, five gds-cancelling sub-units, the common-mode reference, and the IREF mirrors built from one hv PMOS unit, with the 22 uA string feed in the same unit array |
| boglpf_tapsel | rppd string (W = 10 um), fed from the replica, with a tap for each code centred on the spread over every corner combination (codes 3 and 7 share one), eight tap gates and a matched sense gate |
| boglpf_erramp | two-stage Miller error amplifier in sg13_hv, 480 um2 per side in its input pair, output parked at VSS while disabled |
| boglpf_raildrv | hv PMOS pass device in a local loop with a common-gate hv NMOS sense device, enable gated by IREF, rail discharge, series clamp at an HBT level of 1.3 to 1.4 V, 51 pF of cmim, about 3.0 nF of lv MOS decoupling and a 2 mA rppd bleed |
| boglpf_ctrl | CODE decoder, bank select and TRIM decoder, synthesised by Yosys and converted to SPICE by scripts/netlist_to_spice.py |
| boglpf_core, boglpf_top | the blocks connected, with estimated wire loads and the resistance of the rail and ground spine outside the drawn core |

The datasheet's section 3, Operating conditions, gives how long EN must stay low after power-up for the rail rows to hold, and why. Every start-up figure below begins with the supplies and IREF settled.

## 2 Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the filter's ports, operating conditions, characteristics at each code, noise estimate, model records and area. The figures below come from the `.ci/run` of section 6 on a fresh clone of the design, whose `signoff run signoff/boglpf.toml` ended SIGNOFF PASS, with the drawn ladder core extracted and every other block as its schematic (transistors, the control logic as kit cells), at the corners typ, slow_cold and fast_hot. Each figure is the worst over the corners, codes and samples that its row names.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| fc_error | within 20 % | -10.39 % (range -10.39 to +9.68 %) | slow_cold, code 1 | extracted core |
| ripple | at most 2 dB | 1.51 dB | slow_cold, code 7 | extracted core |
| ripple_mismatch | at most 2 dB | 1.68 dB | slow_cold, code 7, sample 9 | extracted core |
| rejection | at least 18 dB | 21.80 dB | fast_hot, code 1 | extracted core |
| hd3 | at most -35 dBc | -42.49 dBc | fast_hot, code 0 | extracted core |
| power | at most 40 mW | 27.08 mW | typ, code 7 | extracted core |
| loop_pm | at least 50 deg | 52.7 deg | slow_cold, code 0 | extracted core |
| rail_settle | at most 2 us | 0.56 us | fast_hot, code 7 | extracted core |
| rail_peak | at most 1.3 V | 1.186 V | slow_cold, code 7 | extracted core |
| rail_level | at most 1.3 V | 1.132 V | slow_cold, code 1 | extracted core |
| job_gain_typ | within 1 dB | -0.35 dB | typ, code 5 | extracted core |
| job_gain | within 3 dB | -0.49 dB | fast_hot, code 5 | extracted core |
| job_discrimination | at least 18 dB | 22.91 dB | fast_hot, code 5 | extracted core |
| cm_settle | at most 20 ns | 3.5 ns | slow_cold, code 0 | extracted core |
| fc_error_tight (stretch) | within 10 % | -10.39 %, missed (8 of 24 cases outside) | slow_cold, code 1 | extracted core |
| hd3_low (stretch) | at most -40 dBc | -42.49 dBc | fast_hot, code 0 | extracted core |
| model_fc | within 5 % | -0.97 % (range -0.97 to +0.71 %) | slow_cold, code 0 | model against the whole circuit, extracted core |
| model_gain | within 0.5 dB | +0.056 dB (range +0.004 to +0.056 dB) | fast_hot, code 0 | model against the whole circuit, extracted core |
| logic_bench | no failure | 0 of 184,363 checks on each of the RTL and the gate netlist | once | Icarus |
| flow_violations | none | 0 | once | routed control logic |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 4.365 ns, 4.214 ns | slow corner, 5 % derate | routed control logic |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 5.340 ns, 4.088 ns | fast corner, 5 % derate | routed control logic |

The model's rows compare the Verilog-A model, fitted to block runs at the same corner and code, with the whole circuit's ac response in the same run (bench model, boglpf_meas/model_bench.py). In those runs the ladder core is extracted and every other block is its schematic. The flow's slacks are large because the 10 ns virtual clock times the CODE and EN paths of a combinational block with 2 ns input and output delays.

The project's own rows are held to the same kind of limits in the same run.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| rail_peak_code1 | at most 1.3 V | 1.193 V | slow_cold, code 1 | extracted core |
| rail_settle_code1 | at most 2 us | 0.57 us | fast_hot, code 1 | extracted core |
| step_peak_code1 (code 7 to 1) | at most 1.3 V | 1.186 V | slow_cold | extracted core |
| step_settle_code1 (code 7 to 1) | at most 2 us | 0.0002 us (the rail leaves the band for 0.2 ns) | fast_hot | extracted core |
| fc_mismatch (30 samples) | within 20 % | +12.29 % (range -12.11 to +12.29 %) | fast_hot, code 7, sample 8 | extracted core |
| fc_mismatch_3sigma | within 20 % | -13.21 % (range -13.21 to +13.09 %) | slow_cold, code 7 | extracted core |
| rail_z_low, 1 kHz to 20 MHz, at the ladder's star | at most 5 ohm | 4.82 ohm | slow_cold, code 0 | extracted core |
| rail_z_high, 20 to 200 MHz, at the ladder's star | at most 20 ohm | 3.46 ohm | typ, code 0 | extracted core |
| local_loop_pm | at least 50 deg | 59.0 deg | typ, code 7 | extracted core |
| clamp_first_rise (driver block bench) | at most 1.4 V | 1.393 V | fast_hot | schematic |

clamp_first_rise comes from the driver's block bench, whose clamp case steps a resistor load through eight operating points from 0.29 to 10 mA on top of the driver's bleed. The clamp level lies between 1.305 and 1.370 V over those loads at the three corners and the seven corners of signoff/crossings.toml, with its first rise at most 1.397 V (ff_wcs_hot), from `signoff sim` of the raildrv bench at each corner (schematic, the rail driver's failure note, section 8).

The run catches its four planted faults, three of them below and the trim fault in section 2.1. tests/faults/miller_tenth.patch, a tenth of the amplifier's Miller capacitance, is caught by rail_z_low, the shortest row found that catches it (six cases against the 24 of loop_pm): all six cases lie outside, from 5.66 to 42.04 ohm, worst at slow_cold, code 7. tests/faults/gyrator_one_unit.patch, which builds the backward gyrator half x21 from half-width sub-units in the schematic and the layout script, so that it has half the transconductance, is caught by model_fc (+15.54 to +16.25 % at all 24 corners and codes). tests/faults/decoder_swap.patch, which swaps SEL[5] and SEL[6], is caught by logic_bench (18,432 failed checks).

`signoff run signoff/crossings.toml` holds the cases that fail or bind at the crossings of the specification's ranges, and both ends of the cutoff's spread over every corner combination, to the locked limits. In the fresh-clone run of section 6 it met every row but fc_mismatch_highest_3sigma, which is listed in signoff/pending, so the run ended SIGNOFF OPEN. The table gives its figures (ladder core extracted, other blocks schematic).

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| fc_error_crossing | within 20 % | -12.74 % (range -12.74 to +12.40 %) | ss_wcs_hot, code 0 | extracted core |
| ripple_crossing | at most 2 dB | 1.28 dB | ss_wcs_hot, code 7 | extracted core |
| rejection_crossing | at least 18 dB | 21.37 dB | ff_bcs_cold, code 0 | extracted core |
| hd3_crossing | at most -35 dBc | -43.13 dBc | ff_wcs_cold, code 0 | extracted core |
| rail_peak_crossing (start-up at code 7, step to 0) | at most 1.3 V | 1.246 V | ss_bcs_hot, code 7 | extracted core |
| rail_settle_crossing | at most 2 us | 0.70 us | ss_bcs_hot, code 7 | extracted core |
| step_peak_crossing (code 7 to 0) | at most 1.3 V | 1.246 V | ss_bcs_hot | extracted core |
| step_settle_crossing (code 7 to 0) | at most 2 us | 0.25 us | ss_bcs_hot | extracted core |
| fc_error_ff_wcs_hot | within 20 % | -16.15 % (range -16.15 to -15.52 %) | ff_wcs_hot (ff, wcs, 85 C, 3.63 V), code 0 | extracted core |
| rail_peak_code1_crossing (start-up at code 1, step to 6) | at most 1.3 V | 1.261 V | ss_bcs_hot, code 1 | extracted core |
| cm_settle_crossing | at most 20 ns | 1.35 ns | ss_bcs_hot, code 7 | extracted core |
| fc_mismatch_lowest (30 samples) | within 20 % | -17.65 % (range -17.65 to -14.77 %) | ff_wcs_hot, code 0, sample 30 | extracted core |
| fc_mismatch_lowest_3sigma | within 20 % | -18.64 % (mean -16.46 %, sigma 0.73 %) | ff_wcs_hot, code 0 | extracted core |
| fc_mismatch_highest (30 samples) | within 20 % | +19.25 % (range +13.87 to +19.25 %) | ss_bcs_cold_low (ss, bcs, 0 C, 2.97 V), code 0, sample 8 | extracted core |
| fc_mismatch_highest_3sigma | within 20 % | +20.04 %, unmet (mean +16.18 %, sigma 1.29 %) | ss_bcs_cold_low, code 0 | extracted core |

Each code's tap is centred so that the lowest and highest nominal cutoff over every combination of `make corners` lie equally far from nominal (the failure note Cutoff beyond 20 % under mismatch, section 8). Every mismatch sample at both ends lies within 20 %, but the sigma at the high end is 1.8 times that at the low end, and the high end's mean plus 3 sigma misses by 0.04 %. The replica's sub-units were renumbered for the trim, so each seed now draws a different mismatch than in the run before, when the miss was 1.36 %. The cutoff trim (section 2.1) centres each part. cm_settle_crossing is met since the rail driver's pass device was widened to 450u and its sense device cut to 80u/0.7u.

The step from code 7 to code 0 at ss with bcs passives at 85 C, 2.97 V had peaked at 1.406 V with the first rail driver.

`make review` (`signoff run sweeps/review.toml`, schematic replica, tap and driver, extracted ladder where the bench holds the whole circuit) ran on the design before the trim step and the one before it, before the string's feed units moved into the replica, the taps were centred and the clamp and spine changed, and was not run again. Thirteen of its fifteen rows are met; the two misses are listed in signoff/pending as replica_lock_product and rail_window.

| row | limit | worst figure | where |
|---|---|---|---|
| sense_sign (DR2) | at least 0 V | 0.284 V | fast_hot, code 0 |
| single_crossing (DR2) | at most 1 mV | 0 V | every corner |
| lock_product (DR2, DR3) | 0.995 to 1.005 | 1.0052, missed (range 0.9950 to 1.0052) | slow_cold, code 7 |
| overdrive_n (DR4) | at least 0.10 V | 0.0997 V, missed | ff_wcs_cold, code 0 |
| overdrive_p (DR4) | at least 0.10 V | 0.118 V | ff_wcs_cold, code 0 |
| lock_rail (DR4) | at most 1.25 V | 1.191 V | ss_bcs_hot, code 1 |
| tap_margin (DR7) | at least 0 V | 0.503 V | slow_cold, rail 1.075 V |
| node1_ratio, node2_ratio, node3_ratio (DR1, DR10) | 0.9 to 1.1 | 0.937, 0.928, 0.935 | typ, rail 1.04 V |
| fault_rail_peak (DR8) | at most 1.3 V | 1.102 V | fast_hot, code 7, IREF 1 us late |
| fault_sa_peak, fault_sb_peak, fault_tap_peak, fault_vcm_peak (DR8) | at most 1.5 V | 0.533, 0.477, 0.556, 0.505 V | fast_hot, code 7, IREF 1 us late |

`make corners` (`signoff run build/sweeps/corners.toml -j 8`, extracted core) ran the ac bench at codes 0 and 7 over all 36 combinations of MOS ss, tt and ff, passives wcs, typ and bcs, 0 and 85 C, and 2.97 and 3.63 V, and each block's shortest bench and the trim bench at the five crossings, on the design with the trim (`make corners JOBS=4`, beside `make mc`). It ended SIGNOFF PASS in 1,429 s (84 CPU-minutes). Every row below gave the same figure as on the design before the trim, and the trim rows are in section 2.1.

| row | limit | worst figure | where |
|---|---|---|---|
| fc_error | within 20 % | +16.62 % (range -16.14 to +16.62 %) | ss, bcs, 0 C, 2.97 V, code 0 |
| ripple | at most 2 dB | 1.51 dB | ss, wcs, 0 C, 3.63 V, code 7 |
| rejection | at least 18 dB | 20.38 dB | ss, bcs, 0 C, 2.97 V, code 0 |
| rail_level | at most 1.3 V | 1.193 V | ss, bcs, 85 C, 2.97 V, code 7 |
| rail_peak (start-up and step to the other end code) | at most 1.3 V | 1.261 V | ss, bcs, 85 C, 2.97 V, code 1 |
| rail_settle | at most 2 us | 0.70 us | ss, bcs, 85 C, 2.97 V, code 7 |
| hd3 | at most -35 dBc | -42.50 dBc | ff, bcs, 85 C, 2.97 V, code 0 |
| loop_pm | at least 50 deg | 66.3 deg | ff, bcs, 0 C, 3.63 V, code 0 |
| cm_settle | at most 20 ns | 1.60 ns | ss, wcs, 85 C, 2.97 V, code 7 |

The lowest cutoff of every combination lies at ff with wcs passives, 85 C, 3.63 V, and the highest at ss with bcs passives, 0 C, 2.97 V, both at code 0, which are the two ends that signoff/crossings.toml runs with 30 samples. With the spine added after the taps were centred, the ends lie at -16.14 and +16.62 %, 0.24 % off centre. At the crossing where the first rail driver ran out of headroom (ss, bcs, 85 C, 2.97 V) the common mode now settles in 1.35 ns at code 7, against 269 ns before the pass device was widened (the failure note Output common mode after an input common-mode step).

`make mc` (`signoff run sweeps/mc.toml`, extracted core, 30 fixed seeds) passed all six of its rows on the design with the trim. It was run as `make mc JOBS=5` beside `make datasheet DATASHEET_JOBS=3 JOBS=3`, eight simulations on the 8 cores, and its rows took 2,664 s and 208 CPU-minutes of simulation. The table of its untrimmed rows, printed by scripts/mc_table.py, is below.

| corner | code | cutoff error mean | sigma | worst | ripple mean | sigma | worst | rejection mean | sigma | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | -1.24 % | 0.98 % | -2.92 % | 1.07 dB | 0.12 dB | 1.33 dB | 25.21 dB | 0.29 dB | 24.62 dB |
| typ | 7 | -1.11 % | 1.13 % | -3.14 % | 1.28 dB | 0.08 dB | 1.43 dB | 25.33 dB | 0.33 dB | 24.54 dB |
| slow_cold | 0 | -10.53 % | 0.87 % | -11.94 % | 1.27 dB | 0.18 dB | 1.62 dB | 28.26 dB | 0.27 dB | 27.78 dB |
| slow_cold | 7 | -10.38 % | 0.94 % | -12.11 % | 1.49 dB | 0.10 dB | 1.68 dB | 28.34 dB | 0.30 dB | 27.65 dB |
| fast_hot | 0 | +9.03 % | 1.14 % | +11.86 % | 0.96 dB | 0.04 dB | 1.10 dB | 21.89 dB | 0.31 dB | 21.19 dB |
| fast_hot | 7 | +8.99 % | 1.37 % | +12.29 % | 1.07 dB | 0.02 dB | 1.10 dB | 22.11 dB | 0.38 dB | 21.21 dB |
| ss, wcs, 85 C | 0 | -13.03 % | 0.76 % | -14.33 % | 1.05 dB | 0.10 dB | 1.28 dB | 28.83 dB | 0.25 dB | 28.33 dB |
| ss, wcs, 85 C | 7 | -12.77 % | 0.89 % | -14.42 % | 1.27 dB | 0.06 dB | 1.39 dB | 28.89 dB | 0.29 dB | 28.22 dB |

The cutoff sigma is 0.76 to 1.37 %, inside the 2 % that the mismatch budget asks for. The replica's sub-units were renumbered for the trim, so every seed draws differently than on the design before it. Both ends of the spread over every combination run with 30 samples in signoff/crossings.toml (section 2), where the high end's mean plus 3 sigma misses by 0.04 %. The same run trimmed each of 30 samples on its own at typ and at ff with wcs passives, 85 C, 3.63 V, the combination with the lowest cutoff (section 2.1).

Every row and part of the specification is now built. The figures still unmet, and the project's own open items, are listed with their reasons in signoff/pending, which CI prints.

## 2.1 Cutoff trim

TRIM[4:0] (DVDD logic, static) takes replica sub-units out: the replica holds 158 - 2 x TRIM of its 158 sub-units, from 96 at TRIM 31 to 158 at TRIM 0, so the locked g and the cutoff scale by about 128/M. The default TRIM 15 (01111) gives M = 128 and the untrimmed cutoff, and every bench that does not trim holds it. TRIM[1:0] switch binary banks of 2 and 4 sub-units and TRIM[4:2] seven thermometer segments of 8, each cut at both rails. The range is 96 to 158 rather than 98 to 160 so that the default 01111 gives 128 and the top code gives the highest cutoff. A receiver trims once, at code 3: one run at the default, a predicted code, one confirming run and single steps to the least error (boglpf_meas/trim_bench.py), and then holds that code at every CODE.

The figures below come from the fresh-clone `.ci/run` of section 6, from `signoff run signoff/boglpf.toml` and, for the top-TRIM start-up, `signoff run signoff/crossings.toml` (ladder core extracted, other blocks schematic).

| row | limit | figure | where | run |
|---|---|---|---|---|
| trim_error | within 3 % | -0.97 % (typ, TRIM 15), -0.83 % (slow_cold, TRIM 21), -0.41 % (fast_hot, TRIM 9) | worst of codes 0 to 7 | trim bench |
| trim_error_mismatch (5 samples, typ) | within 3 % | -1.10 % (range -1.10 to +0.64 %) | sample 3 | trim bench |
| trim_rail | at most 1.3 V | 1.163 V | slow_cold, code 1 | trim bench |
| trim_monotonic | above 0 mV | 3.66 mV (typ), 3.23 mV (slow_cold), 4.56 mV (fast_hot) | code 3 | trimsweep bench |
| loop_pm_trim | at least 50 deg | 50.8 deg | slow_cold, code 0, TRIM 0 | loop bench at codes 0 and 7, TRIM 0 and 31 |
| trim_top_peak, trim_top_settle | at most 1.4 V, at most 2 us | 1.346 V, 1.06 us | ss_bcs_hot, code 1, TRIM 31 to 15 at 3 us | codestep bench |

At ss with bcs passives, 85 C, TRIM 31, the clamp holds the rail at 1.34 V until TRIM returns to the default, and the loop then locks at 1.204 V. tests/faults/trim_swap.patch, which swaps TRIM[2] and TRIM[3] in the RTL, is caught by trim_monotonic at all three corners (least step -43.5 to -62.6 mV). `make corners` ran the trim bench at the five crossings and passed (1,429 s on the 8 cores beside `make mc`, 84 CPU-minutes): the trimmed error lies within -0.73 to +0.47 % and the highest rail is 1.176 V (ss, wcs, 85 C, 2.97 V), from untrimmed errors of -13.3 to +13.4 % at code 3. `make mc` trimmed 30 samples at typ and 30 at ff with wcs passives, 85 C, 3.63 V, each on its own, and met both its trim rows (section 2). At typ the trimmed error lies within -1.45 to +1.12 % (mean -0.23 %, sigma 0.74 %) at TRIM 14 to 17, and at ff_wcs_hot within -1.67 to +1.18 % (mean -0.44 %, sigma 0.84 %) at TRIM 24 to 26. The highest rail is 1.054 V at typ and 0.956 V at ff_wcs_hot. A trimmed-off sub-unit's header has its gate at DVDD, so it leaks once the rail rises above DVDD. In the trim-ends review bench (`signoff sim sweeps/review.toml trim_ends`, benches/review/trim_ends.cir, schematic replica, stretch rows trim_lock_product and trim_off_residual), an off segment keeps 0.03 to 0.76 % of an on segment's conductance at 1.37 V at slow_cold, fast_hot and ss with bcs passives at 85 C, about 0.4 % of the lock in all at the worst of these, against a step of about 1.5 %, and the lock product g x M x R_tap runs from 0.987 to 1.019 over TRIM 0 to 31. A run of the same deck at fast_hot with DVDD lowered to 1.08 V, outside every configuration, gave 9 % at 1.37 V, but parts there lock near 1.02 V, below DVDD, where the leak is small. `make review` as a whole was not run on this design. The datasheet's section 6 gives the trim's range and step from the model, the trimmed error at each code and corner, and the cutoff's drift with temperature after a trim (`make datasheet`).

## 3 Layout

Every analog block is drawn by its own klayout.db script in layout/, from the kit's PCells placed one at a time, and `make layout` writes each GDS into build/layout. Each drawn block has its own configuration of kind analog (signoff/ladder.toml, replica.toml, tapsel.toml, erramp.toml and raildrv.toml), which passes DRC and LVS and holds the block's locked row with that block extracted and the others schematic. The ladder core comes into the other blocks' configurations as its extracted netlist, which `make extracted` writes with `signoff extract`, because its schematic carries no wiring and runs about 25 to 30 % fast. The table gives each block's drawn size, from `make datasheet-area`, and its row's figures from `signoff run signoff/BLOCK.toml -j 2` on each block as it was drawn, with the block extracted. The replica's run took the ladder as a second drawn cell instead of the extracted netlist. The fresh-clone CI run of ff9513b passed every one of these rows again, but its figures were not read.

| block | script | size, um | area, um2 | locked row on the extracted block |
|---|---|---|---|---|
| boglpf_ladder | layout/boglpf_ladder.py | 181.82 x 146.73 | 26,679 | ladder_fc_error, -10.39 to +9.68 % over eight codes and three corners |
| boglpf_replica | layout/boglpf_replica.py | 169.59 x 442.30 | 75,010 | replica_fc_error, -10.18 to +9.41 % at codes 0 and 7 |
| boglpf_tapsel | layout/boglpf_tapsel.py | 98.40 x 127.56 | 12,551 | tapsel_fc_error, -10.17 to +9.42 % at codes 0 and 7 |
| boglpf_erramp | layout/boglpf_erramp.py | 149.40 x 55.40 | 8,277 | erramp_loop_pm, at least 52.87 deg (slow_cold, code 0) |
| boglpf_raildrv | layout/boglpf_raildrv.py | 1066.55 x 366.00 | 390,357 | raildrv_rail_peak, at most 1.187 V (slow_cold) |

The control logic is placed and routed by the flow on a die of 100 x 100 um, so the macro's blocks add up to 522,874 um2. The rail driver's decoupling, 3.0 nF of lv MOS under the rail's eight cmim and the clamp's two, is three quarters of that.

The ladder core has one tile for each sub-unit and one row of eleven tiles for each unit and ring, with the input and gyrator rows interleaved and the cmim halves in anti-parallel beside their node spines. Its extracted wiring is about 230, 220 and 160 fF per side at nodes 1, 2 and 3, and the cmim halves were re-centred on it. The replica places the ladder's own tiles, read from its GDS, in an array of 20 x 9 inside a ring of dummy tiles, with each trim segment and bank split between a row and its mirror row so that every group is centred on the array. Its 175 unit mirrors (sense sources, sink reference, string feed, reference and spares) share one point-symmetric array. SA, SB, VRAIL and VSS each run on a TopMetal2 spine with the sense and star points at the array's centre. The tap string has one rppd body per segment, 10 um wide, in the string's order between dummy bodies, with the tap gates and the matched gate in one row. The amplifier's input pair and mirror load are common-centroid arrays (ABBA BAAB), with the Miller cmim beside the second stage. The driver's pass device is one array of 90 fingers with the sense device beside it.

LVS catches the planted faults tests/faults/ladder_cap_node.patch (signoff/ladder.toml) and tests/faults/replica_sense_node.patch, which ties one replica sub-unit to SB in the layout script (signoff/replica.toml). Each script states the resistance of its rail, ground and sense wiring from the star or sense point, all below 0.1 ohm, because the extraction gives capacitance only.

In signoff/boglpf.toml and signoff/crossings.toml only the ladder core is extracted, and the four tuning blocks stay schematic, each reason listed in signoff/pending. With the replica extracted, half of the ac runs reach their operating point only by ngspice's transient fallback at about 200 CPU-seconds a run (the failure note First replica layout). The extracted driver, whose decoupling is 2,400 finger devices, doubles the CPU time of every run. With the tap string and the amplifier extracted, the fresh-clone CI run of ff9513b passed all five block configurations and the ladder's, but two mismatch runs at ff with wcs passives, 85 C, code 0, had not finished after 30 minutes, so crossings failed; both blocks went back to their schematics in the whole filter, and the fresh-clone CI run of 80804c9, with those views, passed (section 6). The pictures below are made by `make layout-png`.

![ladder core layout](doc/ladder_layout.png)

![replica layout](doc/replica_layout.png)

![tap string layout](doc/tapsel_layout.png)

![error amplifier layout](doc/erramp_layout.png)

![rail driver layout](doc/raildrv_layout.png)

## 4 Tools

The project needs the sign-off command `signoff`, which is installed on the build machine and is not part of this repository. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in signoff/pending, `signoff run` ends with SIGNOFF OPEN, which is not a sign-off.

The other tools are ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, KLayout with the kit's PCells, Magic and Netgen (used by signoff), Yosys with read_slang, OpenVAF for the Verilog-A model, Icarus Verilog for the logic's testbenches, OpenROAD-flow-scripts under $FLOW_HOME with OpenROAD for the logic's place and route, and Python 3 with NumPy, SciPy, Matplotlib and pytest, which the Makefile installs into build/venv.

## 5 Commands

The make targets are these.

```
make deps            # the Python packages, into build/venv
make ctrl            # synthesise the control logic and write its SPICE netlist (make all does the same)
make typ [CODE=k]    # ac and hd3 benches at typ for all eight codes, or code k
make corners         # every corner combination at codes 0 and 7, and each block's shortest bench at the crossings
make mc              # 30 mismatch samples at codes 0 and 7 at four corners, and 30 trimmed at two
make review          # the design review runs, through sweeps/review.toml
make layout          # draw every block that has a script in layout/ into build/layout
make extracted       # the ladder core's extracted netlist, which the other blocks' configurations take
make pex             # each drawn block's configuration, then the ac and hd3 benches on the drawn blocks
make layout-png      # each drawn block's picture in doc/
make model           # compile model/boglpf.va with OpenVAF into build/model
make model-records   # cutoff against temperature and TRIM, and rail settling between codes, from the model
make logic           # the control logic's self-checking testbench and reset test in Icarus
make flow            # the stock OpenROAD flow of the control logic, with its slacks and violations
make datasheet       # the runs, area and curves behind doc/datasheet.md
make datasheet-runs  # its simulations alone (datasheet-area and datasheet-plots are its other steps)
make test            # the pytest suite
make signoff         # signoff run on each configuration in signoff/, side by side, then the pending list
make check           # build from source, run the pytest suite, then signoff run on each configuration
make clean           # remove build/
```

`make typ` runs `signoff sim` and prints f-3dB, its error against the nominal cutoff, ripple, rejection at twice the cutoff, HD3 and the locked rail for each code, each tagged with the netlist it came from. A CODE outside 0 to 7 stops with an error. CI runs `.ci/run`, which installs what it needs and then runs `make check`.

## 6 CI time

CI runs the seven configurations side by side, so that the short ones use the cores that boglpf leaves idle near its end. The whole of `.ci/run` on a fresh clone of 80804c9, with an empty HOME, beside a copy of shared/, took 44 minutes 21 seconds (2,661 s) on the 8 cores, with nothing else running, and exited 0. boglpf ended SIGNOFF PASS with every row and its four faults, crossings SIGNOFF OPEN on fc_mismatch_highest_3sigma alone, which is listed in signoff/pending, and ladder, replica, tapsel, erramp and raildrv SIGNOFF PASS. In boglpf and crossings only the ladder core is extracted, as in the first fresh-clone run of the design with the trim, before the drawn tuning blocks (225.1 CPU-minutes, in the table below).

`make check` prints at its end the CPU-minutes of each configuration and bench (scripts/cpu_minutes.py). A bench's figure is the sum of its simulations' own user time, which each deck records through scripts/ngspice_cpu.sh and each command bench through its own script. A configuration's whole run is the user and system time of its `signoff run`, so it adds the builds, DRC, LVS, extraction and the measurement scripts. The table gives the figures of that run, beside the fresh-clone run of the design with the trim, which ran three configurations.

| configuration | whole run | with the trim, three configurations | largest terms |
|---|---|---|---|
| boglpf | 217.3 CPU-minutes | 182.5 CPU-minutes | ac, 204 runs, 66.3; startup, 9 runs, 27.1; trim, 8 searches, 22.2; loop, 36 runs, 19.4; model, 24 runs, 13.7; gyrator fault's model runs, 24 runs, 13.3; hd3, 6 runs, 12.3 |
| crossings | 38.5 CPU-minutes | 33.8 CPU-minutes | ac, 66 runs, 26.3; startup, 2 runs, 4.8; codestep, 2 runs, 3.2 |
| ladder | 9.1 CPU-minutes | 8.8 CPU-minutes | ac, 24 runs, 8.1 |
| raildrv | 20.1 CPU-minutes | not run | startup, 3 runs, 17.5 |
| replica | 17.6 CPU-minutes | not run | ac, 6 runs, 16.1 |
| erramp | 4.0 CPU-minutes | not run | loop, 6 runs, 3.5 |
| tapsel | 2.4 CPU-minutes | not run | ac, 6 runs, 2.0 |
| total | 309.1 CPU-minutes (297.6 in the simulations) | 225.1 CPU-minutes (219.5 in the simulations) | |

The total is 9.1 CPU-minutes over the budget of 300 set for the drawn blocks, and is listed as ci_cpu_minutes in signoff/pending. A second fresh-clone `.ci/run`, of a689daf, which changed only documents and a pending reason, ran with an empty HOME and no copy of shared/ beside the clone, so signoff's lock check printed N/A. It exited 0 in 41 minutes 25 seconds with the same verdicts and every figure of boglpf and crossings the same, and printed 285.2 CPU-minutes (274.6 in the simulations, boglpf's 204 ac runs 59.1), within the budget, while one other simulation of this work shared the cores for about 7 minutes. The same work thus varies by 8 % between runs, so the budget is not held with margin. A third fresh-clone `.ci/run`, of 7c187cd, whose only change to the design is the replica's VRAIL spine, drawn 1.62 um longer, ran with an empty HOME beside a copy of shared/. It exited 0 in 80 minutes 55 seconds (4,855 s) with the same verdicts, replica_fc_error the same (-10.18 to +9.41 %, the lower end at slow_cold, code 0), and printed 519.0 CPU-minutes (500.2 in the simulations, boglpf's 204 ac runs 102.5). Every configuration took 1.55 to 1.83 times its CPU time of the 80804c9 run, those whose views did not change too, so the same work took more CPU time in this run, on an Intel Xeon at 2.00 GHz with 8 cores (the processor of the earlier runs was not recorded); the cause was not looked into, and the table keeps the 80804c9 run. A fresh-clone `.ci/run` of fed5c30, which changed only documents and a pending reason, ran with an empty HOME and no copy of shared/ beside it, and failed after 5,512 s: the rail driver's start-up run at slow_cold, code 7 was stopped at its time-out of 30 minutes, while every other verdict was as before, and make check printed 604.1 CPU-minutes (566.7 in the simulations). The same run alone took 693 CPU-seconds and 13.4 minutes and met raildrv_rail_peak with 1.187 V (`signoff sim signoff/raildrv.toml startup --corner slow_cold -j 1`, extracted driver), so that bench's time-out in signoff/raildrv.toml is now 60 minutes. The four new block configurations add 44.1 CPU-minutes. boglpf and crossings ran the same views and runs as in the run with the trim, yet took 39.5 CPU-minutes more (the 204 ac runs 66.3 against 53.7), while seven configurations shared the 8 cores (a load average of 23 was read once during the run). On a machine of 2 cores 285 to 309 CPU-minutes is at least about 143 to 155 minutes with both cores busy, past the 120 that CI allows (an estimate from the CPU time, not a run on such a machine). The figures below are those of earlier runs. The trim adds about 35 CPU-minutes: 19.1 for the trim searches at three corners and five samples, 5.5 for the twelve loop runs at the ends of the trim range, 2.5 for the sweep and 3.5 for its fault's sweep, and 3.1 for the top-TRIM start-up in crossings. The rest of the rise is the CPU time of the same work, which varies by 12 to 17 % between runs (the 204 ac runs took 47.8 CPU-minutes before and 53.7 with the trim). A second fresh-clone run, of the design with the trim and its mismatch and datasheet records (commit bdd7197), ran while three layout jobs of the next step shared the 8 cores. It ended with the same three verdicts and every fault caught, in 2,700 s, and printed 239.6 CPU-minutes (233.8 in the simulations). Its 204 ac runs took 59.5 CPU-minutes against 53.7 in the first run with the trim, so the CPU time of the same work rises by about a tenth on a loaded machine, and the first run stood as the figure of the design with the trim. A third fresh-clone run, of ff9513b with the tap string and the amplifier extracted in the whole filter, passed the configurations of all five drawn blocks (ladder, replica, tapsel, erramp and raildrv, each SIGNOFF PASS, the ladder's and the replica's planted faults caught by LVS), but crossings failed when two mismatch runs at ff_wcs_hot, code 0, had not finished after 30 minutes, and boglpf failed on runs whose operating point was not found even by the transient fallback (fc_mismatch at slow_cold, code 7, sample 11, and the trim searches at typ and at typ, sample 4). boglpf's 204 ac runs took 83.4 CPU-minutes, one of them 701 CPU-seconds. That run was stopped before its faults and CPU table, both blocks went back to their schematics in the whole filter (commit b6d80fc), whose views the run of 80804c9 above has. One cut was tried and not taken. The gyrator fault's 24 model runs (11.2 CPU-minutes) could be aimed at fc_error, whose 24 ac runs cost about half as much. With the fault planted, fc_error is -20.88 to -21.52 % at slow_cold and -1.96 to -2.29 % at fast_hot (`signoff sim signoff/boglpf.toml ac --samples 0` at each corner in a patched copy, extracted core), so it would be caught at one corner by 0.9 to 1.5 %, where model_fc catches it by more than 10 % at every case. A catch that thin would be lost to a shift of the slow corner, so the fault stays on model_fc. The operating point is still found by gmin stepping in every whole-circuit deck, which is listed as op_newton in signoff/pending (the failure note Whole-circuit operating point needs gmin stepping).
