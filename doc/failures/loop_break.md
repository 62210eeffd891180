# Loop gain measured at the wrong break point

## 1. Symptom

The first loop bench broke the loop between the matched sense gate and the amplifier's inverting input. It gave a loop gain whose phase started at -180 degrees, which reads as positive feedback, although the loop locked in its operating point.

## 2. Cause

The trip point of the replica rises with the rail by about half of its change, so both amplifier inputs move with the rail. The sense input alone moves the wrong way (a higher rail raises it), and the tap input, which moves more, makes the loop negative. A break at one input measures only part of the loop.

## 3. Fix

The loop is broken between the amplifier's output and the pass gate, which carries all of the loop. The gate's capacitive load and the amplifier's output impedance are of the same order near 100 MHz, so a voltage injection alone gave a false second crossing there. The bench now makes a voltage and a current injection at that point and combines them, which removes the error of the impedance ratio (`boglpf_meas.loop.combined_loop_gain`, tested against a known loop in tests/test_loop.py).
