# Whole-circuit operating point needs gmin stepping

## 1. Symptom

The ac bench finds its operating point only after dynamic gmin stepping, and it does so twice, once for the `op` that reads the locked rail and once for the ac analysis. At typ and code 0 the `op` alone took 799 Newton iterations and 15.9 CPU seconds, of which about 6 s were parsing. The runs in this note are `ngspice -b` on copies of the run deck of `signoff sim signoff/boglpf.toml ac --corner typ --samples 0 --at code=0 -j 1` (and `code=7`), reduced to the `op`, with the ladder core extracted and the other blocks schematic.

## 2. Findings

Nodesets were taken from the solved operating point and left out group by group. The table gives the outcome at typ and code 0.

| nodesets | Newton iterations | gmin stepping |
|---|---|---|
| all 671 named nodes | 14 | no |
| all but the ladder core's nodes | 45 | no |
| all but the replica sub-units' internal nodes | 14 | no |
| all but the control logic's internal nodes | 1235 | yes |
| pins, logic, bias, rail and logic stack nodes, solved values | 63 | no |
| as above, rail set 18 mV high | 1234 | yes |
| as above, rail set 18 mV high, amplifier nodes at solved values | 86 | no |
| as above, bias levels rounded to 3 digits or written against VDD | 1403 | yes |

The control logic holds series stacks whose middle node sits between two devices that are off, so that only leakage defines it. Newton does not converge unless these nodes are set. Every NMOS stack node at VSS and every PMOS stack node at DVDD is enough at codes 0 and 7, whatever their exact level. The reference and mirror bias nodes, the logic outputs, the CODE and EN pins and the rail, with the internal nodes of its decoupling capacitors, are needed as well.

The rail must be set within a few millivolts, because the error amplifier's gain drives its output to a rail when the rail is held off its lock during the fixed iterations. With the amplifier's nodes also set, an 18 mV error is tolerated, but the bias nodes must then hold their solved values to about 1 mV.

## 3. Open

The rail and the bias levels move with process and temperature by far more than this margin, so the set cannot yet be written from the deck's parameters alone. The next step is a set whose loop nodes (rail, sense nodes, amplifier output and pass gate) are mutually consistent at any rail in the window, checked at slow_cold and fast_hot.

## 4. Attempts

Three attempts are recorded. Nodesets on about 14 top-level nodes near the lock, with the Newton limit raised to 300 and then 1000, still ended in gmin stepping. The sets of the table above converge only with solved values. A rail 18 mV off its lock, or bias levels rounded to 3 digits, brings gmin stepping back, so no set written from the deck's parameters holds at every corner. The operating point is therefore left to gmin stepping, and the case is listed in signoff/pending.

## 5. Fix taken

The ac bench and the model's whole-circuit reference read the rail from the ac analysis's own operating point (`.option keepopinfo`, plot op1), so each finds its operating point once. This cut an ac run at ff with wcs passives, 85 C, code 0 from 30.4 to 16.8 CPU seconds (`ngspice -b` on a copy of the run deck of `signoff sim signoff/crossings.toml ac`, extracted core), and gave the same rail to 10 digits.

Every whole-circuit deck but the start-up bench now also sets `.option noopiter`, because the first Newton pass from the nodesets failed in every deck of the fresh-clone run (each log shows dynamic gmin stepping), and skipping it took about 100 iterations off each operating point. The loop benches change their injection with `alter` instead of `alterparam` and `reset`, so the circuit is not rebuilt for the second analysis. `signoff sim signoff/boglpf.toml ac zrail loop localloop cm hd3 startup codestep job model --corner typ --samples 0` (extracted core) then gave the same 87 figures as the fresh-clone run, to four digits, and cut a run of the loop bench from 27.0 to 19.7 CPU seconds, startup from 101 to 67 and codestep from 149 to 61.

In the next fresh-clone run the start-up bench at slow_cold, code 1 found no operating point with noopiter: dynamic and true gmin stepping, source stepping and the transient operating point all failed, although the same deck had converged through the first Newton pass and gmin stepping before. The start-up bench, whose operating point is the disabled circuit with the rail at zero, therefore keeps the first Newton pass.
