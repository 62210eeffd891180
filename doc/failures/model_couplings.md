# Model cutoff off by 2 to 3 % without the node couplings

## 1. Symptom

The first model, with each node's own capacitance and no coupling between nodes, put f-3dB 1.7 % to 2.8 % above the transistor reference at typ over the eight codes, the error rising with the code. A second model that placed each unit's gate-drain capacitance between its input and output nodes was 1.8 % low at code 3. Both runs were the model bench at typ (`signoff sim` on a private configuration, extracted ladder core).

## 2. Cause

The ladder's admittance matrix, taken from the node injection runs at code 3, gave the reference's f-3dB within 0.03 % when solved with the 100 ohm source and the ADC load, so the node runs were sound and the model left something out. Between nodes 1 and 2 and between nodes 2 and 3 the matrix holds capacitive terms that are neither the units' gate-drain capacitance alone nor reciprocal. The extracted wiring couples the node tracks, and the gate-drain capacitance of the forward and backward gyrator units partly cancels, because the backward unit is wired with its sides crossed.

## 3. Fix

The model takes the whole per-side capacitance matrix of the input and the three nodes from the injection runs at the lock rail, off-diagonal terms included. Its f-3dB then lies within 0.23 % of the reference at typ at every code.
