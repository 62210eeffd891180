# Cutoff did not scale with the bank count

## 1. Symptom

With the planned five taps (codes 0, 2, 4 and 6 sharing one), the cutoff at typ fell short of 0.975 x f_nom by 2.3 %, 4.7 % and 7 % at codes 2, 4 and 6, while codes 0 and 1 sat on target. The error followed the number of banks on, not the frequency. The run was an ideal-rail sweep of the replica and tap block, with the ladder's ac response at each lock rail (schematic).

## 2. Cause

A sub-unit that its bank turns off is cut at both rails, so the sources of its inverters float. Its gates then load the node with little more than the gate-to-bulk capacitance, while a sub-unit that is on loads it with its full inversion capacitance. The node capacitance therefore rises with every bank that is turned on, and f-3dB grows more slowly than g.

## 3. Fix

Every code has its own tap, placed from closed-loop runs at typ. Short segments then fell below the 0.5 um minimum length of rppd at 4 uA, so the string current was cut to 1 uA and the string lengthened fourfold (43 to 52 kohm). Codes 3 and 5 need taps 70 ohm apart and share one, which costs 0.1 % of cutoff. After the fix the eight codes lie between -2.43 % and -2.58 % at typ (ac bench, `scripts/spicerun.py`, schematic).
