Design review
=============

The plan was reviewed before any design work by readers who had the requirements and the plan and nothing else.
They worked concrete cases by hand calculation and report only faults that they could show.
A second reading of the plan added the cases S1 to S5.
Each row gives the failing case, its severity, the fix that the design carries, and the test or run that covers it, with its state in this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - The ratio word changed on the falling edge of the divider output while the 2/3 cells read their bits at different times, so at N.f = 10.25 a ratio of 12 followed by 8 was counted as 12 in about a quarter of the cycles, and a ratio-7 cycle at 500 MHz left one VCO period of setup.
     - serious
     - The divider latches its word on its own output edge, and the logic presents the next word for a whole cycle, one cycle ahead.
     - Divider bench (row divider_sequence), sequence 7, 12, 7, 8, 19, 13 at 500 and 800 MHz with the word from kit flip-flops clocked by the divider output. Run at tt, ss_hot, ff_cold and both crossings on the schematic: no miscount in 28 cycles at each. The divider is one 2/3 cell and a loadable counter rather than a chain of 2/3 cells, because the chain miscounted ratio changes across 8 and 16 (doc/notes/divider-range-extension.md). That departure and the model spur run at 10.25 are listed in signoff/pending.
   * - R2
     - The first filter (C1 70 pF, C2 5 pF, R1 6 kΩ, R3 11 kΩ) peaked by 3.3 dB at ff_cold with N = 10 and by 4.35 dB at ss_hot with N = 16 and the pump 25 % high.
     - serious
     - R1 7 kΩ, C1 120 pF, C2 2.5 pF, R3 6 kΩ, C3 1 pF.
     - Row peaking (model_peaking) at every corner and ratio, and the noise budget at the two extremes. Not built yet, listed in signoff/pending.
   * - R3
     - A band span of 360 to 1150 MHz at tt tops out near 765 MHz at ss_hot and starts near 530 MHz at ff_cold, because a plain ring's speed moves from 0.66 to 1.38 of typical.
     - serious
     - The bands span 330 to 1250 MHz at tt, each at least 20 % wide, and the ring is biased from the constant-gm reference.
     - Rows vco_range_low, vco_range_high and band_overlap at every corner. Run at the three corners on the schematic: 303 to 1221 MHz at tt, 289 to 1081 MHz at ss_hot, 345 to 1454 MHz at ff_cold, least overlap 42 %. The two crossings were run once outside CI and cover 500 to 800 MHz with 1.6 % and 0.8 % to spare (doc/notes/vco-crossings.md).
   * - R4
     - The start-up trim could not converge, because the sampler's threshold sits at the static phase error plus its own offset and the echo that it correlated is small against the auxiliary modulator's spread.
     - serious
     - Two phases with one sampler, a DAC offset servo and then sign-sign LMS of g on undithered cycles.
     - Logic bench around the model with windows of 3.75, 5 and 6.25 ns and a 100 ps sampler offset. The trim is not built yet, listed in signoff/pending.
   * - R5
     - At a 3.75 ns window the unit charge fell short of one code's worth, so g rose above its range, and a ±16 clip plus a ±1 correction wrapped a five-bit field from +16 to −16.
     - serious
     - Unit charge 1.45 times nominal (7.25 µA for 5 ns), clip to −15 to +14 before the auxiliary modulator, whose output is −1 to +2, and a six-bit code.
     - Datapath testbench at 10.001 and 15.999 with g = 0.69 and 1.0 (code within ±16, no wrap). Run in Icarus (tests/test_rtl.py): the code stays within ±16 and never wraps at either word with g = 0.69 and g = 1.0.
   * - R6
     - Wake kept Δφ but restarted the divider aligned to the reference, so the DAC cancelled an error that the divider no longer had, and relock took 1.6 to 2.1 µs.
     - serious
     - The first ratio after release carries round(Δφ kept), the remainder stays in the code, and the release is clocked by ref_pfd.
     - Row relock (model_relock) at 125 °C. Standby is not built yet, listed in signoff/pending.
   * - R7
     - The transistor loop of several microseconds at a 25 ps step could take 35 to 70 minutes a corner, and the benches added up to about 240 CPU minutes.
     - serious
     - Time a 100 ns slice first, shorten the run, and use the specification's two-run replacement where a corner exceeds 30 minutes.
     - Slice timings in doc/notes/loop-timing.md. A 20 ns slice at tt took 120 s of CPU with default options and the loop projects to 3 to 3.7 hours a corner even with KLU, so the loop bench runs the two-run replacement (doc/loop.md, which gives each corner's CPU time from the bench log).
   * - R8
     - The static phase error is set by the DAC's standing charge (16 units each way at code 0), not by the pump, so 2 % imbalance is 100 ps at N = 10.
     - minor
     - The matched source is biased by the pump's replica loop, and the budget is 1.5 % imbalance.
     - Row static_phase_error (spe bench, 16 samples at every corner). Not built yet, listed in signoff/pending.
   * - R9
     - The divider output period is as short as 7 × 1.99 ns at N.f = 10.05, shorter than the 20 ns that the logic was to be timed at.
     - minor
     - The logic is timed with clk_div at 13.5 ns, and the divider output is high for at least three VCO periods.
     - Flow slack rows with clk_div at 13.5 ns. The flow is not built yet, listed in signoff/pending.
   * - R10
     - The charge doublet grows as Tvco², so jitter at N = 10 is about 11 ps against 8.5 ps near 800 MHz.
     - minor
     - Budget both ends, and report the worse of N.f = 10.02 and 15.99.
     - Row jitter (model_jitter). Not built yet, listed in signoff/pending.
   * - R11
     - Nothing held vctrl in the window during band search, and vctrl is 0 V at power-up.
     - minor
     - The filter has preset and vmid ports, and the bias block supplies vmid.
     - Filter preset switch in spice/filter.sp. Cold start in the model (stretch row) is not built yet.
   * - S1
     - In standby and band search nothing turns off the PFD, pump and DAC. With the divider held in reset the next ref_pfd edge sets up and nothing clears it, so the pump pulls the filter toward the supply, moves C1 by about 30 mV on wake, and drives 100 to 160 µA into vmid during band search.
     - serious
     - The PFD gets a reset input and dac_array an enable that gates the window. Both are asserted in standby and band search, and the PFD is released just after the ref_pfd edge that starts the ring. The model carries the same signals.
     - Isolation-switch bench and model_relock. The detector's clear input is built and used by the loop bench. The DAC window gate and the sequencing of standby and band search are not built yet, listed in signoff/pending (case-idle-pump).
   * - S2
     - The integer-mode trim runs at N × 50 MHz, which the band chosen for N.f may not reach (N.f = 10.98 needs 549 MHz, the trim 500 MHz).
     - serious
     - Search the band for N × 50 MHz before the trim, then search again for N.f before fractional mode.
     - Logic bench with words just below an integer. Not built yet, listed in signoff/pending (case-trim-band).
   * - S3
     - Wake leaves up to half a VCO period of phase error, because the first ratio corrects only whole periods, and a relock run entered at the largest Δφ never shows it.
     - serious
     - Subtract the remainder from Δφ at wake and restore it slowly, well below 100 ppm. Run model_relock with remainders near +0.5 and −0.5.
     - model_relock. Not built yet, listed in signoff/pending (case-wake-remainder).
   * - S4
     - A plain binary band search can end one band short, on a band that cannot reach the target, although its neighbour holds it.
     - serious
     - After the last bit, compare the counts of the two bands on either side of the target and keep the nearer.
     - Logic bench sweeping targets across every band boundary. Not built yet, listed in signoff/pending (case-band-rounding).
   * - S5
     - A clk_div period shorter than the timed 13.5 ns while the loop settles can store a wrong Δφ, and a running sum never forgets it.
     - serious
     - Δφ is formed each cycle from the second difference of the third MASH accumulator's residue, so an upset clears within three cycles.
     - Datapath testbench with an upset planted in the residue history. Run in Icarus: the residue-based phase error equals the running sum in every cycle of the normal runs, and an upset planted in the testbench clears within three cycles. The same upset in the running-sum design never cleared.
