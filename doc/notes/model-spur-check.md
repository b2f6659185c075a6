# Fractional spur check on the behavioural model

The fractional spur rows are computed by the mixed method of *A 700-kHz Bandwidth ΣΔ Fractional Synthesizer With Spurs Compensation and Linearization Techniques for WCDMA Applications* (Section III). That method is checked against the ngspice behavioural model at one word, with cancellation on and off, on the largest spur from 100 kHz to 2.5 MHz. `fnpll.modelcheck.run_check` is the model's side of that check. It fills `model/loop_model.sp` for a run that starts near lock, runs it, and measures the oscillator's rising edges with `fnpll.spectrum.spur_level_dbc`. The keys and units of its `values` are listed in the module's docstring.

## Check word

The check runs at N.f = 13 + 1/16 = 13.0625 (653.125 MHz, fraction 65536). From reset the MASH 1-1-1's three accumulators return to zero after 32 reference cycles at this word, so its tones lie at multiples of 1.5625 MHz. The only one in the band is 1.5625 MHz, and the next lies at 3.125 MHz. At 13 + 1/32 the accumulators repeat only every 64 cycles (tones 0.78 MHz apart, three of them in the band), and the record would be longer. A word whose pattern repeats every 16 cycles or less has no tone in the band.

## Run

| Step | Time | What happens |
|---|---|---|
| Compile | | `model/vco.va` into `vco.osdi` and the logic (top `pll_logic_ivl`) into `pll_logic.vvp` in each run folder |
| Probe | 0 to 0.86 µs | Open loop with the detector and DAC window held off. The mean divider edge modulo 20 ns over the 32 cycles from 200 ns on gives `tdiv0`. |
| Start | 0 | Filter preset to the word's control voltage, the reference placed so that ref_pfd meets `tdiv0` (`tlate` 0) |
| Comparisons on | 150 ns | The detector and the DAC window are released once the logic's pipeline has filled |
| Settling | 150 ns to 2.15 µs | 100 reference cycles |
| Record | 2.15 to 16.87 µs | 736 reference cycles (23 pattern periods), ref_pfd edges 108 to 843 counted from the edge at `tdiv0` |

At this word the modulator's phase averages to zero over its pattern, so the open-loop mean divider edge is also the lock point with cancellation on.

The settling time comes from the sampled loop of `fnpll.linear` with the trial's values (Icp 141.7 µA, 144.1 MHz/V, the filter below). Its slowest closed-loop mode decays with a time constant of 21.5 reference cycles, and a phase step is down to 0.3 % after 101 cycles. The window then suppresses what is left at the record's start. Over the record the mean comparison error of the first and last pattern periods differed by less than 1.1 ps in the trial runs.

The record is a whole number of pattern periods and obeys two rules, because `spur_level_dbc` sums the power of ±5 bins about every local maximum in the band:

- The lowest tone of the pattern lies at least 10 bins from the carrier, so its summed lobe is clear of the carrier's.
- The first tone above the band lies at least 9 bins (its main lobe of 4 bins and a summed lobe of 5) beyond the band's top, so that no lobe summed about an in-band peak reaches into it.

At 13.0625 the second rule sets the length: 736 cycles put the 1.5625 MHz tone at bin 23, the band's top at bin 36.8 and the 3.125 MHz tone at bin 46. `record_cycles` applies both rules to any word and refuses a word that would need more than 1280 cycles.

The transient runs with a 5 ps step limit and `reltol=1e-5`, and `wrdata` writes 12 digits. ngspice keeps only the record. The rising edges of outp, div and ref_pfd are written to `outp_edges.txt`, `div_edges.txt` and `ref_pfd_edges.txt` and the waveform file (about 6 MB a microsecond) is deleted. Every comparison of the record must find its divider edge within half a reference period, or the run fails.

## Trial at tt

The trial was run by `python3 -m fnpll.modelcheck --tuning /tmp/modelcheck/vco/spec/vco/tt/tuning.csv --out /tmp/modelcheck/final5`, two ngspice processes side by side. Its figures are model figures: the behavioural loop in ngspice with the logic in Icarus. The oscillator law comes from the vco bench's tuning table at tt (schematic, `signoff sim signoff/pll.toml vco --corner tt`, 207 s of CPU). The pump, DAC and filter values are nominal trial values, not a fit.

| Value | Trial |
|---|---|
| Oscillator | band 8, f0 653.125 MHz at v0 0.8180 V, kvco 144.12 MHz/V (0.221 f per volt) |
| Pump | ipump 10 µA, code 12 from the logic, up_scale 1.08, dn_scale 1.10 |
| DAC | iunit 7.5 µA over the 5 ns window, source_scale 1.0, unit0 to unit31 drawn as 1 + 0.01 × N(0, 1) with numpy's `default_rng(1)` (0.91 % rms) |
| Filter | R1 6.97 kΩ, C1 77.5 pF, C2 7.71 pF, R3 5.11 kΩ, C3 0.83 pF |
| Trim gain | 186 |

| Cancellation | Largest spur, 100 kHz to 2.5 MHz | CPU (probe, run) |
|---|---|---|
| off | −39.84 dBc at 1.561 MHz | 36 s, 856 s |
| on | −44.99 dBc at 1.576 MHz | 36 s, 857 s |

The two runs took 15.9 minutes of wall time. With cancellation off the spur is the 1.5625 MHz tone of the pattern (a least-squares fit of that tone alone gives −39.99 dBc). With cancellation on, no tone of the pattern stands out. The DAC's code sequence at this word repeats only every 16384 reference cycles (the auxiliary modulator and the unit rotation), so its quantization is spread over tones 3 kHz apart, and the largest peak in the band is the sum of many of them over the lobe. That figure depends on the cycles recorded, so the mixed method must be evaluated over the same comparisons (108 to 843) for the two to agree.

## Numerical floor

The floor was judged by running the same start at several settings and comparing the oscillator edges over the first 320 cycles of the record (2.15 to 8.55 µs). Every run is a model run at tt with the trial values, cancellation on unless stated. The 8.55 µs runs were made with the first set-up, whose record ended there (`fnpll.modelcheck.fill_deck` with that span and the row's step limit and reltol, run through `fnpll.bench.Runner`). The 16.87 µs runs are the check's own, `python3 -m fnpll.modelcheck` as in the trial, with `--max-step 10e-12` for the 10 ps row.

| Step limit, reltol | Stop | CPU | Largest in-band spur | 1.5625 MHz tone alone, on and off | Edges against 2.5 ps, 1e-6 |
|---|---|---|---|---|---|
| 10 ps, 1e-3 (ngspice's default) | 8.55 µs | 232 s | −43.25 dBc at 1.676 MHz | −47.18, −41.15 dBc | 5.2 ps rms, in-band peak −47.5 dBc |
| 10 ps, 1e-5 | 8.55 µs | 394 s | −42.36 dBc at 1.709 MHz | −46.43 dBc, off not run | 1.3 ps rms, −48.5 dBc |
| 10 ps, 1e-5 | 16.87 µs | 685 s | −43.67 dBc at 1.585 MHz | −44.62, −39.80 dBc | 1.2 ps rms, −51.3 dBc (off −50.9 dBc) |
| 5 ps, 1e-5 | 8.55 µs | 412 s | −46.24 dBc at 1.946 MHz | −45.91 dBc, off not run | 1.0 ps rms, −53.1 dBc |
| 5 ps, 1e-5 (the check) | 16.87 µs | 857 s | −44.12 dBc at 1.754 MHz | −46.24, −40.19 dBc | 1.1 ps rms, −50.0 dBc (off −54.1 dBc) |
| 2.5 ps, 1e-6 | 8.55 µs | 766 s (off 796 s) | −45.53 dBc at 1.939 MHz | −46.20, −40.38 dBc | reference |

The last column is the largest in-band spur of the difference of two runs' edges, taken as a phase modulation of an ideal carrier. The 8.55 µs runs at 10 ps and 5 ps took `tdiv0` from a probe at ngspice's default settings (2.7140 ns), and the check's runs from a probe at its own settings (2.7118 ns).

The floor is not well below the spur with cancellation on. At the check's setting the edges differ from the tightest run by about 1 ps rms, and that difference reaches −50 to −54 dBc in the band, 4 to 9 dB under the cancellation-on spur. With cancellation on the largest peak is a sum over many close tones, so it follows that floor. Two runs at the check's setting whose starts differ by 2.2 ps read −46.24 and −44.12 dBc over the same cycles, and the full records at 10 ps and 5 ps read −43.21 and −44.99 dBc. The 1.5625 MHz tone alone holds within 0.4 dB among the 5 ps and 2.5 ps runs. The cancellation-off tone lies 14 dB above the floor at the check's setting and moved by 0.6 dB among the runs at 1e-5 or tighter.

Two parts of the floor were seen:

- With ngspice's default `reltol` (1e-3) the oscillator's phase wanders by about ±5 ps from one pattern period to the next, the same in the runs with cancellation on and off, and the tone with cancellation off reads 1.35 dB lower than at 1e-5. At `reltol=1e-5` the wander falls to about ±1 ps and the bins below 1 MHz drop by up to 20 dB, for 1.7 times the CPU time.
- The XSPICE bridges report an edge at the first time point after the crossing. The divider's delay from its oscillator edge spread over 27 to 37 ps at the default tolerance and over 27 to 31 ps at 1e-5, about one time step each, and the divider clock and both detector inputs carry such a delay. Going from 10 ps to 5 ps at 1e-5 costs 5 % more CPU time, and to 2.5 ps with 1e-6 1.9 times as much, but neither brought the difference between settings much below 1 ps rms, so the step alone does not set what remains.

The check therefore carries a model scatter of about ±1 to 2 dB on the cancellation-on spur at this word, which takes most of the 2 dB allowed. A detector and divider that place their output edges at the analog crossings, rather than at time points, would be the next step. It was not built.

## Failures met

**A short record took an out-of-band tone for the in-band spur.** The first set-up recorded 320 cycles (tone at bin 10) with ngspice's default tolerances and gave −31.45 dBc at 2.787 MHz with cancellation off. The 3.125 MHz tone lay at bin 20, only 4 bins beyond the band's top at bin 16, so a small noise peak at bin 14 summed part of that tone's lobe. The same 320 cycles of the 2.5 ps run and of the check's own run give −27.08 dBc at 3.016 MHz and −31.34 dBc at 2.764 MHz with cancellation off, so the error does not depend on the numerics. Cause: `spur_level_dbc` sums ±5 bins about any local maximum inside the band, including bins outside it. Fix: the record's second rule above (736 cycles at this word).

**Default tolerances left a slow wander.** See the first item of the numerical floor. Fix: `reltol=1e-5` for the check's runs.

**The co-simulation stalled at a 5 ps step with the default tolerances.** With a 5 ps step limit and `reltol` 1e-3 the run slowed to a crawl at 0.49 µs. From there the Icarus shim logged `XSPICE time is behind vtime` at time points about 1e-20 s apart, 2901 times, and the run had reached only 0.61 µs after 15 minutes of CPU, when it was stopped. With `reltol=1e-5` the same deck ran to 8.55 µs twice and to 16.87 µs in both trial runs without that message. Fix: the check uses the 5 ps step only together with `reltol=1e-5`.

**The edge times of a tight run were not increasing.** `wrdata` writes 9 significant digits by default, so at `reltol=1e-5` two time points 10 fs apart were written as the same time and `fnpll.measure.read_wrdata` refused the file. Fix: the deck sets `numdgt=12`.
