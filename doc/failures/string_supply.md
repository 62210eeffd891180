# String current moved with VDD

## 1. Symptom

The tap compliance run at slow_cold, code 0, gave a string current 2.2 % higher at 3.63 V than at 2.97 V, which would move the cutoff between the supply corners.

## 2. Cause

The NMOS that feeds the PMOS reference of the replica mirrors had its drain one PMOS diode below VDD, so its current followed VDD through its output conductance. The string and the sense sources follow that reference, but the sink on the low sense node is mirrored from IREF directly, so their ratio moved.

## 3. Fix

The PB leg got an NMOS cascode, biased two diodes up from a leakage PMOS that needs no start-up. The string current now moves by 1.0 % over the same range (`make review`, DR7, schematic), of which about 0.3 % is the bench reference's own 10 Mohm output resistance.
