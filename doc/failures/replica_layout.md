# First replica layout

## 1. Symptom

The first drawing of the replica matched its schematic at once (1031 devices and 367 nets after netgen merged the parallel unit devices), but the kit's DRC deck failed on seven rules (`signoff run signoff/replica.toml --only drc,lvs`). The unit mirrors gave 190 TGO.e and 361 pSD.b errors, and the via stacks to the TopMetal2 spines gave TV1.a, TV2.a and off-grid TopVia1, TopMetal1 and TopVia2 shapes. Once the spines were fed through via arrays, the same run found 2273 V4.b1 errors and one TM1.b error.

The first ac run on the drawn replica, with the ladder core as its schematic, gave a cutoff error of +30.35 % at code 0, typ (325.9 MHz), against a limit of +-20 %, and the run at code 7 did not find its operating point after 19 CPU minutes, with gmin and source stepping both failed, so it was stopped (`signoff sim signoff/replica.toml ac --corner typ --samples 0 -j 2 --out build/signoff/replica-typ`, replica extracted, ladder schematic).

## 2. Cause

Each one-finger hv PCell draws its own ThickGateOx and pSD. At a 0.6 um gap between the units' Activ, the nmosHV oxide margins leave 0.06 um between neighbours and the pmosHV pSD margins 0.24 um, against minimum spaces of 0.86 and 0.31 um. Via centres taken as the middle of two bands fell off the 5 nm grid. Via4 arrays of more than three rows and columns need 0.29 um between vias in one direction (V4.b1), and the SA force link on TopMetal1 ran 0.9 um below the VSS pad of the bottom dummy row.

The ladder core's schematic carries none of its extracted wiring capacitance, so it runs about 30 % fast, as the note on the first ladder layout records. The row's limits assume the ladder as drawn.

## 3. Fix

Each device row now gets one ThickGateOx region and, for pmos, one pSD region over all its units, every drawn coordinate is snapped to 5 nm, the Via4 arrays use a 0.5 um pitch across the band, and the array sits 4 um higher. DRC then found no errors and LVS matched both the replica and the ladder core.

The configuration lists the ladder core as a second cell with its layout, so that it enters extracted as in every other configuration, and the other blocks stay schematic. The runs below then met the row, each with the replica and the ladder core extracted. The first was made on a drawing without the wide supply tracks of the mirror rows and the Metal3 to Metal4 stitching of the node bands, the second on the committed drawing.

| run | corner | code 0 | code 7 |
|---|---|---|---|
| `signoff sim signoff/replica.toml ac --corner typ --samples 0 -j 2 --out build/signoff/replica-typ` | typ | -0.89 % (247.78 MHz) | -0.77 % (595.36 MHz) |
| `signoff run signoff/replica.toml -j 2` | typ | -0.89 % | -0.77 % |
| | slow_cold | -10.18 % | -10.06 % |
| | fast_hot | +9.41 % | +9.32 % |

The same run passed DRC, LVS, the lock and the planted fault, which LVS caught as one lv nmos and one lv pmos drain moved from SA to SB.

## 4. Open item

Three of the six ac runs (typ at both codes, fast_hot at code 0) find no operating point by gmin or source stepping with the replica extracted, and reach it only through ngspice's transient fallback. The locked rail at typ agrees with the run on the schematic replica within 10 uV (0.99088 V at code 0), so the point is the right one, but such a run takes 170 to 230 CPU seconds against about 13 for the schematic replica.

## 5. The replica in the whole filter

The transient fallback of section 4 also holds in the whole filter's configurations. Five attempts were made at typ, code 0, each one `signoff sim` of the ac bench with the replica and the ladder core extracted and a copy of benches/ac.cir changed as listed. Every one failed dynamic gmin, true gmin and source stepping where it ran them, and reached the same point (0.99088 V) by the transient fallback.

| attempt | change to the deck | CPU-seconds |
|---|---|---|
| 1 | nodesets on SA (0.50 V), SB (0.42 V) and VCM (0.46 V), the values of the schematic replica's run | 207 |
| 2 | gminsteps=100 | 206 |
| 3 | gminsteps=0 and srcsteps=50, source stepping alone | stopped in the transient fallback |
| 4 | the nodesets of attempt 1 and Newton first, without noopiter | 226 |
| 5 | rshunt of 1e10 and of 1e8 ohm at every node | 161 and 154 |

The same run with the replica as its schematic takes about 16 CPU-seconds. The cause was not found: the extracted replica has no node without a DC path, and its 367 nets are about as many as the schematic's. The replica therefore stays schematic in signoff/boglpf.toml and signoff/crossings.toml and is extracted only in signoff/replica.toml, whose six runs carry the cost, and the item is listed as replica_whole_filter in signoff/pending.

## 6. TopVia2 past the end of the VRAIL spine

Cause: the top dummy row's ntap strip lies near the row's upper edge, so its VRAIL tap pad on TopMetal1 reaches 1.62 um above the array, where the TopMetal2 spines ended. The top row of that pad's TopVia2, three vias, lay wholly outside TopMetal2, against TV2.d (TopMetal2 enclosure of TopVia2, 0.5 um). The kit's KLayout deck reports no TV2.d error for a via with no TopMetal2 around it at all: its topvia2 table, run alone on that drawing with run_drc.py, passed.

Fix: each spine now runs up to its highest tap pad, so the VRAIL spine ends at the pad's top edge and encloses those vias by 0.61 um. The cell's outline is unchanged (169.59 x 442.30 um), and `signoff run signoff/replica.toml --only drc,lvs,pex` passed DRC and LVS on the new drawing.
