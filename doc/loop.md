# Closed-loop bench

The closed-loop bench (`benches/loop.py`, bench `loop` of `signoff/pll.toml`) shows that the synthesizer reaches and holds lock at each corner, measures the power of the analog blocks near 800 MHz, and holds the ngspice model to the transistors on the loop's response to a phase step and to a frequency step (rows model_phase_step and model_frequency_step). It is a command bench: signoff starts it once for each corner with the corner's model header and the netlists of every listed block, and the script fills the parameters of its decks, runs them in the run folder and measures the results.

The whole loop on transistors costs about 45 s of CPU for every reference cycle at an integer word at tt on a quiet machine and about 140 s at a fractional word (about twice that under a whole sign-off run), so a run through a phase step, a word step and a measured last microsecond (about 150 cycles) would take hours a corner. The bench therefore runs the two runs that the specification allows in its place, and every figure names the run that made it. The phase step on transistors is the run of ten reference cycles started in lock, run on to 20 comparisons. The frequency step is a second run of the whole loop on transistors beside it, which runs only under `make frequency-step`, because its fractional cycles do not fit CI's time.

## Decks

| Deck | Contents |
|---|---|
| `benches/loop_transistor.sp` | Every analog block on transistors through `pll_analog`, the logic, the reference source and the bench's controls |
| `benches/loop_settling.sp` | The pump side on transistors through `pll_pump`, an XSPICE oscillator and divider, the logic, the reference source and the bench's controls |
| `benches/loop_logic.sp` | The logic in Icarus through d_cosim, its bridges, the word and trim inputs, the pre-roll pulses into its divider clock, and the kit buffers that drive the analog inputs; included by both decks |
| `benches/pumpdac.sp`, `benches/filter_ac.sp` | The pulsed pump and DAC deck and the filter's AC deck, as the model benches run them |
| `benches/vco.sp` | The oscillator bench's deck: its whole band sweep for the preset, and its circuit alone for the ring's start |
| `model/loop_model.sp` | The ngspice model of the loop (`model/behavioural.sp` and the logic through d_cosim), filled by `fnpll.modelcheck.fill_deck` |

Both loop decks are plain ngspice decks with a `.param` line for each value that changes from run to run (band, preset control voltage, reference start, detector release, stop time, words before and after the word step, the pre-roll's window). The settling deck also carries the oscillator's curve as the `ring_model` card and includes the nodesets of its operating point from the run folder. The script replaces those values, includes the corner's header and netlist in place of the blocks' own files, and changes nothing else.

The bias enable has a tie cell of its own in both decks, as in the analog top, and starts at vdd through a nodeset (see the note on the bias left off by a shared tie cell).

`spice/pll_analog.sp` holds two subcircuits. `pll_pump` contains the bias, reference delay, detector, pump, DAC array and filter with their wire loads, and `pll_analog` instantiates it beside the oscillator, divider and output buffer. The settling run instantiates `pll_pump` alone, so both runs simulate the same pump side.

## Sequence

The preset step runs first. The transistor runs, the settling run and the model's fits then run side by side, one ngspice process each, and the model's two runs follow the fits. The bench's wall time is the preset's plus the longest chain.

| Step | Run | Deck | What it does |
|---|---|---|---|
| 1 | preset | `preset` | Runs the oscillator bench's own deck at the corner over bands 6 to 13, which hold 800 MHz at every corner with a band to spare on each side, and reads its tuning table. The band and control voltage for each wanted frequency come from `fnpll.tuning.choose_band`, and the bench stops if a chosen band lies at an end of the sweep. |
| 2 | transistor | `transistor_probe` | Integer ratio 16, detector held clear for 27 ns. Finds the first two divider edges, the delay from the reference source to ref_pfd, the ring's free-running frequency from 8 ns on and the divider's latency behind the oscillator edge before its output edge, and checks that the up sources' servoed gate (`xcp.vbp`) has drifted by no more than 2 mV over the 10 ns before the planned release. |
| 3 | phase step | `transistor` | The same loop started in lock at 800 MHz. The reference is placed so that the second divider edge is compared with the reference 0.5 ns late, and the detector is released 12 ns after the ref_pfd edge before it, when both of its inputs are low. It runs 20 comparisons and more. |
| 3 | frequency step | `transistor_step` | Only under `make frequency-step` (`LOOP_FREQUENCY_STEP=1`), not in CI (note Frequency step too long for CI). The same start with the reference on the divider edge (0 ns late), and 25 clock pulses into the logic alone before the divider's first edge so that its pipelines are those of a running loop (note Word step while the logic's pipelines fill). The word steps from 16.0 to 15.96 half a period after the source edge of the first comparison's reference, across the integer (pump code 15 to 14), and the run goes on for 25 comparisons. |
| 2 | settling | `settling_op` | A 2 ps transient without device bypass. Its first point, the operating point with the preset control voltage, is written as nodesets for the next two decks (see the note on the false operating point). |
| 3 | settling | `settling_probe` | Detector held clear for 200 ns, reference from 100 ns. Finds a divider edge after the logic's pipeline has filled (140 ns) and the delay from the reference source to its second ref_pfd edge. |
| 4 | settling | `settling` | The reference 0.5 ns late at that divider edge and the detector released 12 ns after the ref_pfd edge before it. The word is 15.99 for 55 reference cycles, then 15.97 for 1.9 µs. |
| 2 | fits | `pulsed`, `filter_ac` | The short plan of the pulsed pump and DAC deck at pump codes 15 and 14 with out at the preset control voltage, and the filter's AC sweep with the ring's input on vctrl, as the peaking bench fits them. |
| 2 | fits | `ring_start` | The ring alone through the oscillator bench's circuit from the loop's start (enabled at 1 ns) at the preset for 600 ns: its free-running frequency over each 20 ns (note Transistor ring's start-up drift). |
| 5 | model | `model_phase_probe`, `model_phase`, `model_step_probe`, `model_step` | `model/loop_model.sp` through the same two starts (below), each after an open-loop probe that finds its divider edge after 400 ns. |

Both probes repeat the start of the runs that follow them. A settling run that placed its reference from its own edges while its transient was paused met its placement at tt but missed it by 26 ps at ff_cold in CI, so the settling probe stays (see the note on the settling run's own placement). The transistor runs keep their probe too. Their reference leaves the source at about 1.7 ns, before the ring has run a cycle, so a run that read the divider and the reference path itself could place its reference no earlier than for the fourth divider edge.

Each run measures what it needs by itself, so none waits for another's figures. If one run fails, the bench stops the others' ngspice and exits with the failure.

## The model against the transistors

The model's runs take the behavioural blocks of `model/behavioural.sp` with the logic in Icarus through d_cosim, and these values from this corner's runs:

| Model part | From |
|---|---|
| Oscillator | the preset's gain at 800 MHz on the chosen band, the transistors' free-running frequency at the first comparison (the probe's, moved by the ring's own change from the probe's window to then), and the ring's drift after it as two fitted exponentials on its control input (`Bdrift`) |
| Pump | up and down slopes at code 15 and the line through codes 15 and 14 (`code_offset`), and the charge at zero error delivered in the detector's reset (`qzero`), from the pulsed fit at the preset |
| DAC | the unit charge of the same fit over the model's 5 ns window, nominal units |
| Filter | the AC fit with the ring's input, R1 less the model's isolation switch |
| Delays | the charge's delay behind the detector's edges from the pulsed record (`tclk` of the detector's flops), the divider's latency from the transistor probe (`latency` of the divider's output flop) |
| Logic | the same RTL and trim gain (177) |

The model's run starts with the filter at the transistors' preset, its comparisons released 12 ns after the reference edge before its first divider edge after 400 ns (20 divider cycles, after which the logic's pipelines and its cancellation's channel factor are those of a running loop), the reference as late there as in the transistor run, and the word stepped at the same point of the reference cycle. A model transient that stalls with "timestep too small" is run again with the next step limit of 5, 4 and 10 ps (note Model step run stall).

The responses are read at every comparison from the first: the phase error (divider edge less ref_pfd edge) for the phase step over 20 comparisons, and the oscillator's mean frequency over each reference cycle, less 800 MHz, for the frequency step over 24 cycles. `fnpll.stepmodel.difference_pct` gives the largest difference of the model's response from the transistors' as a share of the transistors' largest, the figures `phase_step_error_pct` and `frequency_step_error_pct`. The responses go to `step_responses.csv` in the run folder.

## Start in lock

d_cosim's outputs are 0 at the operating point and take the logic's values at its first event. The logic fragment therefore holds every output whose reset value is 1 at that value from the operating point until 1.5 ns, which is after the logic's first event: the ratio (N), units 0 to 15 (code 0) and the pump code (N − 1). The pump, divider and DAC then start in the state that the logic gives them, and no input of the analog blocks steps at the start. The bench checks the operating point of every run against those values, a low ref_in and the preset control voltage (within 10 mV). The settling runs use device bypass, with which gmin stepping has now and then stopped on a false point, so their operating point is checked as soon as ngspice lists it, and a false start is stopped and run again, up to three times.

The pump's legs keep their gates on the shared bias and are steered at their drains, so a code change does not disturb the servoed gate (see the note on the pump code step). The transistor run logs the servoed gate and the sink reference at the release, with their drift over the 10 ns before it.

In both runs the logic runs through d_cosim in Icarus (`rtl/pll_logic_ivl.sv`) on the analog top's clk_ref (ref_pfd), and its outputs reach the analog inputs through kit buffers. The reference comes from a pulse source with 100 ps edges through 50 Ω and a kit buffer, the output buffer drives a 0.5 pF tree load, and the control voltage starts from the preset value.

In the settling run the oscillator is an XSPICE controlled oscillator whose frequency follows the band's curve from step 1, and the divider is a five-bit counter that latches its ratio on its own output edge, as the transistor divider does. Its output edges are exact oscillator edges. A divide-by-16 of the oscillator gives the frequency measurement.

## Figures

| Figure | Run | How it is measured |
|---|---|---|
| `lock_ppm` | settling | Frequency error against 15.97 × 50 MHz over the last microsecond, from a least-squares line through the divide-by-16 edges (`fnpll.measure.fitted_frequency_error_ppm`) |
| `lock_ppm_end_less_0p2us`, `lock_ppm_end_less_0p1us` | settling | The same fit over the 1 µs windows that end 0.2 µs and 0.1 µs before the stop, printed beside lock_ppm so that a loop still settling shows. No row reads them. The bench stops if the divided edges leave a gap of more than two edge periods in any of the three windows. |
| `power_mw` | phase step | Mean supply power of every analog block and the logic's kit buffers over the last five reference cycles at 800 MHz, bench drivers excluded |
| `transistor_count_errors` | phase step | Divider cycles after the release whose count of oscillator edges is not 16 |
| `transistor_wrong_sign` | phase step | Comparisons with more than 50 ps of phase error whose charge on the filter's capacitors (C2, C1 and C3, from 0.5 ns before the earlier of the two edges plus the reference path delay, over 12 ns) has the wrong sign |
| `step_count_errors` | frequency step | Divider cycles whose count differs from the ratio that the logic presented at the edge that began it. No row reads it. |
| `phase_step_error_pct` | phase step and the model's | Largest difference of the phase error at each of 20 comparisons, share of the transistors' largest |
| `frequency_step_error_pct` | frequency step and the model's | Largest difference of the mean frequency over each of 24 reference cycles, share of the transistors' largest departure from 800 MHz |
| `phase_step_peak_ps`, `frequency_step_peak_ppm` | phase step, frequency step | The transistors' largest response, the share's base. No row reads them. |

## Simulator log

Every ngspice log is scanned by `fnpll.loopcheck.scan_log` through the runner that the command benches share (`fnpll.bench.Runner`), which matches an error anywhere in a line, because the Icarus shim writes its messages into the middle of ngspice's lines. The shim's time-reversal message is counted and printed for each run (see the note on rejected steps). Every other error, a non-zero exit or an empty log stops the bench.

## Results

These figures come from the schematic netlists, in the CI run of the commit that added the model's step comparison (`.ci/run` on a clean clone with the locked limits beside it and an empty HOME; `signoff run signoff/pll.toml`, every bench of the configuration sharing the 8 cores). The frequency step did not run there (it runs under `make frequency-step`).

| Corner | lock_ppm (settling) | ends 0.2 / 0.1 µs earlier | power_mw (phase step) | Count errors | Wrong signs | phase_step_error_pct | CPU: preset, probe, phase step, settling, fits, ring alone, model | Wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 17.3 | 34.7 / 32.7 | 6.44 | 0 | 0 | 4.27 | 57, 79, 1013, 640, 175, 114, 47 s | 21.7 min |
| ss_hot | 22.3 | 35.2 / 35.5 | 5.91 | 0 | 0 | 9.13 | 49, 68, 873, 590, 153, 104, 47 s | 18.9 min |
| ff_cold | 8.9 | 18.5 / 17.9 | 7.12 | 0 | 0 | 6.19 | 90, 106, 1169, 708, 175, 154, 46 s | 25.4 min |

lock_ppm moved from 22.5, 12.9 and 29.3 in the CI run before. The logic fragment that both loop decks include now ORs the pre-roll's pulses into the logic's divider clock through a digital gate, which moves the logic's events by a picosecond, and the figure, the fitted error of a loop still settling after a word step, follows small changes of the start. The ring's drift from the first comparison to 558 ns was +1737, +2700 and +1024 ppm (two exponentials within 13, 22 and 21 ppm rms). The phase step's largest error was 501, 577 and 500 ps.

## The model against the transistors: development runs

The bench's model side was run on the transistor records of `signoff sim signoff/pll.toml loop` at tt and ff_cold (schematic), with the frequency step's transistor run made alone from the same probe (development harness, not in the repository). At ss_hot the whole bench ran with `LOOP_FREQUENCY_STEP=1 signoff sim signoff/pll.toml loop --corner ss_hot` (the make target's run for that corner): frequency step run 2896 s of CPU, bench 50 min of wall time. Model figures on parameters fitted from the schematic at the corner; the lock plot (`doc/img/lock.png`) shows the frequency step at tt.

| Corner | phase_step_error_pct | frequency_step_error_pct | Phase step peak | Frequency step peak | Ring's drift from the first comparison to 578 ns |
|---|---|---|---|---|---|
| tt | 4.34 | 8.08 | 501 ps | 3519 ppm | +1820 ppm |
| ff_cold | 6.53 | 12.05 | 500 ps | 3614 ppm | +950 ppm |
| ss_hot | 9.13 | 14.48 | 577 ps | 4220 ppm | +2700 ppm |

At tt the drift was fitted over 20 ns windows, at ff_cold over 40 ns, as the bench now does. CPU of the transistor runs on a machine with one or two other simulations: probe 69 and 109 s, phase step 946 and 1062 s, frequency step 2916 s at both; ring alone 94 and 137 s; pulsed fit 177 and 172 s; the model's runs 1 to 12 minutes each, longer where a stall at 5 ps is run again at 4 ps.

## CPU of every bench

The table gives the ngspice CPU of each bench a corner (tt, ss_hot, ff_cold) in the CI run of the commit that added the model's step comparison (`.ci/run` on a clean clone with the locked limits beside it and an empty HOME, 23:10 to 00:01). That run found the machine quieter than the runs before it: the same transistor work took about half the CPU of the CI run of the commit that listed the relock row as missed, whose figures follow in brackets where they differ.

| Bench | CPU a corner (tt, ss_hot, ff_cold) | Wall time a corner | Parts |
|---|---|---|---|
| loop | 35.4, 31.4, 40.8 min (44.2, 39.3, 50.6) | 21.7, 18.9, 25.4 min | preset, probe, phase step run, settling run (operating point, probe and main run), pulsed fit and filter, ring alone, the model's phase runs |
| refspur | 8.0, 6.2, 7.0 min (13.3, 11.8, 15.1) | 26.3, 23.0, 24.2 min | load, tuning, pulsed (the trim's gain), fractional lock run |
| model_spur | 30.0 (21.5 of it the method check), 6.9, 9.1 min (45.7, 13.0, 17.0) | 37.7, 23.5, 26.7 min | unit draw, filter, tuning, pulsed; at tt also the two ngspice model runs of the method check |
| model_peaking | 9.9, 7.9, 8.9 min (8.9, 7.8, 9.9) | 8.3, 8.5, 9.3 min | tuning, three pulsed levels, filter, divider latency |
| model_jitter | 10.7 min at tt only (20.5) | 25.8 min | tuning, two ring kick runs, loop noise, ring noise, pulsed |
| spe | 0.5 to 0.8 min a sample on two processes, 16 samples a corner | about 1 min a sample | pump codes 15 and 9 side by side |
| pump_offset | 61, 54, 56 s (103, 105, 113) | about 1.5 min | one short pulsed transient |
| logic | 156 s of ngspice (pulsed) and 59 s of Icarus and model at tt only | 4.1 min | the fit-free case groups beside the pulsed run |
| vco, divider, reset | a few minutes a corner | | |
| model_relock | 8.8, 8.8, 9.1 min (15.0, 14.5, 14.7) | 14.2, 25.1, 25.8 min | isolation deck, tuning of all 16 bands, pulsed, the system model's relock run (227 to 242 s) |
| model_coldstart | 7.3, 6.2, 6.9 min (11.4, 10.1, 12.8) | 8.4, 8.1, 10.5 min | tuning of all 16 bands, pulsed, the system model's cold start to 20 µs (171 to 176 s) |

In that run the rows took 44 minutes (2632 s), the faults 4.9 minutes (296 s), and the whole of `.ci/run` 50 minutes (23:10:42 to 00:00:54); the fractional spur bench at tt (37.7 min wall) set the end of the rows. The frequency step on transistors (about 2900 s of CPU a corner on a quiet machine, note Frequency step too long for CI) would add about 150 minutes of CPU over three corners and make the loop bench's longest chain about 55 minutes.

At every corner the servoed gate of the up sources had drifted by less than 2 mV over the 10 ns before the release, and every comparison over 50 ps had the right sign (the bench logs give each comparison's error and charge).

`make loop` prints the bench's figures and the rows above and then stops with an error, because row model_frequency_step gets no figure without the frequency step (`make frequency-step`).

Before the runs started in lock, the CI run gave one wrong sign at every corner, the first comparison after the release, with 874 to 1008 s of CPU for the transistor run and 945 to 1103 s for the settling run in series (see the notes on the first pump pulse and on the charge of a comparison).

## Limits of the method

The settling run holds the oscillator and divider to their fitted behaviour, so it does not show the ring's start-up, its supply sensitivity or the divider's delay. The phase step run shows those, over 20 reference cycles, not long enough to settle, and its frequency drifts with the ring's own start (note Transistor ring's start-up drift). The phase step on transistors and the model beside it run in CI at every corner (row model_phase_step). The frequency step runs only under `make frequency-step` (row model_frequency_step, listed in `signoff/pending`).

The reference path delay of the first reference edge after the reference starts is about 10 ps shorter than that of the later edges. In the transistor run at tt (`signoff sim signoff/pll.toml loop --corner tt`, schematic) ref_in to ref_pfd took 2601.7 ps at the first edge and 2609.7 to 2612.7 ps at the next eleven, and in the settling probe of the same run the first five reference edges took 2.728 to 2.753 ns from the source to ref_pfd.
