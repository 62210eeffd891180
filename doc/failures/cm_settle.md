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
