# Logic pins left at mid-supply by the bench fixture

## 1. Symptom

The first whole-circuit operating point settled with the rail at 0.25 V and the pass gate at VDD, and the code pins sat at 0.65 to 0.75 V.

## 2. Cause

The fixture instantiated sg13g2_buf_1 with its ports as input first. The kit's cells list the output first (X A VDD VSS), so each buffer drove its own input source.

## 3. Fix

The four buffers were instantiated output first. The operating point then locked at typ, code 5, with the rail at 1.036 V.
