# Model passband gain off by 0.36 dB at slow_cold

## 1. Symptom

With each node's conductance built from the rings' widths and the sub-unit's g and output conductance, the model's passband gain differed from the transistor reference by +0.29 to +0.36 dB at slow_cold and by -0.23 dB at fast_hot, against 0.03 to 0.06 dB at typ, all 24 runs inside the 0.5 dB limit (model bench, extracted ladder core).

## 2. Cause

The conductance of the termination nodes came out 4.2 % low at slow_cold and 3.5 % high at fast_hot against the real part of the ladder's admittance matrix at the same rail. Scaling a sub-unit inverter by the ring's widths misses the rings' own header and footer drop, which is shared by four inverters, and the narrow devices of ring 2, and these move with the corner.

## 3. Fix

The node runs give each node's conductance as well as its capacitance. The model keeps the width terms as functions of the rail and adds, per node, the residual between the measured conductance and the width terms at the lock rail.
