# Cutoff beyond 20 % under mismatch (fixed)

## 1. Symptom

Ten mismatch seeds of the ac bench at codes 0 and 7 gave a cutoff spread of 3.3 % to 6.2 % (one sigma) at the three corners, and single seeds reached +21.70 % at fast_hot, code 7, and -19.30 % at slow_cold, code 7 (`make review`, schematic). The corners alone stay within -14.4 % and +11.5 %.

## 2. Cause

The loop locks the replica's sense voltage to the tap, so any offset in the sense appears as a relative error of g, and of the cutoff, of offset over sense. The error amplifier's pair is held to 80 um2 per side, because a larger pair puts the tap's pole into the loop (see the note on the error amplifier), and its offset is about 0.8 mV at one sigma. The replica's two inverter sets add their trip mismatch. Against a 45 mV sense this gives several percent.

## 3. Attempts

The first design used 32 uA in each replica half and 1 uA in the string, for a 45 mV sense. The second raised them to 44 uA and 1.375 uA, for 62 mV, which keeps the excursion of each sense node near 31 mV, within a third of the per-device overdrive at code 0, slow_cold. The taps kept their resistance, because the ratio of the currents is unchanged. Eight seeds at fast_hot, code 7, then gave +4.1 % to +17.7 % against +2.3 % to +21.7 % before (ac bench, `scripts/spicerun.py --seed`, schematic). The row fc_mismatch in the project's configuration holds every sample to 20 %, and ten seeds at codes 0 and 7 at three corners then gave -17.49 % to +17.50 % (`signoff run signoff/boglpf.toml`, schematic), a spread of 2.3 % to 4.4 % at one sigma (`make review`), after the node capacitors were brought to their design values.
