# Pulsed charge through zero error

The pulsed pump and DAC deck (`benches/pumpdac.sp` with `fnpll/pulsed.py`) is the one deck from which every bench takes the pump's charge against phase error. This note shows that its curve runs straight through zero error, and why a second deck once said otherwise.

## Failure

Two pulsed decks of the same pump disagreed at tt. The peaking bench's own deck (`benches/pump_pulsed.sp`, since removed) ran errors of ±200 and ±400 ps, two consecutive cycles at each, with out held at 0.9 V and the DAC at code 0. Its fit gave +5.5 fC at zero error at pump code 9 and a line of 78.5 µA up and 135.0 µA down through it. The short plan of the pulsed pump and DAC deck, which the jitter budget and the logic bench use, gave 108.4 and 110.7 µA with −0.7 fC at zero. If the first were right, the charge would bend by several femtocoulombs within 200 ps of zero, which would fold the modulator's noise into the loop's band and raise the fractional spur.

## Cause

The peaking bench's deck ran at ngspice's default `reltol` (1e-3). The pulsed pump and DAC deck runs at 1e-4. To separate the tolerance from the decks' other differences (time steps, probe, enable drivers, clear), the peaking deck's own error sequence was run on both decks at both tolerances. The fits below all use the peaking bench's old fit (each side a line through the in-phase cycles and the cycles of 100 ps or more of its sign), at tt with out at 0.9 V, on the schematic.

| Deck | reltol | Code 9: up, down (µA), charge at zero (fC) | Code 15: up, down (µA), charge at zero (fC) | Largest difference of two cycles at the same planned error (fC) | CPU (s) |
|---|---|---|---|---|---|
| peaking deck | default | 78.5, 135.0, +5.52 | 151.8, 190.9, −2.78 | 9.94 | 140 |
| peaking deck | 1e-4 | 107.0, 110.8, −1.29 | 168.0, 176.0, −4.56 | 0.40 | 297 |
| pulsed pump and DAC deck | default | 99.3, 118.5, −2.36 | 139.0, 209.3, +3.00 | 10.86 | 105 |
| pulsed pump and DAC deck | 1e-4 | 107.0, 110.8, −1.30 | 169.4, 174.9, −5.09 | 0.74 | 245 |

The first line is the peaking bench's own run (`signoff sim signoff/pll.toml model_peaking --corner tt` on the tree before the change, whose CPU includes the filter's AC sweep). The other three come from scratch scripts (not part of the repository) that filled the two decks through `fnpll.bench.fill_deck` with the header and netlist of that run, changed only the tolerance, and ran ngspice on them. The CPU times are each run's own.

At 1e-4 the two decks agree within 0.1 µA at code 9 and within 1.4 µA at code 15, and both lie within 1 % in slope and 1 fC at zero of the dense sweep below. At the default tolerance both decks go wrong, so the tolerance alone explains the disagreement. Two successive cycles at the same error then differ by up to 10.9 fC, and the divider edges land up to 17 ps from their plan against 3 ps at 1e-4. Cycle by cycle, the difference between two such cycles builds up within about 0.5 ns after the DAC window closes (2.5 to 3 ns after the ref_pfd edge). During the window the 16-unit source and the enabled units each carry about 580 fC, so a small error in where the step lands at the window's edges leaves several femtocoulombs of that charge unbalanced. The peaking deck's two in-phase cycles happened to take +6.5 and +4.5 fC, and its fit pivoted both sides about them. The earlier note on the pulsed deck's tolerance (Pulsed pump and DAC bench, Method) had seen the same effect.

The order of the errors does not matter. On the pulsed pump and DAC deck at 1e-4, each pair of equal errors in the peaking deck's sequence gave charges within 0.74 fC, and that difference is what their measured errors, up to 4 ps apart, account for.

## Fix

Every consumer now takes its pump from the pulsed pump and DAC deck at `reltol=1e-4` through `fnpll/pulsed.py`, and the peaking bench's deck and its fit are gone. The peaking bench runs the short plan at pump codes 9 and 15 with out at 0.9 V, as the logic bench does, and sweeps the filter with its own AC deck (`benches/filter_ac.sp`). The short plan now carries more steps near zero, so that the interpolated curve that the budgets use follows the measured one (see the note Short pulsed plan).

## Curve through zero

The pumpdac bench now sweeps the phase error densely at pump codes 9 and 15 with out held at 0.5, 0.9 and 1.3 V: every 10 ps within ±100 ps, then ±150, ±200, ±300, ±500, ±700 and ±1000 ps (see the note Pulsed pump and DAC bench). The tables come from `signoff sim signoff/pll.toml pumpdac --corner tt` on the schematic. Each step landed within 6 ps of its planned error at tt, and the tables give the planned error.

Charge (fC) against planned error (ps) at tt:

| out, code | −100 | −50 | −20 | −10 | 0 | +10 | +20 | +50 | +100 |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 V, 9 | −14.83 | −9.48 | −5.98 | −4.93 | −3.57 | −2.59 | −1.66 | +1.63 | +6.63 |
| 0.5 V, 15 | −25.18 | −16.40 | −10.85 | −9.05 | −7.24 | −5.64 | −4.11 | +1.20 | +8.76 |
| 0.9 V, 9 | −13.14 | −7.22 | −3.56 | −2.54 | −1.33 | −0.47 | +0.82 | +4.22 | +9.33 |
| 0.9 V, 15 | −23.03 | −13.80 | −8.27 | −6.36 | −4.16 | −2.90 | −1.19 | +4.17 | +12.15 |
| 1.3 V, 9 | −12.56 | −6.77 | −3.07 | −2.15 | −1.01 | +0.00 | +1.51 | +4.59 | +9.72 |
| 1.3 V, 15 | −21.98 | −13.02 | −7.65 | −5.81 | −3.30 | −1.91 | −0.53 | +4.26 | +13.15 |

Chord slope from the zero-error charge, over (code + 1) × 10 µA, at tt:

| out, code | −1000 | −100 | −20 | +20 | +100 | +1000 |
|---|---|---|---|---|---|---|
| 0.5 V, 9 | 1.073 | 1.103 | 1.181 | 1.016 | 1.017 | 1.031 |
| 0.5 V, 15 | 1.068 | 1.106 | 1.151 | 0.989 | 0.995 | 1.010 |
| 0.9 V, 9 | 1.109 | 1.153 | 1.133 | 1.078 | 1.064 | 1.079 |
| 0.9 V, 15 | 1.104 | 1.160 | 1.256 | 0.958 | 1.021 | 1.059 |
| 1.3 V, 9 | 1.098 | 1.155 | 1.195 | 1.279 | 1.053 | 1.092 |
| 1.3 V, 15 | 1.096 | 1.150 | 1.229 | 0.927 | 1.010 | 1.073 |

The curve has no bend of several femtocoulombs. At every corner, level and code it lies within 1.9 fC of two straight lines through its zero-error charge (`bend_cN_vX_fc`), and at tt within 1.6 fC. The down side's chord falls by 3 to 5 % from 100 ps to 1 ns, so the charge near zero is a little steeper than the fitted line on the early side. The chords at ±20 ps scatter from 0.93 to 1.28 because a 20 ps step carries only 2 to 4 fC, so a few tenths of a femtocoulomb move its chord by 10 %.

The same bench at each corner (`signoff sim signoff/pll.toml pumpdac --corner CORNER`, schematic) gives:

| Corner | Largest distance from the two lines (fC) | Charge at zero error, code 9 and 15, out at 0.9 V (fC) | Up slope below the down slope (%) | Chords from 100 ps to 1 ns within (%) |
|---|---|---|---|---|
| tt | 1.64 (1.3 V, code 15) | −1.27, −4.09 | 0.6 to 5.3 | 6.2 |
| ss_hot | 1.88 (1.3 V, code 15) | −1.13, −5.30 | 0.2 to 4.9 | 8.3 |
| ff_cold | 0.99 (1.3 V, code 9) | −0.85, −2.74 | 0.3 to 4.9 | 4.9 |

The largest distances and the widest chords come from out at 1.3 V. That is where the deck's own error is largest, as the next section shows.

## Error of the deck itself

At `reltol=1e-4` a cycle's charge still carries some simulator error. Neighbouring 10 ps steps show it as a point-to-point scatter about a smooth curve of 0.03 to 0.15 fC at tt, but 0.3 to 0.5 fC at ss_hot and ff_cold with out at 1.3 V, where single steps sit up to about 1 fC off their neighbours. Steps near zero were rerun at `reltol=1e-5` in scratch runs of the same deck on the schematic (pump code 15, errors 0, ±10 to ±40 ps, one transient each, on the header and netlist of the pumpdac runs).

| Corner, out | reltol | Charge at −20, −10, 0, +10, +20 ps (fC) | Local slope from −10 to 0 and from 0 to +10 ps (µA) | CPU (s) |
|---|---|---|---|---|
| tt, 0.9 V | 1e-4 (dense sweep) | −8.27, −6.36, −4.16, −2.90, −1.19 | 231, 132 | |
| tt, 0.9 V | 1e-5 | −8.23, −6.41, −4.49, −2.77, −1.21 | 183, 173 | 268 |
| ss_hot, 1.3 V | 1e-4 | −7.20, −6.24, −4.37, −2.11, −1.24 | 149, 177 | 119 |
| ss_hot, 1.3 V | 1e-5 | −8.42, −6.92, −5.31, −3.67, −2.05 | 162, 159 | 204 |

At 1e-5 the steps land within 1.1 ps of their plan and the charge runs straight through zero at both corners. The steeper early slope near zero and the flatter late one at tt at 1e-4 come from the zero-error step, which sits 0.3 fC above the 1e-5 run. The step of about 1 fC within 20 ps of zero that the 20 ps chords showed before is of the same size as the deck's own error, so this deck does not resolve it. The tighter tolerance costs 1.7 to 2 times the CPU, so the deck stays at 1e-4. Its charges are good to about 0.3 fC a cycle at tt and to about 1 fC at ss_hot and ff_cold with out at 1.3 V.

## Against the short plan

The budgets interpolate the short plan's steps and continue them on their end slopes (`CodeFit.charges`). The table compares that curve, built from the dense sweep's own steps at the short plan's errors, with the dense sweep's other steps, on the records of the three pumpdac runs above (schematic).

| Corner | out | Old plan (0, ±20, ±300, ±1000 ps): worst, rms (fC) | Present plan (0, ±10, ±20, ±50, ±100, ±300, ±1000 ps): worst, rms (fC) |
|---|---|---|---|
| tt | 0.5 V | 0.41, 0.20 | 0.37, 0.14 |
| tt | 0.9 V | 0.47, 0.23 | 0.43, 0.16 |
| tt | 1.3 V | 0.64, 0.28 | 0.64, 0.18 |
| ss_hot | 0.5 V | 0.35, 0.18 | 0.32, 0.12 |
| ss_hot | 0.9 V | 0.55, 0.23 | 0.55, 0.24 |
| ss_hot | 1.3 V | 1.18, 0.46 | 1.07, 0.47 |
| ff_cold | 0.5 V | 0.45, 0.18 | 0.45, 0.16 |
| ff_cold | 0.9 V | 0.41, 0.17 | 0.41, 0.16 |
| ff_cold | 1.3 V | 1.07, 0.48 | 1.07, 0.55 |

Each entry is the worse of codes 9 and 15. At tt, where the jitter budget and the logic bench run, the present plan follows the dense sweep within 0.64 fC and about 0.15 fC rms. Its worst misses lie at +500 and +700 ps, between its 300 and 1000 ps steps, and amount to less than 1 % of the charge there. At ss_hot and ff_cold with out at 1.3 V the miss is the dense sweep's own scatter. The present plan costs 13 pump steps a code against 7.

## Run time

The dense sweep is 81 reference cycles a level, one ngspice process a level. At tt it took 681 to 690 s of CPU a process and 11.7 minutes of wall time, at ss_hot 623 to 640 s and 11.0 minutes, and at ff_cold 691 to 701 s and 13.8 minutes, on a machine shared with other runs.
