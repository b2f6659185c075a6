# Noise budget

The jitter row (model_jitter.jitter_ps, at most 15 ps rms from 10 kHz to 25 MHz at tt) is an estimate from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so the `model_jitter` bench measures how sensitive each part of the loop is and how much noise its devices make, and adds the sources up in the sampled linear loop of `fnpll/linear.py`. Every figure below that is called jitter or phase noise is such an estimate, never the jitter of a noiseless run.

The sensitivities, the device noise and the pump's and DAC's charges come from the schematic (transistors with junction areas and estimated wire loads, kit models at the corner). The loop that carries them to the output is the linear model, with its pump current, filter and oscillator gain taken from simulations that the bench runs at its own corner.

## Running the bench

```
signoff sim signoff/pll.toml model_jitter --corner tt --out build/sim/model_jitter
```

`benches/model_jitter.py` runs these simulations, at most three ngspice processes at a time:

| Run | Deck | What it gives |
|---|---|---|
| tuning | `benches/vco.sp` (the oscillator bench's own deck) | band, vctrl and KVCO for 501 MHz (N.f = 10.02), 799.5 MHz (N.f = 15.99) and the near-integer words 10.01, 10.001 and 10 + 2⁻¹⁰ |
| isf_WORD | `benches/ring_isf.sp` with `benches/ring_cell.sp` | impulse sensitivity of node a2, frequency per ring supply current, node voltages over one cycle |
| ring_noise_WORD | `benches/ring_noise.sp` with `benches/ring_cell.sp` | noise current into a2 at 16 frozen points of the cycle, noise current into the ring supply |
| loop_noise | `benches/loop_noise.sp` | pump and DAC currents and their noise, filter impedance, starve current noise of the delay line |
| pulsed | `benches/pumpdac.sp` with the short plan of `fnpll/pulsed.py` | pump and DAC charge per cycle at pump code 9 with out at the vctrl of N.f = 10.02 and at code 14 with out at the vctrl of 15.99, one transient each |
| logic | `benches/logic_codes.sv` in Icarus through `fnpll/sequences.py` | divider phase and DAC units at each comparison at the trim gain of the pulsed fit, 8192 reference cycles a word |

It prints `jitter_ps`, the worst of the words, and the share of each source at that word (`jitter_ring_ps`, `jitter_mirror_ps`, `jitter_pump_ps`, `jitter_resistor_ps`, `jitter_reference_ps`, `jitter_quantization_ps`), the total at each word (`jitter_501mhz_ps`, `jitter_800mhz_ps`, and `jitter_n10p01_ps`, `jitter_n10p001_ps` and `jitter_n10p00097656_ps` with the quantization term of each as `jitter_quantization_TAG_ps`) and `worst_word`, and with `--linearity` also `isf_linearity_pct`. For each word (tag `n10` or `n16`) it prints `residual_TAG_fc`, the rms charge that the pulsed curves leave after cancellation by an exact code, and the fit it used (`up_slope_TAG_fc_ps`, `down_slope_TAG_fc_ps`, `dac_unit_TAG_fc`, `standing_TAG_fc` and `trim_gain_TAG`). The run folder keeps `phase_noise_WORD.csv` for N.f = 10.02, 15.99 and the worst word, the single-sideband phase noise of each source at the output, from which `doc/plots.py --jitter FOLDER` draws `doc/img/phase_noise.png`.

The three near-integer words lie in the band of N.f = 10.02 at the same pump code, so they reuse that word's ring, loop noise and pulsed runs with their own tuning point and logic sequence, and the bench stops if one of them falls in another band. The quantization term grows towards the integer (6.64 to 6.85 ps against 6.56 ps at 10.02 in the review's word sweep), so the worst word is one of them.

## Method

### Ring devices

The ring cell is the oscillator with its own bias block, kit buffers on the band bits and enable, and the load of the oscillator bench (output buffer into 0.5 pF, 10 fF of divider input and 5 fF of wire on each output). Two identical copies run in one transient, so they share one time grid and the kicked copy is read against the free one without the simulator's own phase error. The kicked copy takes 20 charge kicks of 2 fC (10 ps wide) on node a2, 4.618 cycles apart, so the kicks fall at spread phases of the cycle whatever the exact period. The phase shift of each kick is the change of the delay of the kicked copy's outp edges against the free copy's, averaged from the third edge after the kick to the next kick. The phase of each kick is counted from the rising mid-swing crossing of a2 in the free copy. The time step is at most 1/120 of the period. With `--linearity` the bench adds a third copy at N.f = 15.99 that takes kicks of 4 fC. That check is run once outside CI, through a copy of `signoff/pll.toml` whose model_jitter command adds the option, because the third copy adds half again to the longest run.

The frozen-point noise run holds the eight ring nodes and the ring supply vtop at their voltages at 16 points of one cycle of the free copy, and takes the short-circuit noise current into a2 at 10 kHz with each device's share. The white part of each device's noise is summed, and the flicker part is kept per device, because each device's flicker is one process whose amplitude follows its bias through the cycle. With h(x) the sensitivity in rad/C at phase x, S_w(x) the white density and S_d(x) device d's flicker density at 10 kHz, the free-running phase noise (one-sided, rad²/Hz) is

S_φ(f) = 8 [ mean(h² S_w) + Σ_d mean(h √(S_d · 10 kHz))² / f ] / (2π f)²

The mean over the cycle of h times the flicker amplitude sets the flicker upconversion, so a sensitivity with a large mean (the ring's rising edges are more sensitive than its falling ones) converts flicker strongly.

The factor 8 assumes that every ring node sees the sensitivity and the noise of a2 shifted by its phase offset, which holds for the pseudo-differential stages 2 to 4. Stage 1 carries the enable gating in series with its a-side pull-up and b-side pull-down and is taken to be like the others. Holding vtop leaves out the noise that the stage devices put into the ring supply.

### Ring supply mirror

The same frozen run takes the short-circuit noise current into the held vtop over 1 kHz to 100 MHz and keeps the share of the bias block and of every oscillator device outside the stages (the floor mirror, the control stage and the tail). Nearly all of it is the ring's own supply mirror (XPtd, XNfs and XPtail in `spice/vco.sp`), mostly white noise multiplied by the mirror's ratio, so the term is named after the mirror (`mirror`). After the kicks, the kicked copy takes a 20 µA step of current into vtop, and the change of its frequency against the free copy gives the ring's frequency per supply current. The phase noise is that gain squared times the current density, over f².

### Pump, DAC and filter

The pump, the DAC array and the bias block run at each word's pump code with out held at vctrl and code 0 (16 units) on the enables, in four states: idle, up, down and window. The DC currents give the pump current (the mean of up and down), and the noise current into out in each state is taken over 1 kHz to 100 MHz. Each state's noise reaches the loop only while it is on. The up and down sources are on for the detector's reset overlap (300 ps nominal) plus the mean late or early divider error from the logic run, and the DAC units for the 5 ns window. The white floor (the density at 100 MHz) passes as the duty times its density and the slower part above it as the duty squared.

The filter is fed an AC test current at out, and R1, C1, C2, R3 and C3 are fitted to its admittance at out and its transfer to vctrl up to 200 MHz by the filter fit of `fnpll/linear.py`. R1 then includes the isolation switch. The resistors' thermal noise is 4kTR at the corner's temperature, through the R1 and R3 transfers.

### Reference path

The delay line's starve devices carry no current at rest, so a copy of one of them on the line's nbias node, held at mid-rail, reads the current that a ramp would draw and its noise. Its own share stands for each stage's own device, and the rest (bias block and the line's mirror) is common to all stages. The delay to ref_pfd (2.5 ns over four stages) is taken to scale inversely with the starve current. The slow part of the noise moves the delay by 2.5 ns times its share of the current. The white floor is averaged over each ramp and sampled once a cycle, which folds it into the band as the ramp time times its density over the ramp time times the reference rate.

### Quantization residual and charge doublet

The pulsed run (see the note Short pulsed plan) gives, at each word's pump code (the datapath's N − 1) and with out at the word's vctrl, the pump's charge against timing error at 0, ±20, ±300 and ±1000 ps, the DAC's charge at codes −16, −8, 0, +8 and +16, and the DAC's memory of the code before. From these the bench fits the up and down charge per second (mean S), the unit charge Q and the charge at code 0 and zero error (the standing charge). The trim gain is the one that cancels the fitted pump with the fitted unit, g = S × 20 ns / (8 (code + 1) Q), rounded to 1/256, which is where the trim settles.

`benches/logic_codes.sv` runs the logic (`rtl/`) in Icarus at that gain, with an ideal divider whose edges sit on the reference grid plus the divider's own phase, as in a loop locked at ref_pfd. For each comparison it prints the presented ratio, the divider's phase error in VCO periods and the number of DAC units enabled for that comparison's window. Each cycle's charge is the pump's measured curve at the cycle's timing error (interpolated between the steps and continued on the end slopes), plus the DAC's measured curve at the cycle's code counted from code 0, plus the memory times the code before. A constant timing offset, found by Newton steps on S, makes the mean charge zero, as the locked loop does, so the standing charge and the difference of the up and down slopes set that offset. The pump's charge above its charge at zero error is centred half the timing error after the comparison and the DAC's charge on the comparison. The residual charge and its dipole (charge times its distance from the comparison, which is the charge doublet) form one current spectrum, taken through the pump transfer.

### Sum

The ring and supply phase noise go through the oscillator transfer, the pump, DAC and quantization currents through the pump transfer, R1 and R3 through their own transfers, and the reference timing through the reference transfer. Each source is integrated from 10 kHz to 25 MHz and the sources add in power.

## Results at tt

A development run of `signoff sim signoff/pll.toml model_jitter --corner tt` with the three near-integer words and the short pulsed plan of 21 cycles (errors of 0, ±10, ±20, ±50, ±100, ±300 and ±1000 ps) printed jitter_ps = 12.80 at N.f = 10.01, the worst word. The other words gave 12.78 (10.001), 12.69 (10 + 2⁻¹⁰), 12.63 (10.02) and 11.42 ps (15.99). At 10.01 the ring devices gave 3.45 ps, the ring supply mirror 9.34, the pump and DAC 2.58, R1 and R3 0.60, the reference path 3.28 and the quantization residual and doublet 6.85. The quantization term was 6.82 ps at 10.001 and 6.64 ps at 10 + 2⁻¹⁰. Sensitivities, device noise and pulsed charges come from the schematic and the loop from the sampled linear model, and every figure here is an estimate from simulated sensitivities and device noise. The run took 16.2 minutes of ngspice CPU (312 s of it the pulsed run) and 11.2 minutes of wall time on two processes.

A development run of `signoff sim signoff/pll.toml model_jitter --corner tt` with the pulsed charges printed jitter_ps = 12.63 (at N.f = 10.02; 11.45 at 15.99), with 3.44 ps from the ring devices, 9.31 from the ring supply current, 2.57 from the pump and DAC, 0.60 from R1 and R3, 3.28 from the reference path and 6.59 from the quantization residual and doublet (6.11 at 15.99). The pulsed curves left 0.64 fC rms after cancellation at N.f = 10.02 and 1.16 fC rms at 15.99. Sensitivities, device noise and pulsed charges come from the schematic and the loop from the sampled linear model, and all these jitter figures are estimates from simulated sensitivities and device noise. The run took 15.4 minutes of ngspice CPU (253 s of it the pulsed run) and 7.0 minutes of wall time with three processes. The CI run before the pulsed charges (`signoff run signoff/pll.toml` from `.ci/run` on a clean clone), with nominal charges and the fixed trim gain of 177, printed 12.29 ps (10.78 at 15.99), 5.91 ps of it from quantization (4.73 at 15.99). The note Jitter budget on the pulsed pump and DAC gives the change source by source. The tables below come from a development run on the earlier filter (C2 2.5 pF, C1 120 pF) with nominal charges.

From `signoff sim signoff/pll.toml model_jitter --corner tt` on the ring with the filtered current floor and the redesigned bias block. Sensitivities, device noise, pump current and filter come from the schematic, and the loop from the linear model. All jitter figures are estimates from simulated sensitivities and device noise.

| Quantity | N.f = 10.02 (501 MHz) | N.f = 15.99 (799.5 MHz) |
|---|---|---|
| Band, vctrl, KVCO | 5, 0.970 V, 109 MHz/V | 10, 0.814 V, 173 MHz/V |
| Pump current (up, down) | 110.6, 110.8 µA | 163.7, 164.0 µA |
| Filter fit | R1 6.99 kΩ, C1 120.5 pF, C2 2.50 pF, R3 6.04 kΩ, C3 1.00 pF | same run |
| Loop bandwidth, peaking | 1.91 MHz, 0.96 dB | 2.96 MHz, 0.73 dB |
| Sensitivity of a2, rms and mean | 1.96e12, 1.16e12 rad/C | 3.07e12, 1.76e12 rad/C |
| Frequency per ring supply current | 391 kHz/µA | 651 kHz/µA |
| Ring supply current noise at 100 kHz | 0.100 nA/√Hz (0.007 from the bias block) | 0.098 nA/√Hz |
| Free-running L(1 MHz), ring devices | −106.3 dBc/Hz | −102.2 dBc/Hz |
| Free-running L(1 MHz), supply current | −95.7 dBc/Hz | −91.4 dBc/Hz |
| Locked output L(1 MHz) | −96.9 dBc/Hz | −95.2 dBc/Hz |
| Residual charge with cancellation | 25.8 fC rms (139 fC without) | 25.5 fC rms (133 fC without) |

| Jitter, 10 kHz to 25 MHz (ps rms) | N.f = 10.02 | N.f = 15.99 | First ring, N.f = 10.02 |
|---|---|---|---|
| ring devices | 2.7 | 2.2 | 1.7 |
| ring supply mirror | 9.1 | 7.8 | 37.5 |
| pump and DAC current | 2.6 | 2.2 | 3.3 |
| R1 and R3 | 0.6 | 0.5 | 0.8 |
| reference path | 3.1 | 3.5 | 3.6 |
| quantization residual and doublet | 9.6 | 8.4 | 18.1 |
| total | 14.1 | 12.4 | 42.0 |

On that filter the row held with 0.9 ps to spare at N.f = 10.02, and the bench took 10.9 minutes of ngspice CPU and 7.6 minutes of wall time at tt on a shared machine. The last column is the bench on the first ring (current floor of 112 times the bias current, gain of 0.41 f per volt) with the redesigned bias block, run with 24 kicks and a step of 1/200 of the period.

The kicks of 4 fC differ from twice the 2 fC ones by 5.0 % of the largest shift (`--linearity`, N.f = 15.99, same ring, 14.4 minutes of ngspice CPU). The time step was checked on the same ring: a rerun of the first seven kicks at N.f = 15.99 with a step of 1/100 of the period moved single sensitivities by up to 8 % of the largest against 1/200, and the whole bench at 1/200 with 24 kicks gave 14.09 ps against the 14.08 ps above.

![Phase noise by source](../img/phase_noise.png)

The plot comes from the development run with the near-integer words at tt (first paragraph of this section), at N.f = 10.01, 10.02 and 15.99. Its curves are estimates from simulated sensitivities and device noise.

## Where the budget goes

The architecture's budget (Architecture, section Model and noise budget) gave the ring 5 ps, the pump and resistors 3, the reference path 2, the quantization residual 4 and the doublet 4 ps. Two sources are over that:

- The ring's supply mirror gives 8 to 9 ps. The bias block's share is now negligible behind the floor filter, and what remains is the noise of the floor's last device XNfs, the control stage and the tail mirror (XPtd, XPtail), which moves the ring's frequency through its frequency per supply current. On the first ring, whose floor was the bias current multiplied by 112 without a filter (finding R12), this source gave 38 ps.
- The quantization residual and doublet give 6.6 and 6.1 ps (N.f = 10.02 and 15.99, development run with the pulsed charges). With cancellation the charge left a cycle is mostly the DAC's own step (one unit is 0.18 of a VCO period) shaped by the second-order auxiliary modulator, 26.6 and 26.8 fC rms. Straight lines of the fitted pump slope and unit give 6.29 and 4.89 ps on the same sequences, and what the pulsed curves leave after cancellation (0.64 and 1.16 fC rms) adds the rest, because it is not shaped out of the loop's band. On the earlier filter with nominal charges, the residual alone gave 7.3 and 7.5 ps and the doublet alone (the pump's charge centroid half the divider error after the comparison, the DAC's on it) 6.1 and 3.7 ps, and with the units held at 16 (cancellation off) the same sequences gave 40 and 38 ps. Those splits come from the bench's quantization step run again on its own data (model). Both parts rise with the loop bandwidth. On the first ring, with twice the gain (finding R13), they gave 18 ps. Below this, the unit would have to be smaller or the auxiliary modulator of higher order.

## Left out

- The phase detector's and the divider's own noise, and the kit buffers on the reference path.
- The reference source's own noise.
- The timing noise of the DAC window (tap 8 of the delay line), which moves the DAC's charge by its code times the unit current.
- The DAC's departure from its curve between the measured codes, and a memory longer than one cycle.
- The correlation between the bias block's noise in the pump, the DAC, the delay line and the ring, which are added in power.
- The stage devices' noise into the ring supply, and any difference of stage 1 from the other stages.
- Noise folded by the sampled detector from above half the reference rate, except the delay line's white floor.
