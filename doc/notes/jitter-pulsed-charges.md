# Jitter budget on the pulsed pump and DAC

The quantization term of the jitter budget (bench `model_jitter`, see the note Noise budget) takes its pump and DAC charges from a pulsed run of the schematic that the bench makes at its own corner, as finding R17 of the review of the first loop asks. The other sources of the budget are measured as before. Every jitter figure here is an estimate from simulated sensitivities and device noise.

## Pulsed run

Once the tuning sweep has given each word's band and vctrl, the bench starts the short pulsed plan (see the note Short pulsed plan) beside its two ring runs, in one ngspice process with one transient for each word.

| Word | Pump code | out held at |
|---|---|---|
| N.f = 10.02 | 9 | vctrl of N.f = 10.02 (0.974 V at tt) |
| N.f = 15.99 | 14 | vctrl of N.f = 15.99 (0.819 V at tt) |

The pump code is the datapath's own, N − 1, as in the loop noise run. The level of out matters: the up slope falls below the down slope as out falls, and the residual after cancellation grows with it (see the note Pulsed pump and DAC bench).

## Quantization term

For each word the bench takes, from its pulsed transient, the up and down charge per picosecond, the DAC's unit charge, its charge at code 0 and zero error (the standing charge) and its memory of the code before. Then:

1. The trim gain is the one that cancels the fitted pump with the fitted unit, g = S × 20 ns / (8 (code + 1) Q), with S the mean of the up and down charge per second and Q the unit charge, rounded to 1/256. This is where the trim settles, within the 5 % that the logic bench allows for its bias (see the note Logic bench twin from the pulsed pump and DAC).
2. The logic (`benches/logic_codes.sv`) runs 8192 comparisons at the word with that gain and prints the divider's phase error and the DAC units of each comparison.
3. Each cycle's charge is the pump's measured curve at the cycle's timing error (interpolated between the short plan's steps of 0, ±10, ±20, ±50, ±100, ±300 and ±1000 ps and continued on the end slopes) plus the DAC's measured curve at the cycle's code, counted from code 0 because the pump's curve holds the charge at code 0, plus the memory times the code before (`noise.fitted_charge_sequences`).
4. A constant timing offset, found by Newton steps on the mean slope, brings the mean charge to zero, as the locked loop does. The standing charge and the difference of the up and down slopes set that offset.
5. The pump's charge above its charge at zero error sits half the timing error after the comparison and the DAC's on it, which gives the charge doublet. Charge and dipole go through the pump transfer as before.

The bench prints `residual_n10_fc` and `residual_n16_fc`, the rms charge that the pulsed curves leave after cancellation by an exact code over the logic's own timing sequence, with a straight line in timing taken out (the definition of the pumpdac bench). It also prints each word's fitted slopes, unit, standing charge and trim gain, and logs what straight lines of the fitted slope and unit would give on the same sequence.

## Results at tt

The nominal and pulsed columns come from `signoff sim signoff/pll.toml model_jitter --corner tt` on the same tree, before and after the change, when the short plan still ran errors of 0, ±20, ±300 and ±1000 ps only. The present plan's curve follows the dense sweep of the pumpdac bench more closely near zero (see the note Pulsed charge through zero error), and the bench has not been rerun on it here. Sensitivities, device noise and the pulsed charges come from the schematic, and the loop from the sampled linear model. The ring, supply mirror, resistor and reference sources do not depend on the change.

| Jitter, 10 kHz to 25 MHz (ps rms) | N.f = 10.02, nominal | N.f = 10.02, pulsed | N.f = 15.99, nominal | N.f = 15.99, pulsed |
|---|---|---|---|---|
| ring devices | 3.44 | 3.44 | 2.86 | 2.86 |
| ring supply mirror | 9.31 | 9.31 | 8.23 | 8.23 |
| pump and DAC current | 2.57 | 2.57 | 2.17 | 2.18 |
| R1 and R3 | 0.60 | 0.60 | 0.51 | 0.51 |
| reference path | 3.28 | 3.28 | 3.59 | 3.59 |
| quantization residual and doublet | 5.91 | 6.59 | 4.73 | 6.11 |
| total | 12.29 | 12.63 | 10.78 | 11.45 |

The jitter row reads the worse word, N.f = 10.02: 12.63 ps against the limit of 15 ps.

| Pulsed figure | N.f = 10.02 (code 9, out 0.974 V) | N.f = 15.99 (code 14, out 0.819 V) |
|---|---|---|
| up, down charge per picosecond (fC/ps) | 0.1084, 0.1107 | 0.1584, 0.1643 |
| ratio to (code + 1) × 10 µA, up and down | 1.084, 1.107 | 1.056, 1.095 |
| DAC unit (fC) | 37.55 | 37.33 |
| standing charge (fC) | −0.72 | −4.66 |
| DAC memory (fC a code) | +0.163 | +0.168 |
| trim gain used (1/256) | 187 | 184 |
| timing offset in lock (ps) | +15.1 | +41.1 |
| charge left a cycle (fC rms) | 26.61 | 26.81 |
| residual after cancellation, `residual_n10_fc` and `residual_n16_fc` (fC rms) | 0.638 | 1.155 |
| quantization jitter with straight lines of the fitted slope and unit (ps) | 6.29 | 4.89 |

The quantization term rises for two reasons. The pulsed pump gives 6 to 11 % more charge per picosecond than (code + 1) × 10 µA, so the pump's charge and its doublet grow and the fitted trim gain (187 and 184 against the fixed 177) scales the DAC code with them. On straight lines of the fitted slope and unit that alone takes the term from 5.91 to 6.29 ps at N.f = 10.02 and from 4.73 to 4.89 ps at 15.99. The curves' own residual then adds about 2.0 ps in power at 10.02 (0.64 fC rms) and 3.7 ps at 15.99 (1.16 fC rms), where out sits lower and the up slope falls 3.6 % below the down slope. Both are small against the auxiliary modulator's step, which leaves about 26 fC rms a cycle, but unlike that step they are not shaped out of the loop's band.

The linear loop's pump current still comes from the DC currents of the loop noise run (110.3 and 163.4 µA), which lie within 1.3 % of the mean pulsed slopes (109.5 and 161.3 µA).

In the last run the pulsed run took 253 s of CPU, and the whole bench 15.4 minutes of ngspice CPU and 7.0 minutes of wall time with three processes, against 11.2 minutes and 6.9 minutes before. The pulsed run goes beside the ring runs, so it adds its CPU time but hardly any wall time. The machine carried other runs at the same time (6 to 20 runnable processes on its 8 cores), which inflates the CPU times a little (the tuning sweep took 145 to 202 s against 154 s before).

## Left out

- The detector's and the divider's own noise, and the reference source's noise.
- The timing noise of the DAC window.
- The DAC's departure from its curve between the measured codes, and a memory longer than one cycle.
