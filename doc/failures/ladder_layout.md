# Wiring capacitance of the first ladder layout

## 1. Symptom

The first drawn ladder core passed DRC and LVS, but the extracted core gave a cutoff 27 % to 44 % low over the eight codes and three corners (`signoff run signoff/ladder.toml`, extracted, with the capacitors still sized for the 15 fF wire estimate). Magic found about 350 fF on each side of nodes 1 and 2, of which about 130 fF was coupling between the two sides of the node. Coupling between the sides counts twice, so node 2, whose 0.59 pF is already about 60 % device capacitance, had more wiring than its whole budget for the MIM.

## 2. Cause

All twelve lines of a row (four node lines, six bank lines and two rails for the tied gates) ran on Metal3 in the gap between the nmos and the pmos, at a 0.6 um pitch. That gap made every gate and drain on a node about 10 um long, and the two sides of each node ran 0.32 um apart. The input and gyrator rows, which are 80 um long, were aligned on the left with the 140 um ring rows, so their node lines ran a further 60 um to the node spines.

## 3. Fix

The bank lines moved to Metal4 over the footers and headers that they drive, the dummy devices tie their gates to their own rail columns, and only the four node lines cross the gap, at a 1 um pitch. The gap between the nmos and pmos fell from 8.8 um to 5.7 um. The rows are aligned on the right, next to the node spines, and each node spine spans only its own rows. The extracted wiring then came to about 230, 220 and 160 fF per side at nodes 1, 2 and 3, coupling counted twice.

The capacitors were re-centred on the extracted core at code 7, typ. Three runs with each capacitor half 10 fF larger gave the sensitivity of the cutoff, ripple and rejection, and the halves were set to 149, 20 and 130 fF (9.925, 3.56 and 9.265 um square). The extracted core then gave 585.5 MHz, a ripple of 1.29 dB and a rejection of 25.73 dB at code 7, typ (`signoff sim signoff/boglpf.toml ac --corner typ --at code=7 --samples 0`, extracted core), against 585.2 MHz, 1.30 dB and 25.66 dB from the same bench on the schematic with the grid-rounded widths and the wire estimate, before the ladder was drawn. Over the eight codes and three corners the extracted core gave a cutoff error from -13.2 % to +8.6 %, a ripple of at most 1.50 dB and a rejection of at least 22.2 dB (`signoff sim signoff/boglpf.toml ac hd3 -j 2 --samples 0`).

The ladder's schematic, with these capacitors and no wire estimate, now gives 739 MHz at code 7, typ (`--schematic`), so only the extracted core stands for the ladder in simulation.
