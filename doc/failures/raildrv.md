# boglpf_raildrv design failures

## 1. Clamp

The clamp senses VRAIL on the gate of an hv NMOS (1u/10u) against a 2.7 uA reference and pulls GATE up through a 24u/0.45u hv PMOS. The trip lies between 1.30 V and 1.34 V over the three corners.

The first version drove the pull-up directly from the comparator node. With the gate pulled down by a 50 uA sink, the rail went into a relaxation oscillation with peaks of 2.2 V, because the gate node integrates the sink current and the rail capacitor integrates the pass current. Three changes were made:

- A Miller branch (0.29 pF in series with 100 kohm of rppd) from GATE to the comparator node turns the clamp loop into a PI loop. The fault rail now settles without ripple.
- An absorber holds the idle comparator node 0.3 V to 0.5 V below VDD instead of at VDD, so that the pull-up is close to conduction. It leaves about 0.3 uA in the pull-up at a 1.25 V rail.
- A rate path couples fast rail rises through 96 fF into an 8:1 NMOS mirror on the comparator node.

The sense current could not be raised further. With 4 or 8 times the current, the same Miller branch gave a sustained oscillation, and a larger branch disturbed the normal loop. A stronger rate path shifted the trip or clipped the start-up of the bench loop.

## 2. Remaining failure

The settled rail in the fault meets the 1.4 V limit at every corner, but the transient peak after the sink is switched on does not. The figures below are from benches/block/raildrv.cir. A 2.4 pF capacitor on GATE stands for the error amplifier's Miller capacitor.

| figure | typ | slow_cold | fast_hot |
| --- | --- | --- | --- |
| clamp_rail_v (V) | 1.330 | 1.305 | 1.335 |
| clamp_peak_v, bare gate (V) | 1.64 | 1.61 | 1.67 |
| clamp_peak_amp_v, 2.4 pF on gate (V) | 1.55 | 1.52 | 1.55 |
| clamp_current_ua at 1.25 V (uA) | 0.25 | 0.25 | 0.31 |

On the bare gate the sink slews GATE at about 150 V/us, and a 60 mV drop of GATE raises the rail by 150 mV at a 300 ohm load. The clamp would have to act within about 2 ns to hold 1.4 V. A hard short of GATE to VSS cannot be clamped by a gate pull-up at all.

## 3. Enable at low VDD

In the first version ENH followed VDD up to 1 V during a VDD ramp with IREF absent, because the IDET pull-up conducts only above about 1 V of VDD. A 96 fF capacitor from VDD to IDET and gates skewed towards the disabled state were added. ENH now peaks at 0.43 V while VDD is near 0.55 V, below the hv thresholds, and stays below 4 uV once VDD exceeds 1 V.

## 4. Rate path against start-up

With 96 fF in the rate path, a normal start-up at slow_cold, code 7 crossed the rate threshold when the rail first rose. The pull-up then held GATE against the amplifier while the comparator node recovered at about 1 V/us, and the rail crept 0.1 V above its lock before the loop took it back, so it settled in 2.02 us against the 2 us limit (`signoff run signoff/boglpf.toml`, row rail_settle, schematic). The rate capacitor was cut to 54 fF, which keeps a normal start-up below the rate threshold. Start-up then settled within 1.64 us at slow_cold and typ, codes 0 and 7, with peaks at most 1.27 V (startup bench, schematic). The fault peak of the clamp bench rose to 1.53 to 1.71 V, which stays open.
