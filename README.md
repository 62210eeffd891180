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
| fc_error | within 20 % | -13.99 % (range -13.99 to +11.03 %) | slow_cold, code 1 | schematic |
| ripple | at most 2 dB | 1.43 dB | slow_cold, code 7 | schematic |
| ripple_mismatch | at most 2 dB | 1.52 dB | slow_cold, code 7, seed 9 | schematic |
| rejection | at least 18 dB | 21.39 dB | fast_hot, code 1 | schematic |
| hd3 | at most -35 dBc | -41.00 dBc | fast_hot, code 0 | schematic |
| power | at most 40 mW | 9.41 mW | typ, code 7 | schematic |
| loop_pm | at least 50 deg | 57.7 deg | slow_cold, code 0 | schematic |
| rail_settle | at most 2 us | 1.34 us | slow_cold, code 7 | schematic |
| rail_peak | at most 1.3 V | 1.263 V | slow_cold, code 7 | schematic |
| rail_level | at most 1.3 V | 1.123 V | slow_cold, code 1 | schematic |
| job_gain_typ | within 1 dB | -0.37 dB | typ, code 5 | schematic |
| job_gain | within 3 dB | -0.50 dB | fast_hot, code 5 | schematic |
| job_discrimination | at least 18 dB | 22.93 dB | fast_hot, code 5 | schematic |
| cm_settle | at most 20 ns | 434 ns, unmet (best 147 ns at typ, code 0) | fast_hot, code 7 | schematic |
| fc_error_tight (stretch) | within 10 % | -13.99 %, missed | slow_cold, code 1 | schematic |
| hd3_low (stretch) | at most -40 dBc | -41.00 dBc | fast_hot, code 0 | schematic |

The project's own configuration adds five rows from a second review of the plan. They are held to the same limits as the locked rows and were met in the same run.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| rail_peak_code1 | at most 1.3 V | 1.247 V | slow_cold, code 1 | schematic |
| rail_settle_code1 | at most 2 us | 1.31 us | slow_cold, code 1 | schematic |
| step_peak_code1 (code 7 to 1) | at most 1.3 V | 1.266 V | slow_cold | schematic |
| step_settle_code1 (code 7 to 1) | at most 2 us | 0.58 us | fast_hot | schematic |
| fc_mismatch (ten seeds) | within 20 % | +17.50 % (range -17.49 to +17.50 %) | fast_hot, code 7, seed 6 | schematic |

The rows model_fc, model_gain, logic_bench and the five flow rows have no bench yet. They, cm_settle and the parts not built yet are listed with their reasons in signoff/pending, which CI prints. The cm_settle miss comes from the rail. A 100 mV step of the input common mode changes the ladder's load on the rail by about 0.2 mA, the rail falls by about 50 mV, and the tuning loop needs 0.2 to 0.5 us to restore it. Measured against its value 50 ns after the step, with an earlier 60 ns version of the bench, the output settled in 8 to 29 ns, which is the part that the rings control.

## 3 Design review runs

The runs below cover the findings of the design review (doc/design_review.rst). They are made by `make review`, outside CI, on the schematic.

The replica sweep (DR2, DR3) steps VRAIL from 0 to 1.3 V at codes 0 and 7. The table gives the error at the amplifier's input with the rail at zero (positive raises the rail), the number of zero crossings, the lock rail, the sense voltage at lock, and the product g x M x R_tap, where R_tap is the sense voltage over the sum of the two sense currents.

| corner | code | error at 0 V | crossings | lock rail | sense | g x M x R_tap |
|---|---|---|---|---|---|---|
| typ | 0 | +0.367 V | one | 0.982 V | 72.5 mV | 0.964 |
| typ | 7 | +0.378 V | one | 1.032 V | 61.4 mV | 0.965 |
| slow_cold | 0 | +0.431 V | one | 1.073 V | 79.0 mV | 0.966 |
| slow_cold | 7 | +0.443 V | one | 1.117 V | 67.0 mV | 0.968 |
| fast_hot | 0 | +0.289 V | one | 0.884 V | 66.3 mV | 0.959 |
| fast_hot | 7 | +0.299 V | one | 0.947 V | 56.2 mV | 0.960 |

The product sits 3.5 % below one because the shorted replica inverters lock their conductance with gds included. The taps absorb that at typ. Over the corners it moves by 0.9 %, which is the tracking error that reaches the cutoff, and the 0.5 % bound of the review is missed, as listed in signoff/pending.

The rail window (DR4) comes from the same sweep at every code. The least overdrive per device at the trip point, at the lowest code of each bank setting, is 0.102 V (NMOS) at slow_cold and 0.099 V (NMOS) at ff with wcs passives at 0 C, both at code 0, against the 0.10 V bound, which misses by 1 mV at the second corner and is listed. The highest lock rail is 0.953 V at fast_hot and 1.191 V at ss with bcs passives at 85 C, both at code 1, against 1.25 V. The table gives the end codes of each corner.

| corner | code 0 rail | NMOS / PMOS overdrive | code 1 rail | code 7 rail | NMOS / PMOS overdrive at code 7 |
|---|---|---|---|---|---|
| slow_cold | 1.073 V | 0.102 / 0.125 V | 1.121 V | 1.117 V | 0.122 / 0.147 V |
| ff, wcs passives, 0 C | 0.856 V | 0.099 / 0.118 V | 0.901 V | 0.897 V | 0.118 / 0.139 V |
| fast_hot | 0.884 V | 0.161 / 0.182 V | 0.953 V | 0.947 V | 0.190 / 0.214 V |
| ss, bcs passives, 85 C | 1.117 V | 0.169 / 0.197 V | 1.191 V | 1.185 V | 0.200 / 0.231 V |

The node capacitance (DR1, DR10) is measured on each ladder node rebuilt with its loads at the code 7 lock rail and driven by one unit, from g times 1/H at 30 MHz. The MIM halves were sized from this bench at typ. Node 2 is about 60 % device capacitance.

| corner | node | C_side | target | MIM | device and wire | share |
|---|---|---|---|---|---|---|
| typ | 1 | 1.210 pF | 1.21 pF | 0.732 pF | 0.478 pF | 39.5 % |
| typ | 2 | 0.588 pF | 0.59 pF | 0.237 pF | 0.351 pF | 59.7 % |
| typ | 3 | 1.210 pF | 1.21 pF | 0.583 pF | 0.428 pF | 35.3 % |
| slow_cold | 1 | 1.274 pF | 1.21 pF | 0.804 pF | 0.470 pF | 36.9 % |
| slow_cold | 2 | 0.603 pF | 0.59 pF | 0.260 pF | 0.343 pF | 56.8 % |
| slow_cold | 3 | 1.259 pF | 1.21 pF | 0.640 pF | 0.419 pF | 33.3 % |
| fast_hot | 1 | 1.149 pF | 1.21 pF | 0.659 pF | 0.490 pF | 42.6 % |
| fast_hot | 2 | 0.576 pF | 0.59 pF | 0.214 pF | 0.362 pF | 62.9 % |
| fast_hot | 3 | 1.163 pF | 1.21 pF | 0.525 pF | 0.438 pF | 37.7 % |

Node 3 also carries the 200 fF ADC load, which is in C_side but not in the device column.

The tap feed (DR7) at slow_cold, code 0, carries 1.353 uA at 2.97 V and 1.367 uA at 3.63 V. Its current falls 1 % below the 2.97 V value only at 2.44 V, so it has 0.53 V of compliance margin.

The start-up faults (DR8) run the whole circuit at fast_hot, code 7. Every lv device sits between VRAIL, DVDD, the sense nodes and VSS, so the peaks below bound their stress.

| case | rail peak | final rail | SA peak | SB peak | tap peak | VCM peak |
|---|---|---|---|---|---|---|
| IREF at zero, EN at 0.2 us | 0.000 V | 0.000 V | 0.142 V | 0.001 V | 0.002 V | 0.000 V |
| IREF 1 us after EN | 1.034 V | 0.952 V | 0.496 V | 0.450 V | 0.506 V | 0.473 V |
| VDD ramped over 10 us, EN high | 1.072 V | 0.952 V | 0.512 V | 0.470 V | 0.526 V | 0.491 V |

The rail clamp alone, on its block bench (benches/block/raildrv.cir, GATE pulled down by a 50 uA sink), settles the rail at 1.30 to 1.34 V but peaks at 1.53 to 1.71 V on the first rise, which misses its 1.4 V aim and is listed as open.

At the crossings (DR9) the ac bench gives the figures below.

| corner | code | fc error | ripple | rejection |
|---|---|---|---|---|
| ss, wcs passives, 85 C, 2.97 V | 0 | -15.36 % | 1.03 dB | 29.41 dB |
| ss, wcs passives, 85 C, 2.97 V | 7 | -14.97 % | 1.22 dB | 29.44 dB |
| ff, bcs passives, 0 C, 3.63 V | 0 | +12.66 % | 0.99 dB | 21.29 dB |
| ff, bcs passives, 0 C, 3.63 V | 7 | +12.10 % | 1.27 dB | 21.61 dB |

Under mismatch (DR11), ten seeds of the ac bench at codes 0 and 7 give the cutoff spread below. It comes from the amplifier's offset and the replica's trip mismatch against the sense voltage. The same seeds in signoff's row fc_mismatch stay within -17.49 % and +17.50 %.

| corner | code | fc error, lowest | highest | sigma | worst ripple |
|---|---|---|---|---|---|
| typ | 0 | -6.88 % | +1.95 % | 2.94 % | 1.08 dB |
| typ | 7 | -7.40 % | +2.97 % | 3.43 % | 1.35 dB |
| slow_cold | 0 | -17.21 % | -10.53 % | 2.33 % | 1.27 dB |
| slow_cold | 7 | -17.48 % | -9.49 % | 2.70 % | 1.52 dB |
| fast_hot | 0 | +5.24 % | +16.83 % | 3.77 % | 0.99 dB |
| fast_hot | 7 | +4.19 % | +17.50 % | 4.36 % | 1.15 dB |

Start-up at code 1 from EN, and a step from code 7 to code 1 at 3 us, keep the rail at or below 1.267 V at the three corners.

| case | typ | slow_cold | fast_hot |
|---|---|---|---|
| start-up at code 1, rail peak | 1.209 V | 1.247 V | 1.140 V |
| code 7 to 1 at 3 us, rail peak | 1.207 V | 1.266 V | 1.170 V |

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
``` `make review` runs the design review benches of section 3. CI runs `.ci/run`, which installs what it needs and then takes the two steps of `make check` itself: `make test` (build from source and pytest) and `signoff run` on each configuration in signoff/.

## 6 CI time

On a clean clone with an empty HOME, `.ci/run` took 354 s of wall time on this machine's 8 cores, of which the spec check of `signoff run` took 339 s. It ended SIGNOFF OPEN, with every failing item on the pending list. `make review` takes about 8 minutes on the same cores, outside CI.
