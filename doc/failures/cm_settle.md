# Output common mode after an input common-mode step

## 1. Symptom

With the cm bench run for 60 ns, the output common mode settled within 2 mV in 11 to 29 ns, against the 20 ns limit. Run for 1 us, so that its last point is the final value, it takes 208 to 561 ns (`signoff run signoff/boglpf.toml`, row cm_settle, schematic).

## 2. Cause

A 100 mV rise of the input common mode lowers the current that the input cell's PMOS devices draw from the rail by about 0.2 mA. The rail is held by a PMOS pass device, which is a current source at these speeds, so it falls by about 50 mV with a time constant of about 15 ns, set by the 51 pF of decoupling and the ladder's load conductance. The node common modes sit near half of the rail, so the output follows by about 23 mV. The tuning loop, with its crossover near 0.6 to 1.1 MHz, brings the rail back in 0.2 to 0.5 us. The short bench had mistaken the bottom of that droop for the final value.

## 3. Attempts

The attempts so far are recorded below, each with the cm bench at typ, code 0, run for 1 us (schematic).

| attempt | change | settle |
|---|---|---|
| design at the time of the attempts | 51 pF of rail decoupling | 152 ns (147 ns in the final signoff run) |
| 1 | decoupling cut to 12.6 pF | the droop came faster but no smaller, and the output undershot by 2.7 mV after 25 ns (60 ns bench) |
| 2 | an NMOS from the rail to ground beside each input-cell inverter, gated by the input, k times the inverter's NMOS, to draw a current that rises with the input common mode | 167 ns (k = 1), 186 ns (k = 2), 229 ns (k = 4) |
| 3 | a rail driver with a fast local loop around the pass device and about 1.6 nF of decoupling (boglpf_raildrv) | 2.7 ns |

The second attempt made the droop larger, so the input cell is not its main source. The node common modes move with the input step and change the current of every unit and ring downstream. Holding the rail within about 4 mV needs a low rail impedance up to the tuning loop's crossover, which a current-source pass device cannot give.

## 4. Third attempt

The third attempt holds the rail with a fast local loop around the pass device, whose crossover lies at 8 to 20 MHz, and about 1.6 nF of decoupling (boglpf_raildrv). The table below gives the row from `signoff run signoff/boglpf.toml -j 2` (schematic).

| corner | code 0 | code 7 |
|---|---|---|
| typ | 2.7 ns | 1.3 ns |
| slow_cold | 2.9 ns | 28.1 ns |
| fast_hot | 2.5 ns | 1.2 ns |

Five of the six cases meet the 20 ns limit. Slow_cold at code 7 misses by 8 ns. There the rail's impedance below 20 MHz is 7.5 ohm, against the 5 ohm that the rail impedance row asks for.

## 5. With the replica and the extracted core

With the 128-unit replica on the rail, the extracted ladder, 3 nF of decoupling and the rail's 2 mA bleed, the row is met at every corner and code: 3.6 ns at worst, at slow_cold and code 0 (`signoff run signoff/boglpf.toml -j 8`, extracted core). Slow_cold at code 7, 28.1 ns in the third attempt, is now inside the limit. The replica's 2 to 5 mA of rail load is the likely reason, but that was not isolated by a run. The rail's impedance below 20 MHz is 4.85 ohm at worst in the same run.

## 6. At ss with bcs passives, 85 C, 2.97 V

`make corners` (extracted core) missed the row at that crossing, code 7: 269 ns. The other four crossings give 1.3 to 1.6 ns. The output common mode returns within 15 ns and then carries a tail of up to 2.7 mV below its final value, which decays over about 1 us, the time scale of the tuning loop.

Cause, read from the operating point and `signoff sim signoff/crossings.toml zrail --corner ss_bcs_hot --at code=7`: the pass device needs 1.62 V of gate drive for 8.9 mA at this corner, so its gate sits 0.15 V above the sense device's source. The sense device is in triode, the local loop's gain collapses, and the rail's impedance peaks at 13.6 ohm at 1.2 MHz. No fix was tried in this step. A wider pass device would lower the gate drive but load the gate node, which sets the local loop's second pole. The case is row cm_settle_crossing of signoff/crossings.toml and is listed in signoff/pending.

## 7. Attempts at ss with bcs passives, 85 C

Each attempt changed only the rail driver and was judged first at ss with bcs passives, 85 C, 2.97 V, code 7, by `signoff sim signoff/crossings.toml cm --corner ss_bcs_hot --at code=7 -j 1`. Both configurations take the drawn ladder as its extracted netlist and the other blocks as schematics, so every figure in this section is from the extracted core unless it says otherwise. The attempts are listed below.

| attempt | change | cm_settle at ss_bcs_hot, code 7 | rows lost |
|---|---|---|---|
| design at the time | pass device 300u/0.45u, sense device 160u/0.9u | 269 ns | none besides this one |
| 1 | pass device 450u/0.45u | 1.41 ns | local_loop_pm, 46.0 deg at typ, code 7 (`signoff sim signoff/boglpf.toml localloop --corner typ --at code=7 -j 1`) |
| 2 | pass device 450u/0.45u, sense device 80u/0.7u | 1.41 ns | none of the rows checked, once the driver's block bench converges |

The wider pass device needs 1.43 V of gate drive for the same 8.9 mA, so its gate sits 0.35 V above the sense device's source, against a saturation voltage of 0.25 V for the sense device in the second attempt. The sense device stays in saturation, and the rail's impedance below 20 MHz at this corner falls from 13.6 to 4.67 ohm (`signoff sim signoff/crossings.toml zrail --corner ss_bcs_hot --at code=7 -j 1`). The operating points were read from an ngspice run on a copy of the zrail deck that `signoff sim` generated. The reference rises by 12 mV, to 2.38 V, and the series clamp device stays in triode with 17 mV across it.

In the first attempt the pass gate's capacitance grew by half while the local crossover hardly moved (18.1 MHz against 16.7 MHz), and the local margin fell from 55.5 to 46.0 deg. The sizes of the second attempt were chosen by ngspice runs on copies of the generated typ, code 7 localloop deck with the driver's sizes edited. With the 450u pass device, a 7.7 kohm gate load gave 50.8 deg and 4.0 nF of decoupling gave 51.1 deg. The sense device's own capacitance on DRIVE mattered more. With the same pass device, a sense device of 100u/0.9u gave 52.1 deg, 80u/0.9u gave 54.8 deg and 80u/0.7u gave 55.7 deg. A 400u pass device with the old sense device gave 48.7 deg.

The second attempt was then run at the three locked corners, codes 0 and 7, with `signoff sim signoff/boglpf.toml BENCH --corner typ,slow_cold,fast_hot --at code=0,7 -j 1`, where BENCH is localloop, zrail, loop, cm and startup. Power came from `signoff sim signoff/boglpf.toml hd3 --corner typ --at code=7 -j 1`. The worst figures are listed below beside those of the design at the time, as its signoff run recorded them.

| row | limit | design at the time | second attempt | where, second attempt |
|---|---|---|---|---|
| cm_settle | at most 20 ns | 3.6 ns | 3.56 ns | slow_cold, code 0 |
| loop_pm | at least 50 deg | 51.3 deg | 51.4 deg | slow_cold, code 0 |
| local_loop_pm | at least 50 deg | 55.5 deg | 55.7 deg | typ, code 7 |
| rail_z_low | at most 5 ohm | 4.85 ohm | 4.70 ohm | slow_cold, code 0 |
| rail_z_high | at most 20 ohm | 3.58 ohm | 3.52 ohm | typ, code 0 |
| rail_peak | at most 1.3 V | 1.195 V | 1.182 V | slow_cold, code 7 |
| rail_settle | at most 2 us | 0.55 us | 0.55 us | fast_hot, code 7 |
| power | at most 40 mW | 26.35 mW | 26.35 mW | typ, code 7 |

At the crossings, `signoff sim signoff/crossings.toml cm --corner ss_wcs_hot,ff_bcs_cold,ff_bcs_hot_low,ss_bcs_hot,ff_wcs_cold --at code=0,7 -j 1` gave 1.30 to 3.55 ns, the worst at ss_wcs_hot, code 0. The crossing rows on the rail were run at ss_bcs_hot by `signoff sim signoff/crossings.toml startup --corner ss_bcs_hot --at code=1,7 -j 1` and `signoff sim signoff/crossings.toml codestep --corner ss_bcs_hot --at code=0 -j 1`, with the figures below.

| row | limit | design at the time | second attempt |
|---|---|---|---|
| rail_peak_crossing | at most 1.3 V | 1.219 V | 1.240 V |
| rail_settle_crossing | at most 2 us | 1.65 us | 0.67 us |
| step_peak_crossing | at most 1.3 V | 1.219 V | 1.240 V |
| step_settle_crossing | at most 2 us | 0.27 us | 0.24 us |
| rail_peak_code1_crossing | at most 1.3 V | 1.263 V | 1.253 V |

On the driver's block bench (`signoff sim signoff/boglpf.toml raildrv --corner typ,slow_cold,fast_hot -j 1`, schematic), the clamp level's operating point at the 10 mA load did not converge at slow_cold with the second attempt, so clamp_first_rise was not measured. Loads of 9.9 and 10.5 mA converged, at 1.313 and 1.308 V. With the bench's Newton iteration limit raised to 400 (`.option itl1=400`) in a copy of the bench, every load converged, and the row gave 1.353 V at slow_cold against 1.347 V before. The clamp level at slow_cold then lies between 1.31 and 1.34 V over the loads, where it fell to 1.20 V before. The sizes of the design at the time converge with the default limit. At ss with bcs passives, 85 C, the same copy of the bench (`signoff sim signoff/crossings.toml raildrv --corner ss_bcs_hot -j 1`) gave a first rise of 1.380 V and a clamp level of 1.30 to 1.36 V.

The rows at code 1 were run too, by `signoff sim signoff/boglpf.toml startup --corner typ,slow_cold,fast_hot --at code=1 -j 2` and the same command for codestep. They gave 1.187 V for rail_peak_code1, 0.55 us for rail_settle_code1, 1.182 V for step_peak_code1 and 0 us for step_settle_code1, against 1.198 V, 0.56 us, 1.195 V and 0 us before.

The second attempt meets cm_settle_crossing and keeps every row listed above, provided that the driver's block bench gets the higher iteration limit. It was not run through make corners, make mc, make review, the model's bench or the planted faults.

The second attempt went into cells/boglpf_raildrv.spice with the block bench's iteration limit, in a step of its own (section 8).

## 8. Fourth attempt: the second attempt in the cell

The fourth recorded attempt is the second attempt of section 7 as committed in the cell (pass device 450u/0.45u, sense device 80u/0.7u), together with the clamp's new level and its 450u series device (the rail driver's failure note, section 8) and the rail and ground spine of boglpf_core (0.231 ohm from the driver to the ladder's star, 0.127 ohm on to the replica). The ladder is its extracted netlist, the other blocks schematic.

| row | limit | figure | command |
|---|---|---|---|
| cm_settle_crossing | at most 20 ns | 1.39 ns | `signoff sim signoff/crossings.toml cm --corner ss_bcs_hot --samples 0 --at code=7 -j 1` |
| loop_pm | at least 50 deg | 51.6 deg | `signoff sim signoff/boglpf.toml loop --corner slow_cold --samples 0 --at code=0 -j 1` |
| local_loop_pm | at least 50 deg | 64.0 deg | `signoff sim signoff/boglpf.toml localloop --corner slow_cold --samples 0 --at code=7 -j 1` |

At that crossing the rail's impedance below 20 MHz is 4.84 ohm, against 4.67 ohm before the spine (`signoff sim signoff/crossings.toml zrail --corner ss_bcs_hot --samples 0 --at code=7 -j 1`, judged now at the ladder's star), and the series clamp device carries the sense current with 13 mV across it. The other crossings and the rows of section 7 were not run again in this step.

