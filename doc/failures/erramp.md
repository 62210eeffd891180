# Error amplifier: low phase margin, then phase loss in the loop

## 1. Symptom

The first cut of the error amplifier used one 640u/4u PMOS instance per
side of the input pair and an NMOS mirror load of two 20u/10u devices in
series. At the typical corner the bench gave the figures below.

| Figure          | First cut | Target     |
|-----------------|-----------|------------|
| gain_db         | 106.1     | at least 60 |
| ugf_mhz         | 7.3       | 5 to 15    |
| pm_deg          | 36.6      | at least 60 |
| slew_v_per_us   | 6.5       | at least 5 |

## 2. Cause

The phase margin was lost in the input pair, not at the output. Extra
capacitance of 0.5 pF at either the first-stage output or OUT moved the
margin by only 2 to 4 degrees. A long, wide pair in saturation has a large
gate-to-drain transcapacitance (PSP reports cdg of about 1.3 pF for 640u/4u
at 10 uA), which puts a right-half-plane zero at gm/cdg of about 22 MHz. The
transit frequency of that device is about 5 MHz, below the unity-gain
frequency.

The slow mirror adds a second effect. Its gate node, at several picofarads,
sets a pole-zero doublet near 1 MHz. Above it only half of the pair's
transconductance reaches the output, and during a falling step the mirror
keeps sinking its old current for about 100 ns, which lowers the falling
slew rate.

## 3. Fix

The pair was changed to L=1u with the same 1280 um2 gate area per side, split
into four 320u instances for a common-centroid array. At 10 uA this moves
the zero above 250 MHz and raises gm/ID to about 27. The kit draws its
length mismatch once per instance, so the split also keeps the length term of
the offset small. The mirror load was widened to 80u per device to move the
doublet down, the output device was sized to the mirror's Vgs to remove the
systematic offset, and the Miller capacitor was reduced to 1.7 pF to recover
slew rate. The resulting figures at the three locked corners are given in
the table below.

| Figure          | typ   | slow_cold | fast_hot |
|-----------------|-------|-----------|----------|
| ugf_mhz         | 11.4  | 11.0      | 11.0     |
| pm_deg          | 76.4  | 80.6      | 70.7     |
| slew_v_per_us   | 6.70  | 6.19      | 7.20     |

## 4. Second failure: phase loss in the tuning loop

With 1280 um2 per side the amplifier met its own bench, but the tuning loop
crossed 0 dB near 2 MHz at about -240 degrees at code 7, typical. INP is fed
from the selected tap, which sits behind 43 to 52 kohm of string, and each
input presented about 1.65 pF, so the tap path had a pole near 2 MHz that
the sense path did not. Both amplifier inputs move with the rail, so the
pole acts on the loop as strongly as one in the main path.

The pair was cut to four 10u/2u instances per side (80 um2) and the mirror
to two 10u/4u devices in series. The loop bench then gave a phase margin of
80 degrees at 0.56 MHz (code 7) and 69 degrees at 1.13 MHz (code 0) at the
typical corner (`python3 scripts/spicerun.py benches/loop.cir --corner typ
--param code=7`, schematic). The price is offset. Eight mismatch seeds of the
amplifier bench at typ gave a spread of about 0.8 mV (1 sigma), so 2.4 mV at
3 sigma against the 1 mV target, which is listed as open.

## 5. Third failure: offset against the cutoff budget

The 80 um2 pair left an offset of 0.88 mV at one sigma (30 mismatch
samples of the amplifier bench at typ, schematic), which alone moves the
cutoff by 1.4 % at one sigma against the 62 mV sense. The tap pole that held
the pair small went away when the string current was raised to 22 uA, which
brought the highest tap down to 3.4 kohm.

The pair and the mirror load were then grown together. The table gives the
offset over the same 30 samples of the amplifier bench at typ (schematic),
and the phase margin of the tuning loop at code 0, slow_cold, its worst case
(`signoff sim signoff/boglpf.toml loop --corner slow_cold --at code=0`,
schematic).

| Pair per side | Mirror per side | Cc, Rz           | Offset mean | Offset sigma | Loop margin |
|---------------|-----------------|------------------|-------------|--------------|-------------|
| 80 um2        | 80 um2          | 1.7 pF, 3.4 kohm | 0.15 mV     | 0.88 mV      | 82.2 deg    |
| 320 um2       | 320 um2         | 1.7 pF, 3.4 kohm | 0.15 mV     | 0.43 mV      | not run     |
| 480 um2       | 627 um2         | 1.7 pF, 3.4 kohm | 0.14 mV     | 0.33 mV      | 45.2 deg    |
| 480 um2       | 320 um2         | 2.6 pF, 3.4 kohm | 0.15 mV     | 0.36 mV      | 60.6 deg    |
| 480 um2       | 627 um2         | 2.6 pF, 3.4 kohm | 0.14 mV     | 0.33 mV      | 55.9 deg    |
| 480 um2       | 627 um2         | 2.6 pF, 8 kohm   | 0.14 mV     | 0.33 mV      | 62.7 deg    |

The first row is the earlier amplifier inside the 128-unit replica. Four
times the area left 1.3 mV at three sigma, so the pair went to six times and
the mirror to eight times, for 1.0 mV at three sigma about a mean of
0.14 mV. The larger pair raised the amplifier's transconductance and the
loop's crossover, and the mirror's doublet fell to a few MHz. The Miller
capacitor went to 2.6 pF to bring the crossover back near 1.3 MHz, and the
zero resistor to 8 kohm, which puts a left-half-plane zero near 9 MHz that
recovers the doublet's phase. A 12 kohm resistor gave 68 degrees, but the
amplifier bench then showed a kink in its falling step at slow_cold, so
8 kohm was kept.

The amplifier bench with the final sizes gives the figures below (signoff
sim of benches/block/erramp.cir, schematic, no mismatch).

| Figure              | typ   | slow_cold | fast_hot |
|---------------------|-------|-----------|----------|
| ugf_mhz             | 6.43  | 6.63      | 5.93     |
| pm_deg              | 95.6  | 102.5     | 87.1     |
| slew_v_per_us       | 5.70  | 5.26      | 6.12     |
| slew_rise_v_per_us  | 6.41  | 5.92      | 6.87     |

Over all eight codes the tuning loop's phase margin is then at least
74.7 degrees at typ, 62.7 degrees at slow_cold and 76.0 degrees at fast_hot,
each at code 0, with crossovers from 0.53 to 1.34 MHz
(`signoff sim signoff/boglpf.toml loop --corner typ,slow_cold,fast_hot
--at code=0,1,2,3,4,5,6,7`, schematic, with the rail driver whose pass gate
the amplifier drives directly).
