# Ripple at slow_cold and the gain lost to its fix

## 1. Symptom

The first signoff run on the schematic gave a ripple of 1.98 dB at slow_cold, code 7, and 2.09 dB under mismatch against the 2 dB limit. The excess phase of the inverters raises the Q of the ladder most where they are slowest and the cutoff is highest.

## 2. First fix and its failure

The terminations were damped by about 10 % (ring kd from 1.80 and 1.87 to 1.90 and 1.97). Ripple fell to 1.50 dB, but the passband gain fell with the terminations, to -0.93 dB at 1 MHz, and job_gain_typ failed at -1.27 dB against -1 dB (`signoff run signoff/boglpf.toml`, schematic).

## 3. Fix

The input cell was widened by the same factor (scale = 1.11 on its sub-units), so that its transconductance matches the damped terminations and the gain at 1 MHz is -0.04 dB at typ, code 5. Its devices have the length of every other sub-unit, so the ratio tracks over corners. The next signoff run gave job_gain_typ of -0.39 dB and a worst ripple of 1.59 dB under mismatch.
