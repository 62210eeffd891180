# Cutoff beyond 20 % under mismatch

## 1. Symptom

Ten mismatch seeds of the ac bench at codes 0 and 7 gave a cutoff spread of 3.3 % to 6.2 % (one sigma) at the three corners, and single seeds reached +21.70 % at fast_hot, code 7, and -19.30 % at slow_cold, code 7 (`make review`, schematic). The corners alone stay within -14.4 % and +11.5 %.

## 2. Cause

The loop locks the replica's sense voltage to the tap, so any offset in the sense appears as a relative error of g, and of the cutoff, of offset over sense. The error amplifier's pair is held to 80 um2 per side, because a larger pair puts the tap's pole into the loop (see the note on the error amplifier), and its offset is about 0.8 mV at one sigma. The replica's two inverter sets add their trip mismatch. Against a 45 mV sense this gives several percent.

## 3. Attempts

The first design used 32 uA in each replica half and 1 uA in the string, for a 45 mV sense. The second raised them to 44 uA and 1.375 uA, for 62 mV, which keeps the excursion of each sense node near 31 mV, within a third of the per-device overdrive at code 0, slow_cold. The taps kept their resistance, because the ratio of the currents is unchanged. Eight seeds at fast_hot, code 7, then gave +4.1 % to +17.7 % against +2.3 % to +21.7 % before (ac bench, `scripts/spicerun.py --seed`, schematic). The row fc_mismatch in the project's configuration holds every sample to 20 %, and ten seeds at codes 0 and 7 at three corners then gave -17.49 % to +17.50 % (`signoff run signoff/boglpf.toml`, schematic), a spread of 2.3 % to 4.4 % at one sigma (`make review`), after the node capacitors were brought to their design values.

## 4. Second symptom

The ten-seed row passed only because seeds 1 to 10 happened to stay inside. Thirty seeds of the ac bench at codes 0 and 7 gave a cutoff sigma of 3.9 to 4.3 % at typ, 3.2 to 3.5 % at slow_cold and 4.8 to 5.3 % at fast_hot, and 4 of the 60 samples at fast_hot lay above +20 %, up to +24.5 % (schematic).

## 5. Cause

With 8 replica sub-units the trip mismatch of one inverter, about 4.4 mV at one sigma, left about 2.2 mV between the two sense nodes, and the amplifier added 0.9 mV. Against the 62 mV sense that is about 4 % of cutoff at one sigma. The current ratio that sets g x R came from a 4 um feed and 2 um sources of another mirror family, which added a tracking term of its own.

## 6. Fix

The replica now has 128 sub-units, each its own instance so that each draws its own mismatch, and the sense current was raised from 44 uA to 704 uA to keep the sense voltage. The string current went from 1.375 uA to 22 uA, keeping the ratio of 32, so the string was re-cut at W = 10 um from 53 kohm to 3.4 kohm. Every current in the ratio is a 5.5u/2u PMOS unit (see the note on the string supply). The amplifier's pair went from 80 um2 to 480 um2 per side (see the note on the error amplifier). Five cross-coupled sub-units cancel the gds of the shorted inverters, so the loop locks gm, and the product g x M x R_tap moved from the range 0.959 to 0.968 into 0.995 to 1.005. The taps were then set for 0.975 of the nominal cutoff at typ.

The table gives 30 fixed seeds of the ac bench at codes 0 and 7 (`signoff sim` of benches/ac.cir with `--samples 30`, whole circuit, schematic, loop closed).

| Corner    | Code | Nominal  | Mean     | Sigma  | Lowest   | Highest  | Mean - 3 sigma | Mean + 3 sigma |
|-----------|------|----------|----------|--------|----------|----------|----------------|----------------|
| typ       | 0    | -2.49 %  | -2.39 %  | 1.03 % | -4.60 %  | -0.66 %  | -5.48 %        | +0.70 %        |
| typ       | 7    | -2.50 %  | -2.26 %  | 1.15 % | -4.92 %  | +0.02 %  | -5.71 %        | +1.18 %        |
| slow_cold | 0    | -13.34 % | -13.26 % | 0.87 % | -15.13 % | -11.58 % | -15.88 %       | -10.64 %       |
| slow_cold | 7    | -13.13 % | -12.90 % | 0.98 % | -15.16 % | -11.02 % | -15.85 %       | -9.94 %        |
| fast_hot  | 0    | +9.94 %  | +10.01 % | 1.20 % | +7.44 %  | +12.19 % | +6.41 %        | +13.62 %       |
| fast_hot  | 7    | +9.45 %  | +9.67 %  | 1.32 % | +6.66 %  | +12.36 % | +5.70 %        | +13.63 %       |

The ripple under mismatch stays at or below 1.73 dB (slow_cold, code 7).

## 7. Open

Sample 6 at slow_cold, code 0, finds no operating point. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all fail, after about 8 minutes, so the row has 29 values there. Every other sample needs dynamic gmin stepping too. A nodeset of 1.0 V on the rail in a copy of that deck converged at once to a rail of 1.077 V, in line with the other samples, and a mirror load of the earlier size also converged. The operating point is therefore marginal, not absent, and the deck needs a start that does not depend on the draw.

The excursion of each sense node at code 0, slow_cold, is 41 mV, against a third of the 0.103 V overdrive of the NMOS (34 mV). The lock product there is 1.003, so the chord error that this excursion brings stays inside the product's spread.

## 8. Ends of the corner spread

Over every combination of `make corners` the untrimmed cutoff lay from -18.7 % (ff, wcs passives, 85 C, 3.63 V, code 0) to +13.4 %, so the low end sat nearer its limit. Each code's tap was then centred on the extracted core, so that its lowest and highest nominal cutoff lie equally far from nominal, by factors of 1.020 to 1.029. Codes 3 and 7 share a tap, because their centred taps lie 3 ohm apart, less than the string's shortest segment. `signoff sim signoff/crossings.toml ac --corner ff_wcs_hot,ss_bcs_cold_low --samples 0 --at code=0,1,2,3,4,5,6,7` (extracted core) then gave -16.30 % to -15.68 % at the low end and +15.66 % to +16.37 % at the high end.

The table gives the two ends with 30 fixed seeds at code 0 (`signoff sim signoff/crossings.toml ac --corner ff_wcs_hot --samples 30 --at code=0`, and the same at ss_bcs_cold_low, extracted core).

| Corner          | Nominal  | Mean     | Sigma  | Lowest   | Highest  | Mean - 3 sigma | Mean + 3 sigma |
|-----------------|----------|----------|--------|----------|----------|----------------|----------------|
| ff_wcs_hot      | -16.30 % | -16.35 % | 0.92 % | -18.36 % | -15.10 % | -19.12 %       | -13.59 %       |
| ss_bcs_cold_low | +16.37 % | +16.35 % | 1.58 % | +12.89 % | +18.54 % | +11.60 %       | +21.09 %       |

Every sample lies within 20 %, but the high end's mean plus 3 sigma reaches +21.09 %, because the sigma there, at the least supply and the coldest slow devices, is 1.7 times that of the low end. Centring the two 3-sigma ends instead of the nominal ones would need a window of 1.497:1, which the 1.5:1 of +-20 % only just holds, so the margin would be smaller than the uncertainty of a 30-sample sigma. The miss is listed in signoff/pending. The trim of the next step centres each part on its own.

With the rail and ground spine and the new clamp in boglpf_core, the fresh-clone CI run (`signoff run signoff/crossings.toml` in `.ci/run`, extracted core) gave -16.14 % nominal at ff_wcs_hot, code 0, mean -16.19 % and sigma 0.92 % there (mean less 3 sigma -18.96 %), and mean +16.61 % and sigma 1.59 % at ss_bcs_cold_low, code 0 (mean plus 3 sigma +21.36 %, every sample within +13.14 to +18.79 %).
