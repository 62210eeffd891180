# boglpf

boglpf is a third-order Chebyshev gm-C low-pass filter for IHP SG13G2, built from Nauta inverter transconductors. It is the anti-alias filter ahead of the ADC in an optical-link receiver. The cutoff is set by CODE[2:0] to 250 + 50 x CODE MHz, from 250 to 600 MHz.

The inverters of the ladder run from one rail, VRAIL. A master replica of the same inverters is compared with a length of rppd resistor, and an error amplifier drives VRAIL through an hv PMOS until the replica's transconductance matches the selected tap. The cutoff therefore follows the product of the rppd resistor and the cap_cmim capacitors, and not the MOS process or temperature. The two upper code bits switch banks of 5, 7, 9 or 11 sub-units in every transconductor, so the rail stays in a narrow window over all eight codes.

## 1 Block diagram

The tuning loop sits above the signal path.

```
 IREF 20 uA   +-----------------+ sense +------------+ gate +---------------+
 ------------>| replica, mirrors|------>| error amp  |----->| rail driver   |---+ VRAIL
              | symmetric sense | tap   | hv Miller  |      | EN, clamp,    |   |
              +-----------------+------>+------------+      | decoupling    |   |
                 |   ^ VRAIL            ^                   +---------------+   |
                 |   +------------------|-----------------------^---------------+
                 | VCM        +---------+--------+       +------+-------+       |
                 v            | rppd string,     |<-SEL--| control logic|<-- CODE[2:0], EN
                              | 8 tap gates      |       +------+-------+       |
                              +------------------+              | BANK[2:0]     v
 INP, INN --> [ input cell ] -> node 1 -> [ gyrator ] -> node 2 -> [ gyrator ] -> node 3 --> OUTP, OUTN
 (100 ohm)      ring + R1                   ring                   ring + R2     (200 fF per side)
```

The cells are listed in the table below. Each is one SPICE subcircuit under cells/, with kit devices only, and the control logic is synthesised from rtl/boglpf_ctrl.sv.

| cell | contents |
|---|---|
| boglpf_gm | one transconductor sub-unit (two inverters) with its bank header and footer |
| boglpf_ring | node ring of four inverters, banked like the sub-units |
| boglpf_ladder | the ladder: input cell, two gyrators, three rings, floating cmim in anti-parallel halves |
| boglpf_replica | eight replica sub-units, the common-mode reference and the IREF mirrors |
| boglpf_tapsel | 1.375 uA rppd string with one tap for each code, eight tap gates and a matched sense gate |
| boglpf_erramp | two-stage Miller error amplifier in sg13_hv |
| boglpf_raildrv | hv PMOS pass device, enable gated by IREF, gate pull-ups, rail discharge, clamp, 51 pF decoupling |
| boglpf_ctrl | CODE decoder and bank select, synthesised by Yosys and converted to SPICE by scripts/netlist_to_spice.py |
| boglpf_core, boglpf_top | the blocks connected, with estimated wire loads |

## 2 Results

The figures below come from `signoff run signoff/boglpf.toml` on the schematic: the whole circuit as transistors, the control logic as kit cells, with estimated wire loads, at the corners typ, slow_cold and fast_hot. Each figure is the worst over the corners and codes that its row names. None is from a model or an extracted layout, because neither exists yet.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| fc_error | within 20 % | -14.05 % (range -14.05 to +11.11 %) | slow_cold, code 1 | schematic |
| ripple | at most 2 dB | 1.50 dB | slow_cold, code 7 | schematic |
| ripple_mismatch | at most 2 dB | 1.60 dB | slow_cold, code 7, seed 9 | schematic |
| rejection | at least 18 dB | 21.50 dB | fast_hot, code 1 | schematic |
| hd3 | at most -35 dBc | -41.20 dBc | fast_hot, code 0 | schematic |
| power | at most 40 mW | 9.67 mW | typ, code 7 | schematic |
| loop_pm | at least 50 deg | 58.8 deg | slow_cold, code 0 | schematic |
| rail_settle | at most 2 us | 1.38 us | slow_cold, code 7 | schematic |
| rail_peak | at most 1.3 V | 1.270 V | slow_cold, code 7 | schematic |
| rail_level | at most 1.3 V | 1.128 V | slow_cold, code 1 | schematic |
| job_gain_typ | within 1 dB | -0.39 dB | typ, code 5 | schematic |
| job_gain | within 3 dB | -0.52 dB | fast_hot, code 5 | schematic |
| job_discrimination | at least 18 dB | 22.98 dB | fast_hot, code 5 | schematic |
| cm_settle | at most 20 ns | 447 ns, unmet (best 152 ns at typ, code 0) | fast_hot, code 7 | schematic |
| fc_error_tight (stretch) | within 10 % | -14.05 %, missed | slow_cold, code 1 | schematic |
| hd3_low (stretch) | at most -40 dBc | -41.20 dBc | fast_hot, code 0 | schematic |

The project's own configuration adds five rows from a second review of the plan. They are held to the same limits as the locked rows and were met in the same run.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| rail_peak_code1 | at most 1.3 V | 1.247 V | slow_cold, code 1 | schematic |
| rail_settle_code1 | at most 2 us | 1.35 us | slow_cold, code 1 | schematic |
| step_peak_code1 (code 7 to 1) | at most 1.3 V | 1.273 V | slow_cold | schematic |
| step_settle_code1 (code 7 to 1) | at most 2 us | 0.61 us | fast_hot | schematic |
| fc_mismatch (ten seeds) | within 20 % | +17.75 % (range -17.64 to +17.75 %) | fast_hot, code 7, seed 6 | schematic |

The rows model_fc, model_gain, logic_bench and the five flow rows have no bench yet. They, cm_settle and the parts not built yet are listed with their reasons in signoff/pending, which CI prints. The cm_settle miss comes from the rail. A 100 mV step of the input common mode changes the ladder's load on the rail by about 0.2 mA, the rail falls by about 50 mV, and the tuning loop needs 0.2 to 0.5 us to restore it. Measured against its value 50 ns after the step, with an earlier 60 ns version of the bench, the output settled in 8 to 29 ns, which is the part that the rings control.

## 3 Design review runs

The runs below cover the findings of the design review (doc/design_review.rst). They are made by `make review`, outside CI, on the schematic.

The replica sweep (DR2, DR3) steps VRAIL from 0 to 1.3 V at codes 0 and 7. The table gives the error at the amplifier's input with the rail at zero (positive raises the rail), the number of zero crossings, the lock rail, and the product g x M x R_tap, where R_tap is the sense voltage over the sum of the two sense currents.

| corner | code | error at 0 V | crossings | lock rail | g x M x R_tap |
|---|---|---|---|---|---|
| typ | 0 | +0.369 V | one | 0.987 V | 0.964 |
| typ | 7 | +0.379 V | one | 1.038 V | 0.965 |
| slow_cold | 0 | +0.432 V | one | 1.078 V | 0.967 |
| slow_cold | 7 | +0.444 V | one | 1.122 V | 0.968 |
| fast_hot | 0 | +0.291 V | one | 0.891 V | 0.959 |
| fast_hot | 7 | +0.300 V | one | 0.955 V | 0.960 |

The product sits 3.5 % below one because the shorted replica inverters lock their conductance with gds included. The taps absorb that at typ. Over the corners it moves by 0.9 %, which is the tracking error that reaches the cutoff, and the 0.5 % bound of the review is missed, as listed in signoff/pending.

The one-unit integrator (DR1, DR10) rebuilds node 1 with its loads at the code 7 lock rail. Its gain-bandwidth product against g/(2 pi x 1.21 pF) and the share of the node that is not MIM are given below.

| corner | g per unit | GBW | C_side | MIM share | device and wire | GBW against g/(2 pi 1.21 pF) |
|---|---|---|---|---|---|---|
| typ | 1.929 mS | 253.9 MHz | 1.209 pF | 0.777 pF | 0.432 pF | 1.001 |
| slow_cold | 1.764 mS | 219.6 MHz | 1.279 pF | 0.854 pF | 0.424 pF | 0.946 |
| fast_hot | 2.116 mS | 294.8 MHz | 1.143 pF | 0.701 pF | 0.442 pF | 1.059 |

The tap feed (DR7) at slow_cold, code 0, carries 1.353 uA at 2.97 V and 1.367 uA at 3.63 V. Its current falls 1 % below the 2.97 V value only at 2.44 V, so it has 0.53 V of compliance margin.

The start-up faults (DR8) run the whole circuit at fast_hot, code 7. Every lv device sits between VRAIL, DVDD, the sense nodes and VSS, so the peaks below bound their stress.

| case | rail peak | final rail | SA peak | SB peak | tap peak | VCM peak |
|---|---|---|---|---|---|---|
| IREF at zero, EN at 0.2 us | 0.000 V | 0.000 V | 0.142 V | 0.001 V | 0.002 V | 0.000 V |
| IREF 1 us after EN | 1.038 V | 0.959 V | 0.498 V | 0.452 V | 0.507 V | 0.475 V |
| VDD ramped over 10 us, EN high | 1.083 V | 0.959 V | 0.517 V | 0.475 V | 0.531 V | 0.496 V |

The rail clamp alone, on its block bench (benches/block/raildrv.cir, GATE pulled down by a 50 uA sink), settles the rail at 1.30 to 1.34 V but peaks at 1.53 to 1.71 V on the first rise, which misses its 1.4 V aim and is listed as open.

At the crossings (DR9) the ac bench gives the figures below.

| corner | code | fc error | ripple | rejection |
|---|---|---|---|---|
| ss, wcs passives, 85 C, 2.97 V | 0 | -15.41 % | 1.03 dB | 29.61 dB |
| ss, wcs passives, 85 C, 2.97 V | 7 | -15.06 % | 1.28 dB | 29.63 dB |
| ff, bcs passives, 0 C, 3.63 V | 0 | +12.75 % | 1.05 dB | 21.40 dB |
| ff, bcs passives, 0 C, 3.63 V | 7 | +12.17 % | 1.33 dB | 21.72 dB |

Under mismatch (DR11), ten seeds of the ac bench at codes 0 and 7 give the cutoff spread below. It comes from the amplifier's offset and the replica's trip mismatch against the 62 mV sense. The same seeds in signoff's row fc_mismatch stay within -17.64 % and +17.75 %.

| corner | code | fc error, lowest | highest | sigma | worst ripple |
|---|---|---|---|---|---|
| typ | 0 | -6.97 % | +2.08 % | 3.00 % | 1.16 dB |
| typ | 7 | -7.51 % | +3.09 % | 3.50 % | 1.41 dB |
| slow_cold | 0 | -17.34 % | -10.48 % | 2.38 % | 1.35 dB |
| slow_cold | 7 | -17.64 % | -9.47 % | 2.75 % | 1.60 dB |
| fast_hot | 0 | +5.21 % | +17.07 % | 3.85 % | 0.97 dB |
| fast_hot | 7 | +4.14 % | +17.75 % | 4.45 % | 1.13 dB |

Start-up at code 1 from EN, and a step from code 7 to code 1 at 3 us, keep the rail at or below 1.274 V at the three corners.

| case | typ | slow_cold | fast_hot |
|---|---|---|---|
| start-up at code 1, rail peak | 1.213 V | 1.248 V | 1.144 V |
| code 7 to 1 at 3 us, rail peak | 1.216 V | 1.273 V | 1.180 V |

The loop at all eight codes with the matched gate in place (DR5, DR6) is the loop_pm row of section 2.

## 4 Tools

The project needs the sign-off command `signoff`, which is installed on the build machine and is not part of this repository. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in signoff/pending, `signoff run` ends with SIGNOFF OPEN, which is not a sign-off.

The other tools are ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Yosys with read_slang, and Python 3 with NumPy, SciPy and pytest, which the Makefile installs into build/venv.

## 5 Commands

The two commands are these.

```
make typ [CODE=k]    # ac and hd3 benches at typ for all eight codes, or code k
make check           # build from source, run the pytest suite, then signoff run on each configuration
```

`make typ` prints f-3dB, its error against the nominal cutoff, ripple, rejection at twice the cutoff, HD3 and the locked rail for each code, each tagged as schematic. A CODE outside 0 to 7 stops with an error. For example, `make typ CODE=5` printed this line (schematic, whole circuit at typ).

```
code  f_nom MHz  f-3dB MHz  error %  ripple dB  rej 2fc dB  HD3 dBc  VRAIL V  source
   5        500      487.2    -2.56       1.27       25.79    -45.7   1.0374  schematic
``` `make review` runs the design review benches of section 3. CI runs `.ci/run`, which installs what it needs and calls `make check`.

## 6 CI time

On a clean clone with an empty HOME, `.ci/run` took 327 s of wall time on this machine's 8 cores, of which `signoff run` took 314 s. It ended SIGNOFF OPEN, with every failing item on the pending list. `make review` takes about 8 minutes on the same cores, outside CI.
