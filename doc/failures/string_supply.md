# String current moved with VDD

## 1. Symptom

The tap compliance run at slow_cold, code 0, gave a string current 2.2 % higher at 3.63 V than at 2.97 V, which would move the cutoff between the supply corners.

## 2. Cause

The NMOS that feeds the PMOS reference of the replica mirrors had its drain one PMOS diode below VDD, so its current followed VDD through its output conductance. The string and the sense sources follow that reference, but the sink on the low sense node is mirrored from IREF directly, so their ratio moved.

## 3. Fix

The PB leg got an NMOS cascode, biased two diodes up from a leakage PMOS that needs no start-up. The string current now moves by 1.0 % over the same range (`make review`, DR7, schematic), of which about 0.3 % is the bench reference's own 10 Mohm output resistance.

## 4. Second cause: two mirror families in the ratio

The cascode left a second path. The sink on the low sense node was still an
NMOS mirror of IREF, while the sense source and the string feed were PMOS
mirrors, and the feed was a 4 um device against 2 um sources. Their ratio then
moved with process, temperature and drain voltage, which the taps cannot
absorb.

## 5. Fix

Every current in the ratio now comes from one hv PMOS unit of 5.5u/2u at
5.5 uA, all on the same PB and PC lines. The string feed is 4 units, the
source on the high sense node 128 units, and the sink on the low sense node
is 33 units folded through an NMOS mirror of one unit size at 1:4, which
sinks 132 units (the sense current and the string current that enters the
node). A drift of the PMOS reference then moves every term together.

The NMOS fold leaves its diode at about 0.9 V against 0.4 to 0.5 V on the
sense node, so the sink runs below its unit count. The table gives the sink
current against 132 units of the sense source, and the ratio of the sense
source to the string feed, at the lock rail (replica sweep, codes 0 and 7,
schematic).

| Corner                  | Sink, code 0 | Sink, code 7 | Source to feed |
|-------------------------|--------------|--------------|----------------|
| typ                     | 0.970        | 0.973        | 32.00          |
| slow_cold               | 0.972        | 0.974        | 32.00          |
| fast_hot                | 0.967        | 0.972        | 32.00          |
| ff, wcs passives, 0 C   | 0.963        | 0.966        | 32.00          |
| ss, bcs passives, 85 C  | 0.977        | 0.980        | 32.00          |

The taps absorb the typical value. The spread of 1.7 % moves g by about
half of that, so the fold still leaves a tracking term of about +-0.4 % in
the cutoff. Longer NMOS units in the fold would cut it further.

At slow_cold, code 0, with the rail held at its lock of 1.075 V, the string
feed carries 22.16 uA at 2.97 V and 22.41 uA at 3.63 V. Its current falls
1 % below the 2.97 V value only at 2.47 V, which leaves 0.50 V of compliance
margin (benches/review/tap_compliance.cir through `signoff sim`, schematic).
