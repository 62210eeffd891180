# boglpf

boglpf is a third-order Chebyshev gm-C low-pass filter for IHP SG13G2, built from Nauta inverter transconductors. It is the anti-alias filter ahead of the ADC in an optical-link receiver. The cutoff is set by CODE[2:0] to 250 + 50 x CODE MHz, from 250 to 600 MHz.

The inverters of the ladder run from one rail, VRAIL. A master replica of 128 sub-units of the same inverters is compared with a length of rppd resistor, and an error amplifier sets the rail until the replica's transconductance matches the selected tap. The cutoff therefore follows the product of the rppd resistor and the cap_cmim capacitors, and not the MOS process or temperature. The rail itself is held by a fast local loop around an hv PMOS pass device, whose reference is the error amplifier's output, so that load steps from a code change or the input common mode are taken by the local loop and not by the slow replica loop. The two upper code bits switch banks of 5, 7, 9 or 11 sub-units in every transconductor, so the rail stays in a narrow window over all eight codes.

## 1 Block diagram

The tuning loop sits above the signal path.

```
 IREF 20 uA   +-----------------+ sense +------------+ REF  +------------------+
 ------------>| replica, 128    |------>| error amp  |----->| rail driver      |---+ VRAIL
              | sub-units,      | tap   | hv Miller  |      | local loop, EN,  |   |
              | unit mirrors    |------>+------------+      | clamp, 1.5 nF    |   |
              +-----------------+             ^             +------------------+   |
                 |   ^ VRAIL                  |                      ^             |
                 |   +------------------------|----------------------+-------------+
                 | VCM        +---------------+--+       +--------------+          |
                 v            | rppd string,     |<-SEL--| control logic|<-- CODE[2:0], EN
                              | 8 tap gates      |       +------+-------+          |
                              +------------------+              | BANK[2:0]        v
 INP, INN --> [ input cell ] -> node 1 -> [ gyrator ] -> node 2 -> [ gyrator ] -> node 3 --> OUTP, OUTN
 (100 ohm)      ring + R1                   ring                   ring + R2     (200 fF per side)
```

The cells are listed in the table below. Each is one SPICE subcircuit under cells/, with kit devices only, and the control logic is synthesised from rtl/boglpf_ctrl.sv. The ladder core is also drawn (section 3), and every figure of the whole circuit is taken with its extracted netlist in place of the schematic.

| cell | contents |
|---|---|
| boglpf_gm | one transconductor sub-unit (two inverters) with its bank header and footer |
| boglpf_ring | node ring of four inverters, banked like the sub-units |
| boglpf_ladder | the ladder: input cell, two gyrators, three rings, floating cmim in anti-parallel halves; drawn by layout/boglpf_ladder.py |
| boglpf_replica | 128 replica sub-units, five gds-cancelling sub-units, the common-mode reference, and the IREF mirrors built from one hv PMOS unit |
| boglpf_tapsel | 22 uA rppd string (W = 10 um) with one tap for each code, eight tap gates and a matched sense gate |
| boglpf_erramp | two-stage Miller error amplifier in sg13_hv, 480 um2 per side in its input pair, output parked at VSS while disabled |
| boglpf_raildrv | hv PMOS pass device in a local loop with a common-gate hv NMOS sense device, enable gated by IREF, rail discharge, series clamp, 51 pF of cmim and about 1.5 nF of lv MOS decoupling |
| boglpf_ctrl | CODE decoder and bank select, synthesised by Yosys and converted to SPICE by scripts/netlist_to_spice.py |
| boglpf_core, boglpf_top | the blocks connected, with estimated wire loads outside the drawn core |

## 2 Results

The figures below come from `signoff run signoff/boglpf.toml -j 8` with the drawn ladder core extracted and every other block as its schematic (transistors, the control logic as kit cells), at the corners typ, slow_cold and fast_hot. Each figure is the worst over the corners, codes and samples that its row names.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| fc_error | within 20 % | -13.13 % (range -13.13 to +6.89 %) | slow_cold, code 1 | extracted core |
| ripple | at most 2 dB | 1.50 dB | slow_cold, code 7 | extracted core |
| ripple_mismatch | at most 2 dB | 1.57 dB | slow_cold, code 7, sample 4 | extracted core |
| rejection | at least 18 dB | 22.68 dB | fast_hot, code 5 | extracted core |
| hd3 | at most -35 dBc | -42.26 dBc | fast_hot, code 0 | extracted core |
| power | at most 40 mW | 19.91 mW | typ, code 7 | extracted core |
| loop_pm | at least 50 deg | 53.4 deg | slow_cold, code 0 | extracted core |
| rail_settle | at most 2 us | 0.55 us | fast_hot, code 7 | extracted core |
| rail_peak | at most 1.3 V | 1.176 V | slow_cold, code 7 | extracted core |
| rail_level | at most 1.3 V | 1.123 V | slow_cold, code 1 | extracted core |
| job_gain_typ | within 1 dB | -0.37 dB | typ, code 5 | extracted core |
| job_gain | within 3 dB | -0.50 dB | fast_hot, code 5 | extracted core |
| job_discrimination | at least 18 dB | 23.54 dB | fast_hot, code 5 | extracted core |
| cm_settle | at most 20 ns | 3.5 ns | slow_cold, code 0 | extracted core |
| fc_error_tight (stretch) | within 10 % | -13.13 %, missed | slow_cold, code 1 | extracted core |
| hd3_low (stretch) | at most -40 dBc | -42.26 dBc | fast_hot, code 0 | extracted core |

The project's own rows are held to the same kind of limits in the same run.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| rail_peak_code1 | at most 1.3 V | 1.181 V | slow_cold, code 1 | extracted core |
| rail_settle_code1 | at most 2 us | 0.55 us | fast_hot, code 1 | extracted core |
| step_peak_code1 (code 7 to 1) | at most 1.3 V | 1.176 V | slow_cold | extracted core |
| step_settle_code1 (code 7 to 1) | at most 2 us | 0 us (never leaves the band) | every corner | extracted core |
| fc_mismatch (30 samples) | within 20 % | -15.56 % (range -15.56 to +8.83 %) | slow_cold, code 0, sample 10 | extracted core |
| fc_mismatch_3sigma | within 20 % | -16.34 % (range -16.34 to +11.18 %) | slow_cold, code 0 | extracted core |
| rail_z_low, 1 kHz to 20 MHz | at most 5 ohm | 6.44 ohm, unmet (best 4.42 ohm) | slow_cold, code 0 | extracted core |
| rail_z_high, 20 to 200 MHz | at most 20 ohm | 6.41 ohm | typ, code 0 | extracted core |
| local_loop_pm | at least 50 deg | 47.2 deg, unmet (best 56.5 deg) | typ, code 7 | extracted core |
| clamp_first_rise (driver block bench) | at most 1.4 V | 1.363 V | slow_cold | schematic |

The planted fault tests/faults/miller_tenth.patch, a tenth of the amplifier's Miller capacitance, is caught by loop_pm in the same run.

`signoff run signoff/crossings.toml` holds the cases that bind at the crossings of the specification's ranges to the locked limits. In the same session it passed every row: the cutoff at codes 0 and 7 at ss with wcs passives at 85 C and at ff with bcs passives at 0 C, hd3 at code 0 at ff with wcs passives at 0 C, and the start-up and step from code 7 to code 0 at ss with bcs passives at 85 C, 2.97 V, which had peaked at 1.406 V with the first rail driver.

The rows model_fc, model_gain, logic_bench and the five flow rows have no bench yet. They, rail_z_low, local_loop_pm and the parts not built or not run yet are listed with their reasons in signoff/pending, which CI prints. `make corners`, `make mc` and `make review` are built but were not run on the final design, so their figures are not recorded here.

## 3 Layout

The ladder core is drawn by layout/boglpf_ladder.py from the kit's PCells, one tile for each sub-unit and one row of eleven tiles for each unit and ring, with the input and gyrator rows interleaved and the cmim halves in anti-parallel beside their node spines. It measures 181.82 x 146.73 um (26,679 um2). `signoff run signoff/ladder.toml` passes DRC, LVS and its row ladder_fc_error (-13.2 % to +8.6 % over eight codes and three corners, extracted core), and LVS catches the planted fault tests/faults/ladder_cap_node.patch. The extracted wiring is about 230, 220 and 160 fF per side at nodes 1, 2 and 3, and the cmim halves were re-centred on the extracted core. The picture below is made by `make layout-png`.

![ladder core layout](doc/ladder_layout.png)

## 4 Tools

The project needs the sign-off command `signoff`, which is installed on the build machine and is not part of this repository. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in signoff/pending, `signoff run` ends with SIGNOFF OPEN, which is not a sign-off.

The other tools are ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, KLayout with the kit's PCells, Magic and Netgen (used by signoff), Yosys with read_slang, and Python 3 with NumPy, SciPy and pytest, which the Makefile installs into build/venv.

## 5 Commands

The make targets are these.

```
make typ [CODE=k]    # ac and hd3 benches at typ for all eight codes, or code k
make corners         # every corner combination at codes 0 and 7, and each block's shortest bench at the crossings
make mc              # 30 mismatch samples at codes 0 and 7 at four corners, with mean, sigma and worst
make review          # the design review runs, through sweeps/review.toml
make layout          # draw the ladder core into build/layout
make pex             # DRC, LVS and extraction of the core, then the ac and hd3 benches on it
make layout-png      # the layout picture in doc/
make check           # build from source, run the pytest suite, then signoff run on each configuration
```

`make typ` runs `signoff sim` and prints f-3dB, its error against the nominal cutoff, ripple, rejection at twice the cutoff, HD3 and the locked rail for each code, each tagged with the netlist it came from. A CODE outside 0 to 7 stops with an error. CI runs `.ci/run`, which installs what it needs and then runs `make check`.

## 6 CI time

The three configurations took 1,722 s (boglpf), 260 s (crossings) and about 140 s (ladder) of wall time with `-j 8` on this machine's 8 cores, so `make check` takes about 36 minutes, above the 30 minutes aimed at. The 180 mismatch runs of the 30-sample rows take the largest share. The whole of `.ci/run` on a fresh clone was not run after the final merge.
