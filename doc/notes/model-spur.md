# Fractional spur bench

The model_spur bench (`benches/model_spur.py`) judges the rows fractional_spur, fractional_spur_off and spur_reduction. The spurs of words near an integer fall at offsets of tens of kilohertz to a few megahertz, so a spectrum needs records of hundreds of microseconds, which the ngspice model (about 30 s of CPU a microsecond of loop) cannot give at every corner. The bench therefore uses the mixed per-cycle method of *A 700-kHz Bandwidth ΣΔ Fractional Synthesizer With Spurs Compensation and Linearization Techniques for WCDMA Applications*, Section III. The logic's own ratio and DAC sequences come from Icarus, each cycle's charge from a charge model fitted to the schematic at the bench's corner, and the output phase from the sampled linear loop. Every spur figure is therefore a model figure on parameters fitted from the schematic. At tt the bench also checks the method against the ngspice model at one word.

## Runs

The bench runs at most two ngspice processes at a time.

| Run | Deck or tool | What it gives |
|---|---|---|
| tuning | `benches/vco.sp` (the oscillator bench's own deck), bands 2 to 12 | band, vctrl and KVCO of each word |
| filter | `benches/filter_ac.sp` | R1, C1, C2, R3 and C3 from the filter's admittance and transfer (`fnpll.linear.fit_filter`), which must fit within 3 % |
| units_SEED | `benches/dac_units.sp` | each unit's current and the 16-unit source's under a mismatch draw, against nominal |
| pulsed | `benches/pumpdac.sp` with the short plan of `fnpll/pulsed.py` | the pump's charge curve, the DAC's codes, the standing charge and the memory, one transient for each pump code (9, 12 and 14) with out at the median vctrl of that code's words |
| logic | `benches/logic_codes.sv` in Icarus through `fnpll/sequences.py` | ratio, divider phase, enabled units and the 32-bit enable vector of every comparison, with cancellation on and off |
| check_on, check_off | `model/loop_model.sp` through `fnpll/modelcheck.py`, at tt only | the ngspice model's spur at N.f = 13 + 1/32 with the same straight-line values |

The unit deck holds the bias block, cp_bias and the DAC array, with the window held open, the pump idle and out held at 0.9 V by the measuring source. The bias enable and wen have tie cells of their own, started at their levels by nodesets (see the note Bias left off by a shared tie cell). A selector enables one unit at a time through a 1 kΩ source, and a DC sweep of the selector from −1 (no unit) to 31 gives the source's current and each unit's as the drop of the current into out. The kit's mismatch models are switched on by `.param mc_mm_switch = 1` and the seed is set by `.option seed=SEED`, which the bench places above the corner's header (see Failures met). After `alterparam mc_mm_switch = 0` and `reset` the same process gives the nominal source and unit. The bench's draw is seed 1.

## Method

### Charge of a cycle

For every comparison the logic gives the divider's phase error in VCO periods and the units enabled for the window. The charge of the cycle (`fnpll.spur.CurveCharges`) is the sum of three parts.

- The pump's measured curve at the cycle's timing error, interpolated between the steps of the short plan and continued on its end slopes. The steps ran at DAC code 0, so the curve holds the DAC's standing charge at code 0 with its bend through zero.
- The DAC's measured curve at the cycle's code, counted from code 0, plus the memory times the code of the cycle before (`pulsed.CodeFit.charges`).
- What the cycle's own units and the source depart from nominal: the unit charge Q times 16 (s_source − 1) less the sum of (s_k − 1) over the enabled units k, with each scale s from the unit deck.

A constant timing offset is found so that the mean charge is zero, as in lock. The pump's charge above its charge at zero error sits half the timing error after the comparison and the DAC's on it, which gives each cycle's dipole (the charge doublet), as in `noise.fitted_charge_sequences`.

The trim gain is the one that cancels the fitted pump with the mean unit of the draw, g = S × 20 ns / (8 (code + 1) Q s̄) rounded to 1/256, where the trim settles. Each word runs at its own pump code's gain.

### Loop and spectrum

The charges become a current of charge times the reference rate, the dipoles add −j 2π f times the dipole, and the pump transfer of the sampled loop (`fnpll.linear.pump_transfer`, with Icp the mean fitted slope and KVCO at the word) gives the output phase bin by bin. That product is circular, so each logic run holds 1024 comparisons more than the record, and those first ones, into which the record's end wraps, are dropped. The loop's response has died away well within those 20 µs.

The record of 16384 comparisons (328 µs, bins of 3.05 kHz) keeps 100 kHz 33 bins from the carrier and the fundamental of a word 2⁻¹⁰ from an integer 16 bins from it. The bench fails if a record leaves the band's low end or the word's own fractional spur within 8 bins of the carrier. The phase goes through a 4-term Blackman-Harris window (`fnpll.spectrum.sequence_spur_dbc`, which shares the lobe sum of `spur_level_dbc`), and the largest main lobe with its peak between 100 kHz and 2.5 MHz is the word's spur. A tone of peak phase β reads 20 log10(β/2) dBc.

A word whose modulator pattern is long gives shaped quantization noise as well as tones, and a main lobe of noise reads like a tone whose level falls by 3 dB each time the record doubles. The bench logs beside each spur how far it stands above the floor of the bins around it (the lower quartile of 256 bins, scaled to a lobe), and prints that margin for the two worst spurs. A lobe within a few decibels of its floor is noise, and its level is an upper bound on any tone there. The worst spurs at every corner run so far come from N.f = 13 + 1/32, whose pattern repeats every 64 cycles, so they are tones.

### Words

| N | Words | Why |
|---|---|---|
| 10 | 10 + 2⁻¹⁰, 10.001, 10.01, 10.02, 10.25 | near-integer words, and 10.25, the word of the divider's ratio latch in the first review |
| 13 | 13 + 2⁻¹⁰, 13.005, 13 + 1/32 | near-integer words, and the method check's word |
| 15 | 15 + 2⁻¹⁰, 15.003, 15.04 | near-integer words |

The fractional spurs of the near-integer words and of 13 + 1/32 fall between 49 kHz and 2 MHz, so the spurs themselves or their harmonics lie in the band. At N.f = 10.25 the modulator's pattern has no line in the band with cancellation off, and with cancellation on the auxiliary modulator's pattern gives lines there.

## Printed figures

| Figure | Meaning |
|---|---|
| spur_on_dbc, spur_off_dbc | worst spur over the words with cancellation on and off |
| reduction_db | spur_off_dbc less spur_on_dbc |
| spur_on_word, spur_on_offset_mhz, spur_off_word, spur_off_offset_mhz | word and offset of each worst spur |
| spur_on_over_floor_db, spur_off_over_floor_db | how far each worst spur stands above the floor around it |
| method_check_db | the ngspice model's level less the mixed method's at the mixed method's largest spur, the larger in size of cancellation on and off (tt only) |

The log gives each word's two spurs, the fits and the method check, and the run folder keeps `spur_words.csv` (every word and draw), `spur_summary.csv` (worst draw of each word) and `spur_spectrum.csv` (the spectra with cancellation on and off at the word of spur_on_dbc), from which `doc/plots.py --spur FOLDER` draws `doc/img/spur.png`.

## Results

The figures come from `signoff sim signoff/pll.toml model_spur --corner CORNER --out FOLDER` on the working tree, one corner at a time on a shared machine. They are model figures (mixed per-cycle method) on parameters fitted from the schematic at the corner, with mismatch seed 1.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| spur_on_dbc (word, offset) | −44.14 (13 + 1/32, 2.344 MHz) | −45.72 (13 + 1/32, 1.562 MHz) | −43.41 (13 + 1/32, 2.344 MHz) |
| spur_on_over_floor_db | 24.7 | 27.8 | 24.1 |
| spur_off_dbc (word, offset) | −36.73 (13 + 1/32, 1.562 MHz) | −38.67 (13 + 1/32, 1.562 MHz) | −36.65 (13 + 1/32, 1.562 MHz) |
| reduction_db | 7.41 | 7.06 | 6.76 |
| method_check_db | −1.09 | not run | not run |
| trim gain at N = 10, 13, 15 (1/256) | 192, 190, 191 | 184, 184, 181 | 195, 193, 194 |
| up and down slope at code 9 over 100 µA | 1.084, 1.107 | 0.996, 1.026 | 1.155, 1.178 |
| seed 1: mean unit, unit spread (rms), source over 16 mean units | 0.970, 0.74 %, 0.999 | 0.971, 0.63 %, 0.999 | 0.971, 0.86 %, 0.999 |

The row fractional_spur holds at every corner with 8 to 11 dB to spare. The stretch row spur_reduction is missed at every corner (see Failures met).

![Fractional spur at tt](../img/spur.png)

The plot comes from the tt run above, at its worst word.

### Words at tt

| N.f | Cancellation on (dBc at MHz) | Cancellation off (dBc at MHz) |
|---|---|---|
| 10 + 2⁻¹⁰ | −54.11 at 0.610 | −47.53 at 2.002 |
| 10.001 | −54.21 at 1.651 | −50.26 at 2.187 |
| 10.01 | −50.66 at 0.500 | −49.57 at 2.346 |
| 10.02 | −52.87 at 1.000 | −49.99 at 1.872 |
| 10.25 | −64.87 at 2.040 | no line in the band |
| 13 + 2⁻¹⁰ | −50.10 at 0.610 | −45.30 at 2.002 |
| 13.005 | −49.69 at 0.250 | −46.60 at 2.331 |
| 13 + 1/32 | −44.14 at 2.344 | −36.73 at 1.562 |
| 15 + 2⁻¹⁰ | −53.29 at 1.539 | −44.27 at 2.002 |
| 15.003 | −48.39 at 0.150 | −46.16 at 2.437 |
| 15.04 | −48.76 at 2.000 | −46.26 at 2.443 |

The spurs of 10.001, 10.01, 10.02, 13.005, 15.003 and 15.04 with cancellation off, and of 10.001 and 10.02 with it on, stand less than 7 dB above the floor around them, so they are lobes of shaped noise and bound the tones there from above. At 10.25 with cancellation off the modulator's pattern has no line between 100 kHz and 2.5 MHz, and the figure is the window's floor.

### What sets the spur

The bench's own functions were run again on the tt run's fitted data at N.f = 13 + 1/32 (pump code 12, g = 190/256) with parts of the charge model removed (a scratch script, not in the repository).

| Charge model | Cancellation on (dBc at MHz) |
|---|---|
| as the bench: measured curves, mismatch, doublet | −44.14 at 2.344 |
| without the mismatch | −44.48 at 2.344 |
| without the doublet | −47.56 at 2.344 |
| measured curves alone, no mismatch, no doublet | −47.48 at 2.344 |
| straight pump and DAC lines, no mismatch, with the doublet | −47.49 at 2.344 |
| straight pump, measured DAC, no mismatch, no doublet | −61.46 at 0.781 |
| straight lines, no mismatch, no doublet | −63.67 at 2.271 |

With cancellation off the spur is the modulator's own line at 1.5625 MHz (−36.73 dBc as the bench, −38.89 dBc on straight lines without the doublet), which the loop passes. With cancellation on, what remains comes in equal parts from two sources that the DAC cannot cancel at any code. The first is the pump's own curve: at code 12 with out at 0.80 V the up slope is 3.2 % below the down slope, and the curve bends within 100 ps of zero, so the charge holds a part even in the timing error that folds the modulator's pattern into the band. The second is the charge doublet: the pump's charge sits half the timing error after the comparison and the DAC's is centred on it, which leaves a dipole of S t²/2 each cycle. Either alone gives about −47.5 dBc, and together they give −44.5 dBc. The DAC's own quantization (the auxiliary modulator's step) and its memory lie 14 to 16 dB lower, and the unit mismatch of this draw adds 0.3 dB, because the rotation shapes it.

### Method check

At tt the bench gives the ngspice model (`fnpll.modelcheck.run_check`) the straight lines that the fit gives: the pump at the fitted up and down slopes, each unit at its fitted charge over 5 ns times its scale, the source at 16 units times its scale, the fitted filter with the model's isolation switch (1/gon, 100 Ω) taken out of R1, KVCO at the word, and the same trim gain. The mixed method is then run on the same values (`fnpll.spur.LineCharges` and `line_loop`, with the model's detector reset time, window and switch read from `model/behavioural.sp`) and on the same logic sequences. The model's level is read at the mixed method's largest spur from the model's own oscillator edges (`outp_edges.txt` of each check run), with the same lobe sum.

| Cancellation | Mixed method on the model's lines (dBc at MHz) | ngspice model at that offset (dBc) | Difference (dB) | The model's own largest (dBc at MHz) |
|---|---|---|---|---|
| on | −42.61 at 2.344 | −43.07 | −0.46 | −43.07 at 2.343 |
| off | −36.24 at 1.562 | −37.33 | −1.09 | −37.33 at 1.562 |

The tt run printed method_check_db = −1.09, within the 2 dB that the method is held to. The two check runs took 980 and 973 s of CPU and their probes 71 and 75 s, run side by side. The check runs at tt only, because it costs two and a half times the rest of the bench.

The bench's first version compared each side's own largest spur. In its development run at tt the model's first record (640 cycles after 100 settling cycles) read −40.96 dBc with cancellation on at about 0.7 MHz, 5 dB above the mixed method there, because the loop's start still rang in the record (the mean phase over each period of the pattern swung from +26 to −24 mrad and back). The bench printed method_check_db = 2.38. Read at the mixed method's largest spur (2.344 MHz) on the same edges, the same run agreed within 0.74 dB on and 0.60 dB off, and the bench now compares the two there. The model's record is now 768 cycles with a 5 ps step limit, and its own largest spur falls on the same line as the mixed method's.

## The full sweep

`make spur-sweep` runs the same bench with `--sweep` (configuration entry model_spur_sweep, not in CI) at the corner in `SPUR_CORNER` (tt by default): 32 words, five near each integer from 10 to 15 (N + 2⁻¹⁰, N + 0.002, N + 0.005, N + 0.01, N + 0.03) with 10.25 and 13 + 1/32, under ten mismatch draws (seeds 1 to 10), with records of 65536 comparisons. Its log goes to `runs/spur_sweep/CORNER.log`, the run folder to `runs/spur_sweep/CORNER/`, and the worst draw of each word to `runs/spur_sweep/summary_CORNER.csv`. The method check does not run in the sweep.

The last run, `make spur-sweep` at tt on the working tree (model figures on parameters fitted from the schematic), printed spur_on_dbc = −43.59 (N.f = 13 + 1/32 at 2.344 MHz, seed 7, 53.8 dB over its floor), spur_off_dbc = −36.70 (13 + 1/32 at 1.562 MHz, seed 4) and reduction_db = 6.90. It took 56.7 minutes of wall time and 62.1 minutes of CPU, 25.2 of them in ngspice (978 s for the pulsed run of pump codes 9 to 14, 26 to 68 s for each unit draw). `runs/spur_sweep/summary_tt.csv`, which the bench writes and the target copies, holds the worst draw of each word, and the run folder every word and draw.

| Words | Cancellation on, worst draw (dBc) | Cancellation off, worst draw (dBc) |
|---|---|---|
| N + 2⁻¹⁰, N = 10 to 15 | −54.1 to −48.4 | −47.5 to −44.2 |
| N + 0.002, 0.005, 0.01 and 0.03 | −57.6 to −46.2 | −55.1 to −46.9 |
| 10.25 | −50.7 (seed 7) | no line in the band |
| 13 + 1/32 | −43.6 (seed 7) | −36.7 (seed 4) |

With these longer records the words N + 0.002 to N + 0.03 show their fractional spur itself at 0.1, 0.25, 0.5 and 1.5 MHz, and it is as large with cancellation on as with it off (−1.8 to +2.5 dB apart), because it comes from the pump's curve and the doublet, which the DAC does not cancel. That spur rises with N, from about −55 dBc at N = 10 to about −47 dBc at N = 14 and 15. The worst draw with cancellation on is seed 7 at 24 of the 32 words. Its units run 5.6 % below nominal, so the trim gain rises (194/256 against 183 with nominal units at N.f = 14.01). At 14.01 the bench's functions give −46.15 dBc with that draw, −46.78 dBc with nominal units and −46.80 dBc with the draw divided by its own mean (a scratch script on the sweep's fitted data), so the common shift sets the difference, not the units' spread. The unit deck puts the bias block's share of that shift on the DAC alone, while in the product the pump's current would move with it and hold the gain nearer nominal, so this draw reads about 0.6 dB high.

The first run of the target stopped on a band without a peak at N.f = 10.25 (see Failures met), and its log and run folder were replaced by the run above.

## Run time

| Corner | ngspice CPU: units, tuning, pulsed | Method check (CPU) | Whole bench: CPU, wall time |
|---|---|---|---|
| tt | 82 s, 146 s, 525 s | 2099 s (two probes and two runs) | 48.9 min (about 14 min without the check), 31.1 min |
| ss_hot | 50 s, 118 s, 551 s | not run | 12.8 min, 11.7 min |
| ff_cold | 105 s, 206 s, 634 s | not run | 16.5 min, 14.4 min |

The whole bench's CPU is the user and system time of `signoff sim`, which holds the Icarus runs (22 of 17408 comparisons, about 2.2 s each) and the Python besides ngspice. The machine ran other benches at the same time, which inflates these times. The pulsed run sets most of the time: three transients of the short plan's 21 cycles. Without the check the bench takes 13 to 17 minutes of CPU a corner, above the 10 minutes that were aimed at for CI, and the check adds 35 minutes at tt.

## Failures met

**Seed after the header.** The corner's header sets `.option seed=1`, and ngspice keeps the first seed option that it reads ("Multiple 'option seed' found"), so a seed option after the header left every draw at seed 1 (seeds 1 and 2 gave the same currents to the last digit). The bench now writes `.option seed=SEED` on the line after the title, above the header, and seeds 1 and 2 give different draws.

**DC points under the sign-off settings.** Under the ngspice settings that signoff gives its runs (`ngbehavior=hsa` among them), every point of the unit sweep went through dynamic gmin stepping, and the first unit deck, with 33 points for the draw and 33 for the nominal devices, took 83 s of CPU at tt against 14 s outside signoff. Raising the DC iteration limit (`itl2=300`) made it slower (181 s), and a smooth selector with four points a unit slower still. Each point costs the same even when nothing changes between points (five points with no unit enabled, 14 s with the nominal pair). The nominal devices are alike, so their sweep now stops after unit 0, which leaves 35 points and 50 to 85 s of CPU on a shared machine.

**Bands at ss_hot.** With bands 2 to 11 the tuning sweep put 750 MHz in band 11 at ss_hot, at the edge of the sweep, and the bench stopped there (`fnpll.tuning.check_sweep`). It sweeps bands 2 to 12 again.

**A band without a peak.** The first run of `make spur-sweep` at tt stopped after 33 minutes (44.5 minutes of CPU, 1285 s of it the pulsed run of six pump codes) at N.f = 10.25 with cancellation off: "no spectral peak between 100000 Hz and 2.5e+06 Hz". The modulator's pattern there repeats every four cycles, so the record of 65536 comparisons holds lines at 12.5 MHz and its multiples only, and the band holds nothing but a falling skirt without a local maximum. A band without a peak now gives the lobe about its strongest bin (`fnpll.spectrum.band_ceiling`), which bounds any tone there, and the bench goes on. The records of 16384 comparisons had found a peak in the rounding noise at about −210 dBc.

**Noise read as spurs.** The first version took the largest lobe in the band as the spur. For words with long patterns that lobe held shaped quantization noise, 2 to 5 dB above its floor, and with cancellation off it outweighed the fractional spur, so the reduction between off and on read only 1 to 4 dB at those words. The bench now logs and prints each spur's margin over its floor. The row figures still take the largest lobe, which for a noise lobe is an upper bound on the tone.

**Reduction below the stretch row.** The worst spur falls by about 7.4 dB with cancellation on at tt, against the stretch row's 10 dB, because the pump's curve and the charge doublet set what is left (see What sets the spur). Neither part can be cancelled by the DAC's code: the curve's part is even in the timing error, and a fixed shift of the window moves the DAC's centroid by the same time in every cycle, which cancels a dipole linear in t but not S t²/2. The reference design's remedy for both (its Section VI) is a fixed pulse of current at each comparison that keeps the pump on one side of zero, where its curve is straight, and the doublet would then also need a DAC pulse whose centroid follows the divider edge. Neither is built, and the stretch row gates nothing.

## Left out

- The pump's own mismatch (cp_bias) and the detector's, which the unit deck does not draw, and the bias block's shift of the pump's current, which would move with the DAC's.
- The level of out of each word: each pump code is fitted once, at the median vctrl of its words (10.25 lies 0.1 V above its code's level).
- The oscillator's gain across the control ripple, the divider's own delay and the window's timing.
- A DAC memory longer than one cycle and the DAC's departure from its curve between the measured codes.
