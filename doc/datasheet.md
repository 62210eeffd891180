# boglpf datasheet

Third-order Chebyshev gm-C low-pass filter with an R-locked rail, 250 to 600 MHz, IHP SG13G2.

## 1 Description

boglpf is the anti-alias filter ahead of the ADC in a multi-lane optical-link receiver. It is a doubly terminated third-order Chebyshev ladder with 1 dB ripple, built from Nauta inverter transconductors and cap_cmim integrating capacitors. CODE[2:0] sets the cutoff to 250 + 50 x CODE MHz.

The inverters of the ladder run from one rail, VRAIL. A master replica of 96 to 158 sub-units of the same inverters, 128 at the default TRIM, is compared with a length of rppd resistor selected by the code, and a two-stage error amplifier moves the rail until the replica's transconductance matches the tap. The cutoff therefore follows the product of the rppd resistor and the cap_cmim capacitors, and not the MOS process or temperature. An hv PMOS rail driver with its own fast local loop holds the rail against load steps, with the amplifier's output as its reference. The two upper code bits switch banks of 5, 7, 9 or 11 sub-units in every transconductor, so the rail stays in a narrow window over all eight codes. TRIM[4:0] scales the locked transconductance and the cutoff by 0.81 to 1.35 (section 6). Every error in this datasheet is untrimmed, at the default TRIM 15, except where a row says it is trimmed.

The block diagram shows the tuning loop above the signal path.

```
 IREF 20 uA   +-----------------+ sense +------------+ REF  +------------------+
 ------------>| replica, 128    |------>| error amp  |----->| rail driver      |---+ VRAIL
              | sub-units,      | tap   | hv Miller  |      | local loop, EN,  |   |
              | unit mirrors    |------>+------------+      | clamp, 3 nF,     |   |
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

The blocks are listed below. Each is one SPICE subcircuit under cells/ with kit devices only, and the control logic is synthesised from rtl/boglpf_ctrl.sv.

| cell | contents |
|---|---|
| boglpf_ladder | input cell, two gyrators and three rings of banked sub-units, floating cmim halves in anti-parallel; drawn by layout/boglpf_ladder.py |
| boglpf_replica | 96 always-on and 62 trim replica sub-units, five gds-cancelling sub-units, the common-mode reference and the IREF mirrors |
| boglpf_tapsel | 22 uA rppd string with one tap for each code, eight tap gates and a matched sense gate |
| boglpf_erramp | two-stage Miller error amplifier in sg13_hv |
| boglpf_raildrv | hv PMOS pass device in a local loop, enable gated by IREF, rail discharge, series clamp, 51 pF of cmim, about 3.0 nF of lv MOS decoupling and a 2 mA rppd bleed |
| boglpf_ctrl | CODE decoder, bank select and TRIM decoder in sg13g2 kit cells |

## 2 Ports

The top cell boglpf_top has these ports.

| port | direction | level | description |
|---|---|---|---|
| VDD | supply | 3.3 V +-10 % | error amplifier, rail driver, replica sense and bias; the power figures count this supply |
| DVDD | supply | 1.2 V +-10 % | control logic and tap gate drive |
| VSS | ground | 0 V | ground and substrate |
| IREF | input | about 0.9 V | 20 uA reference current into the pin |
| EN | input | DVDD logic | high runs the loop, low parks the driver and discharges VRAIL; hold low for at least 10 us after VDD, DVDD and IREF reach their levels, and do not tie high (section 3) |
| CODE[2:0] | input | DVDD logic | cutoff code, static; a change re-locks the loop |
| TRIM[4:0] | input | DVDD logic | cutoff trim, static; 15 gives the untrimmed cutoff, each step 1.3 to 2.2 % of the cutoff (section 6) |
| INP, INN | input | VCM +- 75 mV | signal, 300 mVppd differential full scale |
| OUTP, OUTN | output | VCM +- 75 mV | to the ADC, which loads each side with 200 fF |
| VCM | output | about VRAIL/2 | the filter's common-mode level, a reference for the driving stage, no DC load |

## 3 Operating conditions

Every figure in this datasheet is taken with the filter driven from a 100 ohm differential source whose common mode follows VCM, and loaded with 200 fF on each output. EN and CODE are driven through kit buffers (sg13g2_buf_1) with 100 ps edges, and IREF comes from a 20 uA source with 10 Mohm in parallel. The corners are these.

| corner | MOS | rppd, cap_cmim | VDD | DVDD | temperature |
|---|---|---|---|---|---|
| typ | tt | typical | 3.3 V | 1.2 V | 27 C |
| slow_cold | ss | wcs | 2.97 V | 1.08 V | 0 C |
| fast_hot | ff | bcs | 3.63 V | 1.32 V | 85 C |

EN must stay low for at least 10 us after VDD, DVDD and IREF have reached their levels, for the rail rows to hold. The rail driver's clamp reference, a node with about 34 pF on it, is charged only by a mirror of IREF, whether EN is high or low, and until it is up the series clamp holds the rail below its lock. With EN tied high or raised sooner, the rail settles later than 2 us after EN and can peak above 1.3 V; no such case was run for this datasheet. EN low leaves the reference charged, so EN taken low and high again on a powered part needs no wait. With VDD, DVDD and IREF ramped together from zero in 1 us and EN raised 10 us after the ramp, at slow_cold, code 7, where the reference charges slowest, the reference stood at 2.26 V when EN rose, and the rail settled to 1 % in 0.47 us after EN and peaked at 1.186 V (`signoff sim -j 1 sweeps/review.toml startup_faults --corner slow_cold --at code=7 --at fault=4 --out build/powerup`, case 4 of the start-up review bench benches/review/startup_faults.cir, extracted core; outside CI).

The crossings of these ranges (ss with wcs passives at 85 C, ff with bcs passives at 0 C, fast_hot at 2.97 V, and the passives against the transistors) are run by signoff/crossings.toml and `make corners`, and are summarised in section 4.3.

Every figure below says where it comes from. "Extracted core" means the drawn ladder core as its extracted netlist, with every other block as its schematic (transistors, and the control logic as kit cells). "Model" means the Verilog-A model of section 9.

## 4 Electrical characteristics

### 4.1 Specification rows

The locked rows of the specification are given below with the worst figure over the corners, codes and samples that each row names. They come from `signoff run signoff/boglpf.toml`, run by `.ci/run` on a fresh clone of the design (README, section 6).

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| fc_error | within 20 % | -10.39 % (range -10.39 to +9.68 %) | slow_cold, code 1 | extracted core |
| ripple | at most 2 dB | 1.51 dB | slow_cold, code 7 | extracted core |
| ripple_mismatch (10 samples) | at most 2 dB | 1.68 dB | slow_cold, code 7, sample 9 | extracted core |
| rejection at 2 x fc | at least 18 dB | 21.80 dB | fast_hot, code 1 | extracted core |
| hd3, 300 mVppd at fc/5 | at most -35 dBc | -42.49 dBc | fast_hot, code 0 | extracted core |
| power, code 7 | at most 40 mW | 27.08 mW | typ, code 7 | extracted core |
| loop_pm | at least 50 deg | 52.7 deg | slow_cold, code 0 | extracted core |
| rail_settle | at most 2 us | 0.56 us | fast_hot, code 7 | extracted core |
| rail_peak | at most 1.3 V | 1.186 V | slow_cold, code 7 | extracted core |
| rail_level | at most 1.3 V | 1.132 V | slow_cold, code 1 | extracted core |
| job_gain_typ | within 1 dB | -0.35 dB | typ, code 5 | extracted core |
| job_gain | within 3 dB | -0.49 dB | fast_hot, code 5 | extracted core |
| job_discrimination | at least 18 dB | 22.91 dB | fast_hot, code 5 | extracted core |
| cm_settle | at most 20 ns | 3.5 ns | slow_cold, code 0 | extracted core |
| fc_error_tight (stretch) | within 10 % | -10.39 %, missed (8 of 24 cases outside) | slow_cold, code 1 | extracted core |
| hd3_low (stretch) | at most -40 dBc | -42.49 dBc | fast_hot, code 0 | extracted core |
| model_fc | within 5 % | -0.97 % (range -0.97 to +0.71 %) | slow_cold, code 0 | model against the whole circuit with the extracted core |
| model_gain | within 0.5 dB | +0.056 dB (range +0.004 to +0.056 dB) | fast_hot, code 0 | model against the whole circuit with the extracted core |
| logic_bench | 0 failures | 0 failures of 184,363 checks, on each of the RTL and the Yosys gate netlist | once, no analog corner | Icarus |
| flow_violations | none | 0 | once | routed control logic |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 4.365 ns, 4.214 ns | kit's slow corner, 5 % derate | routed control logic |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 5.340 ns, 4.088 ns | kit's fast corner, 5 % derate | routed control logic |

The stretch row fc_error_tight is out of reach without a trim, because the passive corners alone move the cutoff by -17 % and +22 %.

### 4.2 Project rows

The project holds its own rows, from the review of the plan, to the same kind of limits in the same run.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| rail_peak_code1 | at most 1.3 V | 1.193 V | slow_cold, code 1 | extracted core |
| rail_settle_code1 | at most 2 us | 0.57 us | fast_hot, code 1 | extracted core |
| step_peak_code1 (code 7 to 1) | at most 1.3 V | 1.186 V | slow_cold | extracted core |
| step_settle_code1 (code 7 to 1) | at most 2 us | 0.0002 us, the rail leaves the band for 0.2 ns | fast_hot | extracted core |
| fc_mismatch (30 samples) | within 20 % | +12.29 % (range -12.11 to +12.29 %) | fast_hot, code 7, sample 8 | extracted core |
| fc_mismatch_3sigma | within 20 % | -13.21 % (range -13.21 to +13.09 %) | slow_cold, code 7 | extracted core |
| rail_z_low, 1 kHz to 20 MHz, at the ladder's star | at most 5 ohm | 4.82 ohm | slow_cold, code 0 | extracted core |
| rail_z_high, 20 to 200 MHz, at the ladder's star | at most 20 ohm | 3.46 ohm | typ, code 0 | extracted core |
| local_loop_pm | at least 50 deg | 59.0 deg | typ, code 7 | extracted core |
| clamp_first_rise | at most 1.4 V | 1.393 V | fast_hot | schematic, driver block bench (`signoff sim signoff/boglpf.toml raildrv --corner typ,slow_cold,fast_hot`) |

### 4.3 Crossings

`signoff run signoff/crossings.toml` holds the crossings of the specification's ranges and both ends of the cutoff's spread over every corner combination to the locked limits. Every row is met there except fc_mismatch_highest_3sigma, which is listed as pending. The cases that bind are below (fresh-clone run, README section 6).

| figure | limit | worst figure | where | source |
|---|---|---|---|---|
| f-3dB error, lowest combination | within 20 % | -16.15 % | ff, wcs, 85 C, 3.63 V, code 0 | extracted core |
| f-3dB error, 30 samples, lowest combination | within 20 % | -17.65 %, mean less 3 sigma -18.64 % | ff, wcs, 85 C, 3.63 V, code 0 | extracted core |
| f-3dB error, 30 samples, highest combination | within 20 % | +19.25 %, mean plus 3 sigma +20.04 %, unmet | ss, bcs, 0 C, 2.97 V, code 0 | extracted core |
| rail peak, start-up at code 1 and step to 6 | at most 1.3 V | 1.261 V | ss, bcs, 85 C, 2.97 V | extracted core |
| rail settling | at most 2 us | 0.70 us | ss, bcs, 85 C, 2.97 V, code 7 | extracted core |
| cm_settle_crossing | at most 20 ns | 1.35 ns | ss, bcs, 85 C, 2.97 V, code 7 | extracted core |

Each code's tap is centred so that the lowest and highest nominal cutoff over every combination lie equally far from nominal. The mismatch sigma at the highest combination is 1.29 %, 1.8 times that at the lowest, so its mean plus 3 sigma misses by 0.04 % untrimmed. The cutoff trim (README, section 2.1) centres each part.

### 4.4 Response and power at each code

The response at every code at typ on the extracted core is shown below (`datasheet_response.png`, from the response run of section 11).

![response at all eight codes, typ](datasheet_response.png)

The table gives the figures of each code at typ. The response columns and the rail come from the response run, and HD3 and power from the typ run, both of section 11, on the extracted core. Power is the mean drawn from VDD with the full-scale 300 mVppd tone at fc/5 applied.

| code | nominal MHz | f-3dB MHz | error % | ripple dB | rejection dB | rail V | HD3 dBc | power mW |
|---|---|---|---|---|---|---|---|---|
| 0 | 250 | 247.8 | -0.87 | 1.05 | 25.13 | 0.991 | -48.6 | 19.28 |
| 1 | 300 | 297.3 | -0.91 | 1.08 | 25.19 | 1.047 | -49.9 | 22.64 |
| 2 | 350 | 347.1 | -0.83 | 1.13 | 25.17 | 0.998 | -48.5 | 20.98 |
| 3 | 400 | 397.2 | -0.71 | 1.15 | 25.17 | 1.040 | -49.7 | 23.80 |
| 4 | 450 | 446.3 | -0.82 | 1.21 | 25.21 | 1.005 | -48.5 | 22.80 |
| 5 | 500 | 495.2 | -0.97 | 1.22 | 25.28 | 1.038 | -49.4 | 25.25 |
| 6 | 550 | 545.5 | -0.82 | 1.28 | 25.25 | 1.012 | -48.5 | 24.74 |
| 7 | 600 | 595.4 | -0.77 | 1.30 | 25.26 | 1.040 | -49.3 | 27.07 |

The power rises with the number of sub-units that the banks switch on, from 19.3 mW at code 0 to 27.1 mW at code 7, against the 40 mW of the power row. Within one bank setting the odd code draws more, because its rail is higher.

The cutoff error at every code and the three corners is shown below (`datasheet_cutoff_error.png`, response run), with the limits of 20 %.

![cutoff error against code and corner](datasheet_cutoff_error.png)

The table gives the same figures.

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| typ | -0.87 | -0.91 | -0.83 | -0.71 | -0.82 | -0.97 | -0.82 | -0.77 |
| slow_cold | -10.18 | -10.39 | -10.16 | -10.16 | -10.11 | -10.30 | -10.04 | -10.06 |
| fast_hot | +9.41 | +9.54 | +9.40 | +9.67 | +9.34 | +9.23 | +9.22 | +9.32 |

### 4.5 Noise

Integrated output noise is an estimate from .noise at typ on the extracted core, with the tuning loop closed (benches/noise.cir, noise bench of the typ run in section 11). The output is the differential voltage OUTP - OUTN, and the spectrum is integrated from a millionth of the nominal cutoff to the nominal cutoff (250 Hz to 250 MHz at code 0, 600 Hz to 600 MHz at code 7). Noise above the cutoff is not counted. The dynamic range is the 300 mVppd full-scale sine (106 mV rms) over that noise. The figures include the thermal noise of the 100 ohm source.

| figure | code 0 | code 7 |
|---|---|---|
| band | 250 Hz to 250 MHz | 600 Hz to 600 MHz |
| output noise, uV rms | 224.5 | 214.5 |
| dynamic range at 300 mVppd, dB | 53.5 | 53.9 |
| lv MOS, uV | 223.6 | 212.2 |
| of which channel thermal (idid), uV | 183.5 | 182.4 |
| of which induced gate (igig), uV | 93.4 | 89.9 |
| of which flicker, uV | 86.6 | 59.8 |
| hv MOS, uV | 0.025 | 0.013 |
| rppd, uV | 0.018 | 0.010 |
| 100 ohm source, uV | 19.3 | 30.5 |
| other bench elements, uV | 0.147 | 0.220 |
| ladder core, uV | 223.6 | 212.2 |
| replica, uV | 1.13 | 1.53 |
| tap string, amplifier, driver, logic, uV | 0.007, 0.028, 0.007, 0.051 | 0.004, 0.015, 0.005, 0.083 |

The terms of every device are taken from ngspice's own integrated totals of the same run and grouped by device type and by block. Their powers add up to the total within 1 %, which the bench's post script (boglpf_meas/noise.py) checks, together with its own integral of the spectrum against ngspice's total. The PSP MOS devices of the ladder make almost all the noise, through their channel thermal (idid), induced gate (igig) and flicker terms. Flicker noise is a large share at code 0 because the band starts at 250 Hz, so a band that starts higher gives less. The rppd resistors make noise too (the r3_cmc body thermal and end resistance terms), but they reach the output only through the rail, which the tuning loop and the rail driver hold, so their share is small. The hv devices of the amplifier and driver reach it the same way. In ngspice 45 the summary line of each device of the kit's compiled (OSDI) models does not match the sum of its named terms, so only the named terms are summed. The output noise density is shown below (`datasheet_noise.png`, typ run).

![output noise density, codes 0 and 7](datasheet_noise.png)

## 5 Tuning loop

The replica loop sets the rail's DC level, with its crossover at 1.4 to 1.7 MHz at typ (table below). Its loop gain is found by a voltage and a current injection at the rail driver's reference, with the loop closed for DC (loop bench). The rail driver's local loop holds the rail against the load steps of a code change or an input common-mode step.

![tuning loop gain, codes 0 and 7, typ](datasheet_loop_gain.png)

The loop gain above is from the loop bench of the typ run (`datasheet_loop_gain.png`). The start-up below (`datasheet_startup.png`, startup bench of the typ run) begins with EN at 0.2 us and the rail at zero, and the code steps to the other end code at 3 us. Every start-up figure of this datasheet, in sections 4.1 to 4.3 and here, begins with VDD, DVDD and IREF already at their levels and the clamp's reference charged, since the bench starts from its operating point; section 3 gives the wait after power-up that this needs. The common-mode step below (`datasheet_cm_step.png`, cm bench of the typ run) is a 100 mV step of the input common mode at 10 ns, with the 2 mV band of cm_settle.

![rail start-up and code step, typ](datasheet_startup.png)

![output common mode after a 100 mV input common-mode step, typ](datasheet_cm_step.png)

The table gives the figures of those runs, at typ on the extracted core.

| code | loop PM deg | crossover MHz | rail settle us | rail peak V | cm settle ns |
|---|---|---|---|---|---|
| 0 | 67.6 | 1.74 | 0.40 | 1.041 | 3.11 |
| 7 | 71.6 | 1.36 | 0.45 | 1.077 | 1.45 |

The worst figures over the corners are those of sections 4.1 and 4.2.

## 6 Cutoff trim

TRIM[4:0] sets how many of the replica's 158 sub-units the loop locks, M = 158 - 2 x TRIM. The loop sets each sub-unit's transconductance to 1/(M x R_tap), so the cutoff at every code scales by about 128/M, and the default code 15 (M = 128) gives the untrimmed cutoff. TRIM[1:0] switch binary banks of 2 and 4 sub-units and TRIM[4:2] seven thermometer segments of 8, so no step changes more than 14 sub-units. A trimmed-off sub-unit is cut at both rails.

The model's cutoff against TRIM at typ, code 3, is shown below with the ratio 128/M (`datasheet_model_fc_trim.png`, `make model-records`).

![model cutoff against TRIM, typ, code 3](datasheet_model_fc_trim.png)

The table gives the range and step of that record.

| figure | value |
|---|---|
| cutoff at TRIM 0 against TRIM 15 | 0.806 |
| cutoff at TRIM 31 against TRIM 15 | 1.347 |
| least step | 1.32 % (TRIM 0 to 1) |
| greatest step | 2.17 % (TRIM 30 to 31) |

### 6.1 Trimming

A receiver trims once, at code 3, and keeps the TRIM code at every CODE. It measures the cutoff error e at the default code, and predicts the replica count that cancels it, M = 128 x (1 + e), which gives the TRIM code (158 - M)/2. It measures once more at the nearest code and steps one code at a time toward the nominal cutoff while the error falls. The trim bench (boglpf_meas/trim_bench.py) makes this search in 9 or 10 runs of the whole circuit and then runs codes 0 to 7 at the code found. The table gives the result at the three corners (trim run of section 11, extracted core).

| corner | untrimmed, code 3, % | TRIM | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | highest rail V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | -0.71 | 15 | -0.87 | -0.91 | -0.83 | -0.71 | -0.82 | -0.97 | -0.82 | -0.77 | 1.047 |
| slow_cold | -10.16 | 21 | -0.52 | -0.76 | -0.57 | -0.58 | -0.59 | -0.83 | -0.59 | -0.63 | 1.163 |
| fast_hot | +9.67 | 9 | -0.41 | -0.26 | -0.32 | -0.06 | -0.31 | -0.39 | -0.34 | -0.23 | 0.926 |

The columns 0 to 7 are the trimmed f-3dB error in % at each code. Under mismatch, 30 samples each trimmed on its own lie within -1.45 to +1.12 % at typ (TRIM 14 to 17) and within -1.67 to +1.18 % at ff with wcs passives, 85 C, 3.63 V (TRIM 24 to 26), with the rail at most 1.054 V (`make mc`, README section 2). At the five crossings of `make corners` the trimmed error lies within -0.73 to +0.47 %, with the rail at most 1.176 V.

The trim rows of the signoff runs are given below, from the fresh-clone run of the README, section 6 (extracted core).

| row | limit | worst figure | where |
|---|---|---|---|
| trim_error | within 3 % | -0.97 % | typ, code 5 |
| trim_error_mismatch (5 samples) | within 3 % | -1.10 % (range -1.10 to +0.64 %) | typ, sample 3 |
| trim_rail | at most 1.3 V | 1.163 V | slow_cold, code 1 |
| trim_monotonic, least rise of the rail per TRIM step | above 0 mV | 3.23 mV | slow_cold, code 3 |
| loop_pm_trim | at least 50 deg | 50.8 deg | slow_cold, code 0, TRIM 0 |
| trim_top_peak, TRIM 31 then 15 at 3 us | at most 1.4 V | 1.346 V | ss, bcs, 85 C, 2.97 V, code 1 |
| trim_top_settle | at most 2 us | 1.06 us | ss, bcs, 85 C, 2.97 V, code 1 |

No search picks a high TRIM code where the cutoff is already high, but every code is safe. At ss with bcs passives, 85 C, TRIM 31 asks for a rail above the clamp, which holds it at 1.34 V until TRIM returns to the default, and the loop then locks again.

### 6.2 Drift after a trim

A trim fixes the cutoff at one temperature. The model, trimmed at 25 C at typ, gives the drift below at each code (`make model-records`).

| code | at 0 C, % | at 85 C, % |
|---|---|---|
| 0 | +0.56 | -1.80 |
| 1 | +0.58 | -1.83 |
| 2 | +0.56 | -1.77 |
| 3 | +0.58 | -1.78 |
| 4 | +0.56 | -1.74 |
| 5 | +0.55 | -1.76 |
| 6 | +0.55 | -1.74 |
| 7 | +0.54 | -1.76 |

In the model, a part trimmed at 25 C and used from 0 to 85 C keeps its cutoff within -1.83 to +0.58 % of its trimmed value, as in section 9, where the same record is given untrimmed. The whole circuit was not run for this drift, so that range is the model's alone. The cause of the slope was not separated by a run.

## 7 Mismatch

The cutoff's spread under device mismatch is set by the trip offset of the replica and the error amplifier's offset against the 56 to 68 mV sense. The replica's 128 sub-units and the amplifier's 480 um2 input pair were sized for a cutoff sigma of 2 % at most. The histogram below is from 30 fixed-seed samples of the ac bench at typ, codes 0 and 7 (`datasheet_mismatch.png`, mismatch run of section 11, extracted core).

![cutoff error under mismatch, typ](datasheet_mismatch.png)

The table gives its statistics.

| code | samples | mean % | sigma % | least % | greatest % |
|---|---|---|---|---|---|
| 0 | 30 | -1.24 | 0.98 | -2.92 | +1.02 |
| 7 | 30 | -1.11 | 1.13 | -3.14 | +1.53 |

Both ends of the cutoff's spread over every corner combination run with 30 fixed seeds in signoff/crossings.toml (section 4.3). At ff with wcs passives, 85 C and 3.63 V, code 0, the mean is -16.46 % with a sigma of 0.73 %, and at ss with bcs passives, 0 C and 2.97 V, code 0, the mean is +16.18 % with a sigma of 1.29 %, so mean plus 3 sigma there reaches +20.04 % untrimmed and is listed as pending. Trimmed on its own at code 3, every sample lies within 3 % at every code (section 6.1).

## 8 Layout and area

Every analog block is drawn by its own script in layout/ from the kit's PCells, and passes DRC and LVS in its own configuration, where its locked row is met on the extracted block (README, section 3). The ladder core is extracted in the rows of section 4. The four tuning blocks are drawn and extracted in their own configurations, but stay schematic in the whole filter's rows, for the reasons that the README gives. The pictures below are made by `make layout-png`.

![ladder core layout](ladder_layout.png)

![replica layout](replica_layout.png)

![tap string layout](tapsel_layout.png)

![error amplifier layout](erramp_layout.png)

![rail driver layout](raildrv_layout.png)

The area of every block is given below, from `scripts/area.py` (run by `make datasheet-area`), measured from its drawn layout, and for the control logic from the die on which the flow places and routes it. The device columns are W x L summed over each block's cell. The macro's area is the sum, 522,874 um2, before any top-level wiring.

| block | contents | MOS W x L, um2 | rppd W x L, um2 | cmim W x L, um2 | area, um2 | source |
|---|---|---|---|---|---|---|
| boglpf_ladder | ladder core | 441 | 0 | 394 | 26,679 | layout, 181.82 x 146.73 um |
| boglpf_replica | replica, 158 sub-units of which 96 to 158 are on, sense sources, string feed and IREF mirrors | 5,248 | 0 | 0 | 75,010 | layout, 169.59 x 442.30 um |
| boglpf_tapsel | rppd string, tap gates and matched gate | 12 | 1,241 | 0 | 12,551 | layout, 98.40 x 127.56 um |
| boglpf_erramp | error amplifier | 2,349 | 31 | 1,764 | 8,277 | layout, 149.40 x 55.40 um |
| boglpf_raildrv | rail driver, clamp and rail decoupling | 244,873 | 1,506 | 45,114 | 390,357 | layout, 1066.55 x 366.00 um |
| boglpf_ctrl | control logic, 79 kit cells | - | - | - | 10,000 | routed die, 100.00 x 100.00 um |
| total | | | | | 522,874 | sum of 6 layouts and 0 estimates |

The rail driver is three quarters of the macro, because its 3.0 nF of lv MOS decoupling sets its footprint and the rail's cmim sit above it. The control logic's 79 kit cells take 655 um2 of its 100 x 100 um die.

## 9 Model

The Verilog-A model (model/boglpf.va, compiled by `make model` with OpenVAF) describes the ladder and the tuning loop by their equations. Each transconductor is its number of sub-units (5, 7, 9 or 11 by code) times a sub-unit inverter's transconductance g and output conductance go, each a cubic in VRAIL. The input cell has its own sub-unit fit, the rings are their width ratios times the same inverter, and a residual conductance per node covers what the widths leave out. The nodes carry the full per-side capacitance matrix of the input and the three nodes, couplings included. The loop is an integrator that moves VRAIL until M times g meets the selected tap's target, where M = 158 - 2 x TRIM is the replica's count (128 at the default). The model is continuous-time only.

Its parameters come from block runs that the bench named model makes at the same corner and code as its comparison: a sweep of the sub-unit and of the input sub-unit over VRAIL, a sweep of the replica and tap string for the lock rail, and current injection into the ladder's nodes at the lock rail for the capacitance matrix and node conductances. The fitting code is boglpf_meas/fit.py. The same run simulates the whole circuit with its loop closed as the reference, with the ladder core extracted and every other block as its schematic, and the rows model_fc and model_gain of section 4.1 hold the two to each other at every corner and code.

The records below are too long for CI and come from the model alone (`make model-records`, scripts/model_records.py, fitted at each point). All are at the typ corner (tt, 3.3 V, typical passives). The record of the cutoff against TRIM is in section 6. The first fits and runs the model at every code from 0 to 85 C in 5 C steps. Its cutoff error runs from -0.19 % (code 3, 0 C) to -2.81 % (code 5, 85 C) and falls by 2.3 to 2.4 % over the range at every code. The cause of that slope was not separated by a run.

![model cutoff error against temperature, every code, typ](datasheet_model_fc_temperature.png)

The second steps the code between every pair of codes at 27 C and gives the time until the rail stays within 1 % of its final value. The longest is 0.28 us (code 0 to 1), and the rail never rises above its final value. Note that the model's loop crossover is set to 1 MHz and not fitted, against the 1.4 to 1.7 MHz that the loop bench gives at typ (section 5), so this record shows which steps move the rail and by how much, and its times are an estimate. A step inside one bank setting (code 0 to 2, for example) does not leave the 1 % band.

![model rail settling for every pair of codes, typ](datasheet_model_settle.png)

## 10 Planted faults

Each planted fault is a patch that signoff applies to a copy of the project, and a check that must catch it. The table gives each fault and its catcher.

| fault | slip | caught by | result |
|---|---|---|---|
| tests/faults/miller_tenth.patch | error amplifier with a tenth of its Miller capacitance | rail_z_low | caught in `signoff run signoff/boglpf.toml`, 5.66 to 42.04 ohm in all six cases, worst at slow_cold, code 7 |
| tests/faults/ladder_cap_node.patch | lower half of C2 drawn with its bottom plate on node 1p | LVS of the ladder core | caught in `signoff run signoff/ladder.toml` |
| tests/faults/gyrator_one_unit.patch | backward gyrator half x21 built from half-width sub-units, in the schematic and the layout script, so half its transconductance | model_fc | caught in `signoff run signoff/boglpf.toml`, +15.54 to +16.25 % at all 24 corners and codes |
| tests/faults/decoder_swap.patch | SEL[5] and SEL[6] swapped in the RTL | logic_bench | caught in `signoff run signoff/boglpf.toml`, 18,432 failed checks |
| tests/faults/trim_swap.patch | TRIM[2] and TRIM[3] swapped in the RTL | trim_monotonic | caught in `signoff run signoff/boglpf.toml`, least step -43.5 to -62.6 mV at the three corners |

## 11 Runs behind this datasheet

The curves and tables of sections 4.4 to 9 come from `make datasheet`, which runs the steps below with `signoff sim` on sweeps/datasheet.toml, each run one ngspice thread, with the ladder core extracted. Each step writes its own folder under build/datasheet. The target was run in the working tree as `make datasheet DATASHEET_JOBS=3 JOBS=3` beside `make mc JOBS=5`, eight simulations on the 8 cores. Its model records stopped first on a clash of two bench names in the configuration that scripts/model_records.py writes, and on a column check in scripts/datasheet_plots.py, so `make model-records JOBS=3` and `make datasheet-plots DATASHEET_MODEL="--model build/model"` were run again once both were mended, without running the other simulations again. Without the two variables the target runs two simulations at a time.

The table gives each step of that run, its runs and its time.

| step | command | runs | wall time | CPU time |
|---|---|---|---|---|
| typ run | `signoff sim -j 3 sweeps/datasheet.toml hd3 loop startup cm noise --corner typ --out build/datasheet/typ` | hd3 at codes 0 to 7, loop, startup, cm and noise at codes 0 and 7 | 466 s | 1,276 s |
| response run | `signoff sim -j 3 sweeps/datasheet.toml ac --corner typ,slow_cold,fast_hot --samples 0 --out build/datasheet/response` | ac at codes 0 to 7 at three corners | 147 s | 368 s |
| mismatch run | `signoff sim -j 3 sweeps/datasheet.toml ac --corner typ --at code=0,7 --samples 30 --out build/datasheet/mismatch` | ac at codes 0 and 7, nominal and 30 samples each | 330 s | 936 s |
| trim run | `signoff sim -j 3 sweeps/datasheet.toml trim --corner typ,slow_cold,fast_hot --samples 0 --out build/datasheet/trim` | one search at code 3 and codes 0 to 7 at the code found, at three corners | 163 s | 444 s |
| model records | `make model-records JOBS=3` (scripts/model_records.py) | the model's block runs and the model at 144 points of code and temperature, 32 TRIM codes and 56 code steps | 1,108 s | 2,892 s |
| area, layout picture and curves | `make datasheet-area layout-png`, `make datasheet-plots DATASHEET_MODEL="--model build/model"` | none | under 30 s | under 30 s |

The power-up run of section 3 is one run of the start-up review bench, outside `make datasheet` and CI, with the command given there (220 s of CPU time).

scripts/datasheet_plots.py draws every datasheet_*.png in doc/ from those folders and writes the tables of sections 4.4 to 7 to build/datasheet/tables.md. The PNG files are generated and committed with their generator, and are not edited by hand. The tables of sections 4.1 to 4.3 are from the signoff runs named there.
