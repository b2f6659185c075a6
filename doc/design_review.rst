Design review
=============

The plan was reviewed before any design work by readers who had the requirements and the plan and nothing else.
They worked concrete cases by hand calculation and report only faults that they could show.
A second reading of the plan added the cases S1 to S5.
The first loop on transistors was reviewed after it landed, with short runs on the project's own netlists, which added the findings R12 to R20.
The logic, model and corners were reviewed after they landed, with reruns of the model benches, a fresh clone set up from the README, and cases run against the landed logic and blocks, which added the findings R21 to R33.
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
     - R1 7 kΩ, C1 120 pF, C2 2.5 pF, R3 6 kΩ, C3 1 pF in the plan. After the ring's gain was repaired (R13) the filter became R1 6.5 kΩ, C1 77 pF, C2 7.7 pF, R3 4.8 kΩ, C3 0.83 pF (doc/notes/filter-design.md).
     - Row peaking (model_peaking, sampled loop with the ring's gain, the pulsed pump and the filter fitted at each corner) at every corner over N = 10 to 16. In CI: worst 2.09 dB at tt, 2.13 dB at ss_hot, 2.24 dB at ff_cold, model fitted from the schematic; a development run with the pump 25 % off gave 2.63 dB (doc/notes/model-peaking.md). The fault filter_resistor (R1 drawn in plain poly) gives 10.6 to 14.6 dB.
   * - R3
     - A band span of 360 to 1150 MHz at tt tops out near 765 MHz at ss_hot and starts near 530 MHz at ff_cold, because a plain ring's speed moves from 0.66 to 1.38 of typical.
     - serious
     - The bands span 330 to 1250 MHz at tt, each at least 20 % wide, and the ring is biased from the constant-gm reference.
     - Rows vco_range_low, vco_range_high and band_overlap at every corner. The repaired ring (R13) gives 276 to 1469 MHz at tt, 233 to 1321 MHz at ss_hot and 330 to 1665 MHz at ff_cold, least overlap 22 %, on the schematic in the vco bench in CI. The four crossings were run once outside CI and hold, least overlap 18 % (doc/notes/vco-crossings.md). The passive crossing of ss_hot with res and cap low first missed the overlap, because the bias block landed on a false operating point there; a clamp diode fixed it, and the bias_op bench prints the operating-point currents.
   * - R4
     - The start-up trim could not converge, because the sampler's threshold sits at the static phase error plus its own offset and the echo that it correlated is small against the auxiliary modulator's spread.
     - serious
     - Two phases with one sampler, a DAC offset servo and then sign-sign LMS of g on undithered cycles.
     - Row logic_bench (the logic bench, RTL in Icarus around a per-cycle twin of the behavioural model, whose phase-step response agrees with the ngspice model's within 1.2 % of its peak) with windows of 3.75, 5 and 6.25 ns and a 100 ps sampler offset: the trim (rtl/trim.sv) ends at g = 246, 243, 183 and 148 against 248.9, 246.3, 185.9 and 148.4 fitted from the pulsed pump and DAC run that the logic bench makes at tt on the schematic. The twin takes its pump ratios, unit current and source scale from that run and carries the charge doublet (doc/notes/logic-twin-pulsed.md).
   * - R5
     - At a 3.75 ns window the unit charge fell short of one code's worth, so g rose above its range, and a ±16 clip plus a ±1 correction wrapped a five-bit field from +16 to −16.
     - serious
     - Unit charge 1.45 times nominal (7.25 µA for 5 ns), clip to −15 to +14 before the auxiliary modulator, whose output is −1 to +2, and a six-bit code.
     - Datapath testbench at 10.001 and 15.999 with g = 0.69 and 1.0 (tests/test_rtl.py), and row logic_bench with the trim at a 3.75 ns window at both words: the code stays within ±16 and never wraps, and the trim ends at g = 246 and 243, away from its range ends. The trim's offset code is added ahead of the clip. Run in Icarus.
   * - R6
     - Wake kept Δφ but restarted the divider aligned to the reference, so the DAC cancelled an error that the divider no longer had, and relock took 1.6 to 2.1 µs.
     - serious
     - The first ratio after release carries round(Δφ kept), the remainder stays in the code, and the release is clocked by ref_pfd.
     - Row relock (model_relock) at 125 °C. The standby sequencer presents round(Δφ) as the first ratio's offset and releases on ref_pfd, and is joined to the datapath in rtl/pll_logic.sv. model_relock runs the whole logic in the ngspice model at N.f = 10.02 with the blocks fitted at the corner and the isolation deck's droop, entering standby at the largest \|Δφ\| of the next 64 edges, at Δφ near 0 and with remainders near +0.5 and −0.5 (note System model). In `signoff sim` runs at 125 °C (model, fitted from the schematic, with the dump node held through standby) the worst of the four took 1.37 µs at tt, 1.65 µs at ss_hot and 1.45 µs at ff_cold from the wake's register write to 100 ppm, so the row is missed at ss_hot (signoff/pending). Every wake starts with a frequency kick of about +1900 ppm from the ring's start-up delay at the first comparison, and the tail after it sets the figure (note Relock after standby). Row logic_bench enters standby at the cycle of largest magnitude of Δφ around the twin and checks the first three comparisons after wake.
   * - R7
     - The transistor loop of several microseconds at a 25 ps step could take 35 to 70 minutes a corner, and the benches added up to about 240 CPU minutes.
     - serious
     - Time a 100 ns slice first, shorten the run, and use the specification's two-run replacement where a corner exceeds 30 minutes.
     - Slice timings in doc/notes/loop-timing.md. A 20 ns slice at tt took 120 s of CPU with default options and the loop projects to 3 to 3.7 hours a corner even with KLU, so the loop bench runs the two-run replacement (doc/loop.md, which gives each corner's CPU time from the bench log).
   * - R8
     - The static phase error is set by the DAC's standing charge (16 units each way at code 0), not by the pump, so 2 % imbalance is 100 ps at N = 10.
     - minor
     - The matched source is biased by the pump's replica loop, and the budget is 1.5 % imbalance.
     - Row static_phase_error (spe bench, 16 samples at every corner, fault replica_swap). In CI on the schematic, the worst of 16 samples is 98.4 ps at tt, 105.4 ps at ss_hot and 116.0 ps at ff_cold. The bench now runs pump codes 15 and 9 as two processes on one mismatch draw, with one kit buffer for each enable level, which moved every later device's draw, so these are new draws; the CI run before gave 139.0, 138.8 and 138.3 ps (doc/notes/spe-bench.md).
   * - R9
     - The divider output period is as short as 7 × 1.99 ns at N.f = 10.05, shorter than the 20 ns that the logic was to be timed at.
     - minor
     - The logic is timed with clk_div at 13.5 ns, and the divider output is high for at least three VCO periods.
     - Flow slack rows with clk_div at 13.5 ns. The flow is not built yet, listed in signoff/pending.
   * - R10
     - The charge doublet grows as Tvco², so jitter at N = 10 is about 11 ps against 8.5 ps near 800 MHz.
     - minor
     - Budget both ends, and report the worse of N.f = 10.02 and 15.99.
     - Row jitter (model_jitter), the worse of N.f = 10.02 and 15.99. In CI at tt: 12.6 ps at 10.02 and 11.5 ps at 15.99, with the pump and DAC charges fitted from the bench's own pulsed run, an estimate from simulated sensitivities and device noise (doc/notes/noise-budget.md, doc/notes/jitter-pulsed-charges.md).
   * - R11
     - Nothing held vctrl in the window during band search, and vctrl is 0 V at power-up.
     - minor
     - The filter has preset and vmid ports, and the bias block supplies vmid.
     - Filter preset switch in spice/filter.sp. The logic holds preset from reset through the first band search, and the band search's testbench checks that no count runs more than 2 mV from vmid. The cold start runs in the ngspice model around the whole logic (stretch row cold_start, model_coldstart, note System model), and the logic bench runs cold starts around the twin.
   * - S1
     - In standby and band search nothing turns off the PFD, pump and DAC. With the divider held in reset the next ref_pfd edge sets up and nothing clears it, so the pump pulls the filter toward the supply, moves C1 by about 30 mV on wake, and drives 100 to 160 µA into vmid during band search.
     - serious
     - The PFD gets a reset input and dac_array an enable that gates the window. Both are asserted in standby and band search, and the PFD is released just after the ref_pfd edge that starts the ring. The model carries the same signals.
     - The isolation-switch bench is built and runs the standby state, the entry and the wake on the schematic at 125 °C (note Isolation-switch bench). It found out drooping by 9 to 191 mV in 100 µs and the pump's dump node not recovered when the ring was released. The dump hold amplifier now keeps dump at vctrl through standby, so out droops by 5.2 to 6.9 mV, through junction leakage alone, and dump has restarted 80 to 127 ns after the pump, before the release (schematic, isolation bench at 125 °C; notes Out droop in standby and Pump restart after standby). model_relock applies the deck's droop and its control voltage at the ring's release, with a pump that restarts at once as the deck's now nearly does. The detector's clear input and the DAC array's window gate (wen) are built, and the logic drives both. With wen low and the enables stepping, the pumpdac bench on the schematic gives at most 0.15, 0.24 and 0.10 fC a cycle at tt, ss_hot and ff_cold (doc/notes/dac-window-gate.md). Row logic_bench checks that clear is high and wen low in every cycle of standby.
   * - S2
     - The integer-mode trim runs at N × 50 MHz, which the band chosen for N.f may not reach (N.f = 10.98 needs 549 MHz, the trim 500 MHz).
     - serious
     - Search the band for N × 50 MHz before the trim, then search again for N.f before fractional mode.
     - Row logic_bench with cold starts at 10.98 and 13.999: the sequencer searches band 6 for 10.98 and locks there, then band 5 for the trim, and puts band 6 back; bands 9 and 8 for 13.999. Run in Icarus around the twin.
   * - S3
     - Wake leaves up to half a VCO period of phase error, because the first ratio corrects only whole periods, and a relock run entered at the largest Δφ never shows it.
     - serious
     - Subtract the remainder from Δφ at wake and restore it slowly, well below 100 ppm. Run model_relock with remainders near +0.5 and −0.5.
     - Row relock (model_relock) enters standby with the kept remainder at +0.4998 and −0.4803 VCO periods at N.f = 10.02 in the ngspice model at 125 °C and relocks within 1.29 to 1.65 µs in `signoff sim` runs at 125 °C (model, fitted from the schematic; notes System model and Relock after standby). The split and the slow restore (12.2 ppm at N.f = 10) are built in rtl/standby.sv and used by the datapath, and the detector skips the three comparisons whose codes were formed before standby. Row logic_bench wakes with remainders near +0.5 and −0.5 around the twin and checks the first three comparisons.
   * - S4
     - A plain binary band search can end one band short, on a band that cannot reach the target, although its neighbour holds it.
     - serious
     - After the last bit, compare the counts of the two bands on either side of the target and keep the nearer.
     - Row logic_bench: cold starts at targets 1 % on both sides of every band boundary of the twin's band table (from the vco bench at tt) keep the nearer band every time. The band search's own testbench sweeps 97 targets. Run in Icarus. The search of 32-cycle windows resolves 0.8 % on that table and 1.05 to 1.5 % over tables scaled from 0.85 to 1.15 of it (Python model of the count, note Band search), which is finer than the overlap of the ring's bands at every corner but not than the specification's least overlap of 10 % of a span.
   * - S5
     - A clk_div period shorter than the timed 13.5 ns while the loop settles can store a wrong Δφ, and a running sum never forgets it.
     - serious
     - Δφ is formed each cycle from the modulator's state, first from the second difference of the third accumulator's residue and now from the first stage's delayed sum and the later stages' carries (R15), so an upset clears within three cycles.
     - Datapath testbench with an upset planted in the modulator's history (doc/notes/rtl-dphi-upset.md). Run in Icarus: the phase error equals the running sum in every cycle of the normal runs, and a planted upset clears within three cycles. The same upset in the running-sum design never cleared.
   * - R12
     - The ring's current was 98 % a fixed floor, the bias block's 10 µA multiplied by 112, so the reference's noise was multiplied too: about 41 ps rms from 10 kHz to 25 MHz from the bias path alone, against 5 ps planned for the ring.
     - serious
     - The floor mirror's gate is low-passed by an 11 MΩ poly resistor and a 10 pF MIM capacitor (corner near 1.3 kHz), bypassed while en is low so that it starts at its working level, and the floor mirror is 40/8. The bias block is now a bandgap current reference.
     - .noise of the ring supply current (doc/notes/vco-supply-noise.md): 78.8 pA/√Hz at 100 kHz against 1033 before, on the schematic at tt. Row jitter (model_jitter) from the ring's impulse sensitivity and .noise at the cycle's bias points: the supply current's share fell from 37.5 ps on the first ring to 9.3 ps in CI at N.f = 10.02, an estimate from simulated sensitivities and device noise, drawn by source in doc/img/phase_noise.png.
   * - R13
     - The ring's gain was 0.41 × f per volt at tt against the 0.22 that the filter was sized for, so the closed-loop bandwidth was 3.7 to 5.9 MHz at tt against 2.5 MHz, and the plan's method gave 3.21 dB of peaking at N = 16.
     - serious
     - A gentle control stage and a decoded bank of 15 capacitors on every ring node (steps of 10.3 to 10.8 %) take the range from the bands. The bias current now holds within −8.2 % and +7.6 % over corners and crossings, so the bank no longer has to cover a −30 % to +46 % spread. The filter was resized for the measured gain (R2).
     - vco bench rows and kvco_800_mhz_v in CI: 174 MHz/V at tt (0.218 × f per volt), 150 at ss_hot, 215 at ff_cold, on the schematic. Rows peaking and bandwidth (model_peaking) in CI: 2.31 MHz at N = 13 and tt, peaking at most 2.24 dB at every corner.
   * - R14
     - The ten-cycle transistor run did not start in lock. d_cosim's outputs sit at 0 at the operating point, so the pump code stepped from 0 to 15 and the up source's gate took about 30 ns to settle, and the first comparison had the wrong sign at every corner.
     - serious
     - The logic outputs whose locked value is 1 are held there from the operating point, and the detector is released only after the servoed gate has drifted by no more than 2 mV over 10 ns. The bench logs that node at release. The charge sum of the sign check includes C3.
     - Row loop_transistor_sign at every corner (doc/loop.md). In CI on the schematic: 0 wrong signs at tt, ss_hot and ff_cold, the servoed gate settled to within 2 mV at release.
   * - R15
     - Writing N.f = 16.0 over 15.999 while running presented a divider ratio of 20, because the integer part took effect at once while three modulator outputs of the old fraction were still in the pipeline, and an integer word left the modulator dithering.
     - serious
     - The integer part is delayed inside the modulator with the fraction that produced each output, the whole ratio goes through the pipeline, an integer word clears and idles the later stages, Δφ is formed from the first stage's sum and the carries, and the register block refuses words outside 10.0 to 16.0.
     - Datapath testbench with alternating writes of 15.999 and 16.0, 10.001 and 10.0, and 15.999 and 10.001 at gaps of 1 to 37 cycles (tests/test_rtl.py): every ratio within 7 to 19 and Δφ equal to the phase of the ratios presented in every cycle. Register testbench (tests/test_regs.py): refused words keep the held value. Row logic_bench with the register block joined: alternating writes of 16.0 and 15.999 present ratios 13 to 19 with no loss of lock, and refused values set their status flag and keep the held value and the lock. Run in Icarus.
   * - R16
     - The ring's supply pushing was about 258 MHz/V at 800 MHz.
     - minor
     - The ring's tail is 0.5 µm long and the floor mirror 8 µm.
     - The vco bench prints pushing_mhz_v: 173.8 MHz/V at tt, 151.7 at ss_hot, 175.3 at ff_cold on the schematic in CI. About 100 MHz/V of it comes from the bias current following vdd (the ring alone with a fixed sink gives 74 MHz/V), so it is recorded, not closed (doc/notes/vco-design.md).
   * - R17
     - Pulsed, the pump delivers 8 to 10 % less than its DC current, and the residual after cancellation is about 2.5 fC rms.
     - minor
     - Fit the model's pump from a pulsed bench and carry the residual into the jitter and spur budgets.
     - One pulsed deck (benches/pumpdac.sp at reltol 1e-4) and one fit (fnpll/pulsed.py) serve every consumer: model_jitter, the logic bench and model_peaking each run its short plan at their own corner (see R30). The pumpdac bench (no row reads it, not in CI) sweeps the charge against phase error from −1 to +1 ns, every 10 ps within ±100 ps, and against DAC code from −16 to +16, at pump codes 9 and 15 with out at 0.5, 0.9 and 1.3 V. By signoff sim at tt, ss_hot and ff_cold on the schematic, the charge lies within 1.9 fC of two straight lines through its zero-error charge at every corner, level and code, and the residual after cancellation is 0.5 to 2.3 fC rms a cycle, worst at out = 0.5 V where the up slope is 3.4 to 5.3 % below the down slope (note Pulsed pump and DAC bench, section Results). model_jitter takes the residual from its own run (0.64 and 1.12 fC rms at N.f = 10.02 and 15.99 in CI at tt on the schematic, with the short plan of that time, note Jitter budget on the pulsed pump and DAC). A step of about 1 fC within 20 ps of zero is as large as the deck's own error at reltol 1e-4 and is not settled at every corner, listed in signoff/pending (pump-idle-drains). The fractional spur bench (model_spur) runs the short plan at each corner and carries the measured curve, bend included, into the mixed per-cycle method (note Fractional spur bench).
   * - R18
     - At the crossings the window was 3.07 and 7.91 ns, so the cancellation gain needed fell outside the trim range of 0.5 to 1.0.
     - minor
     - The bias block holds its current over temperature and process, and the delay line's ramps are gate capacitors, whose corner spread is about a fifth of the MIM capacitor's.
     - refdelay bench at the three corners and four crossings on the schematic: window 4.41 to 5.59 ns (5.79 ns with the oxide corner applied by hand), trim gain 0.62 to 0.78, centre 0.10 to 0.14 ns after ref_pfd (doc/notes/refdelay-design.md). Row logic_bench runs the trim at windows of 3.07 and 7.91 ns: it ends with the fail flag at g = 255 and 128 and no loss of lock.
   * - R19
     - The README's power row left out the synthesised logic without saying so.
     - minor
     - The README states that the power figure covers the analog blocks and the logic's kit buffers, and not the synthesised logic.
     - README results table. The routed logic's power waits for the flow, listed in signoff/pending (total_power_mw).
   * - R20
     - A pump code change shared the idle leg gates' charge with the servoed gate, so a step from 0 to 15 moved the up source's gate from 1.19 to 1.72 V and one step dipped the up current by 6 % for about 40 ns.
     - minor
     - Every pump leg keeps its gate on the shared bias and is steered at its drain, to psrc or nsrc when its bit is set and to dump otherwise.
     - Pump testbench of doc/notes/pump-code-step.md at tt: a code step from 0 to 15 moves the servoed gate by −3.3 mV. The loop bench's frequency step (row model_frequency_step, `make frequency-step`, not in CI for its time) steps the word from 16.0 to 15.96 on transistors, across the integer with the pump code from 15 to 14, and compares it with the ngspice model: 8.1 % at tt and 12.0 % at ff_cold in development runs and 14.5 % at ss_hot, no miscounted cycle (doc/loop.md).
   * - R21
     - CI took 55 minutes on 8 cores with 17 of 27 rows built, and the runs still to land add 70 to 90 CPU-minutes; the replica-swap fault alone reran 48 static-phase-error samples, a third of CI's CPU.
     - serious
     - Keep a table of each bench's CPU per corner and CI's wall time, aim faults at short rows, drop repeated probe runs, run independent parts of a bench side by side, and compute long spur records by the mixed per-cycle method with one ngspice check word.
     - The replica-swap fault now fails the own row pump_phase_offset of a short pulsed run (bench pump_offset, about 80 s of CPU a corner) instead of rerunning the spe bench. The loop bench keeps both probes: a settling run that placed its own reference missed its placement by 26 ps at ff_cold in CI (doc/notes/loop-settling-placement.md), and reading the edges inside the transistor run would cost as much as its probe saves (doc/loop.md). The logic bench runs its pulsed fit beside the case groups that use design values. model_spur computes its records by the mixed per-cycle method and runs the ngspice check at tt only. In the CI run of the commit that added the fractional spur bench, the rows took 70 minutes of wall time on 8 cores on a machine shared with other simulations, set by the fractional spur bench at tt (52 minutes, 33 of CPU in its method check), and the loop bench stopped at ff_cold on a change since taken back; the CPU of every bench is tabled in doc/loop.md. CI under 75 minutes is not shown by a whole run of this tree.
   * - R22
     - A word written during the band search was not latched, so the search compared counts for two words and could end in a band that does not reach the word, with lock declared and band-fail clear (15.5 written over 12.5 in the last trial ended in band 8 at vctrl 1.62 V).
     - serious
     - Latch the word when the search starts, restart the search when a new word is accepted, and raise band-fail when the settled control voltage lies outside the window.
     - Built in rtl/pll_logic.sv and rtl/band_search.sv: the sequencer keeps its own copy of the word, a word accepted during a search starts it again, and band fail is set when the kept band's count lies more than 7.8 % from the word's. Row logic_bench, case words during a search (`signoff sim signoff/pll.toml logic --corner tt`, Icarus around the twin, model): 15.5 written over 12.5 and 10.3 over 15.5 in each of the four trials and during the comparison after the last keep a band that holds the word (vctrl 1.137 and 0.646 V), lock within 100 ppm and set STATUS[6]. The band search's testbench starts a search again in each trial (tests/test_control.py).
   * - R23
     - While running, a legal word outside the present band's range was accepted and the loop lost lock with nothing to recover or say why (12.5 to 15.999 left vctrl at 1.75 V and the ring at 718 MHz).
     - serious
     - A word that leaves the band's range starts a band search from the running state, keeping the trim, and the loop relocks; the lock flag drops and comes back, and a status bit says that a search ran.
     - Built in rtl/pll_logic.sv: a word within 7.8 % of the band's count at vmid moves the loop, any other starts a search from the running state with g kept, and STATUS[6] reports it (Registers guide, section Frequency changes). Row logic_bench, case word steps (Icarus around the twin, model): 10.02 to 15.99 and back in steps of 0.25, 8 searches and 40 moves within the band, every ratio within 7 to 19, lock and 100 ppm within 120 cycles of a move and 500 cycles of a search. On the system model at tt (`make word-change`, model) 12.5 to 15.99 written while locked reached 100 ppm 8.89 µs after the write, the search taking 7.4 µs of it.
   * - R24
     - The cold start took about 63 µs to first lock and 214 µs to locked and trimmed around the twin, against the stretch row's 15 µs.
     - serious
     - Short counting windows, a binary search with the preset's settling between trials, and the trim after lock.
     - The band search counts 32 reference cycles a trial with the divider at half of N (at least 7) released on a reference edge, and the cold start locks at N.f before the trim (note Band search, Operating modes guide). Row logic_bench, cold starts at 10.98 and 13.999 around the twin (model): search done 200 and 201 cycles after the bias wait, first lock at N.f after 312 and 286 cycles (6.2 and 5.7 µs), trim done after 5831 and 5623. The sequencer holds N.f for 64 cycles after its first lock before the trim. Stretch row cold_start (model_coldstart, the whole logic in the ngspice model with the blocks fitted at the corner, note System model) at N.f = 10.98 in `signoff sim` runs: 100 ppm 6.28, 5.26 and 5.82 µs after the bias wait at tt, ss_hot and ff_cold, the band search done after 4.0 µs. The whole cold start through the trim runs on the system model as `make coldstart`, not in CI: ready 117.56 µs after the bias wait at tt (signoff/pending, model-benches).
   * - R25
     - The README's commands did not set up a fresh machine: `make test` on a fresh clone stopped at "No module named pytest", because only CI installed the Python packages, and the requirements were not pinned.
     - minor
     - `make setup` installs the pinned requirements when a pin is not met and checks every tool that the build and benches call, naming what is missing. `make`, `make test` and CI's script depend on it.
     - A fresh clone with an empty HOME and a bare Python environment first on PATH, set up by `make` and `make test` alone: the pins installed, the build ran and the tests passed (385 at that commit); a second `make` printed nothing.
   * - R26
     - Peaking and bandwidth took pump codes 10 to 14 on the line through 9 and 15, the pump at out = 0.9 V only, no loop delay, and the filter's sweep without the ring's input on vctrl.
     - minor
     - Measure every pump code or show that the line holds, and include the loop's delay and the ring's input in the fit.
     - model_peaking at every corner now carries every code (the line through 9 and 15 holds within 0.062 % at codes 11 and 13 at tt), the pump at each ratio's control voltage from slope steps at 0.5, 0.9 and 1.3 V, the loop's delay (charge 257 ps behind the middle of the error, divider 498 ps, at tt) and the ring's input in C3 (31 fF at tt); at tt peaking 2.090 dB and bandwidth 2.333 MHz against 2.071 dB and 2.337 MHz before (development run, model fitted from the schematic, doc/notes/model-peaking.md). The loop bench's model takes the same filter fit and delays.
   * - R27
     - The jitter row took the worse of N.f = 10.02 and 15.99, while the quantization term is larger nearer the integer (6.85 ps at 10.01), and the term printed as the bias's (9.33 ps) is the ring's own supply mirror.
     - minor
     - model_jitter adds the near-integer words 10.01, 10.001 and 10 + 2^-10, each reusing the ring and pump runs of 10.02 in the same band at the same pump code, and names the term after the mirror (jitter_mirror_ps).
     - Row jitter (model_jitter) at tt, signoff sim on the schematic, an estimate from simulated sensitivities and device noise: 12.80 ps at N.f = 10.01, the worst word (quantization 6.85 ps, mirror 9.34 ps), 12.78 ps at 10.001, 12.69 ps at 10 + 2^-10, 12.63 ps at 10.02 and 11.42 ps at 15.99.
   * - R28
     - The reference spur bench drove the DAC at a fixed trim gain of 177, while the trim settles at 184 to 187 at tt.
     - minor
     - The bench runs the short pulsed plan at its own pump code and control voltage and drives the DAC at the gain that the trim settles at for its corner.
     - Row reference_spur (refspur), signoff sim on the schematic: −58.6 dBc at tt with g = 184, −64.1 dBc at ss_hot with g = 177, −54.3 dBc at ff_cold with g = 187 (note Reference spur bench).
   * - R29
     - The first ratio after wake adds round(Δφ) with no clamp, so a ratio of 5 or 21 is possible in principle.
     - minor
     - Clamp the presented ratio to 7 to 19 and carry the rest in the code.
     - Built in rtl/standby.sv and rtl/datapath.sv: the first ratio, waiting in the datapath while clk_div is stopped, takes round(Δφ) only as far as 7 to 19 allows, and the remainder keeps the rest. The standby testbench clamps 17 of its 39 wakes at both ends (tests/test_control.py), and row logic_bench watches every ratio across every wake of its standby cases (Icarus around the twin, model). model_relock runs the same logic through four wakes in the ngspice model.
   * - R30
     - Two pulsed benches of the same pump disagreed at tt. The peaking bench's deck (±200 and ±400 ps, two cycles each, out held at 0.9 V, DAC at code 0) gave +5.5 fC at zero error at pump code 9 and a line of 78.5 µA up and 135.0 µA down through it, while the short plan of the pulsed pump and DAC deck gave 108.4 and 110.7 µA with −0.7 fC at zero.
     - serious
     - The peaking bench's deck ran at the default reltol, at which two cycles at the same error differ by up to 11 fC, and it is removed. One deck (the pulsed pump and DAC deck at reltol 1e-4) and one fit serve every consumer: model_peaking runs the short plan at codes 9 and 15 with out at 0.9 V and fits the filter from its own AC deck. The short plan steps 0, ±10, ±20, ±50, ±100, ±300 and ±1000 ps, so the curve that the budgets interpolate carries the measured charge through zero.
     - Both decks on the peaking deck's error sequence at both tolerances, tt, schematic (scratch runs): at 1e-4 they agree within 0.1 µA at code 9 and 1.4 µA at code 15, at the default both go wrong. The pumpdac bench's dense sweep at tt, ss_hot and ff_cold on the schematic: within 1.9 fC of two straight lines from −1 to +1 ns, and the short plan's interpolated curve within 0.64 fC of it at tt (note Pulsed charge through zero error). model_peaking at tt on the schematic, signoff sim before and after: peaking_db 2.091 and 2.070, bandwidth_mhz 2.309 and 2.337. In CI on the denser plan: model_jitter 12.80 ps at tt (an estimate from simulated sensitivities and device noise), model_spur −44.1, −45.7 and −43.4 dBc with cancellation on (model).
   * - R31
     - python-control is in the requirements and imported nowhere: fnpll/linear.py writes the loop's transfer functions, margins, closed-loop response and bandwidth by hand (an independent python-control check of the peaking bench's loop at tt gave the same figures).
     - minor
     - Build the continuous loop, its margins and responses on python-control and keep by hand only the sampled charge-pump model that it lacks.
     - fnpll/linear.py builds the continuous loop, crossover, margin, closed loop and bandwidth on python-control (delay as a Padé approximant) and keeps only the sampled loop by hand; tests/test_linear.py compares the two at 50 MHz (gain at crossover within 2 %, phase within a degree) and as the reference rate rises. All 57 tests of the module pass.
   * - R32
     - The loop settles slowly at N = 10 at ss_hot: after a word step of 10.39 to 10.37 the last microsecond reads 89.9 ppm while the windows ending 0.1 and 0.2 µs earlier read 105.0 and 103.6 ppm.
     - serious
     - Repair the settling at N = 10 in the loop itself, and have the loop bench print the windows ending 0.2 and 0.1 µs before its end beside its figure.
     - The loop bench prints lock_ppm_end_less_0p2us and lock_ppm_end_less_0p1us beside lock_ppm (tests/test_loop_windows.py on made-up edges; the bench itself was not run). The repair is not built: on model_peaking runs at tt, ss_hot and ff_cold (model, fitted from the schematic) the reset pump table leaves 133.5 ppm at ss_hot and N = 10, and no filter sized for 2.5 MHz with at most 3 dB of peaking at the pump's ±25 % does better than 94.6 ppm (note Filter zero for word steps at N = 10), listed in signoff/pending (settling-ratio-ends).
   * - R33
     - The delay line's bench and the loop noise deck tied the bias enable, wen and the sixteen unit enables to one tie cell, which landed at 0.836 V at ff, 1.71 V, 125 °C and left the bias off, so the bench printed no delay.
     - minor
     - The bias enable and wen each have their own tie cell in the delay line's bench, the loop noise deck and the loop's decks, and the tie outputs start at their logic levels.
     - refdelay bench by signoff sim on the schematic: window 5.01 ns at tt, and 4.41, 5.59, 4.83 and 5.58 ns at the four crossings (ff at 1.71 V and 125 °C, ss at 1.71 V and −40 °C, ss_hot with res and cap low, ff_cold with res and cap high); the crossings row of signoff/pending is corrected (note Bench enable ties). The pulsed pump and DAC deck, the spe deck and the DAC unit deck still share the bias enable with the pump enable, with no unit-enable load on that net, listed in signoff/pending (bench-enable-ties).
   * - R46
     - The logic's clk_ref, up, dn and win were no ports of the analog top, so STATUS[0] reported lock 0.5 % off frequency.
     - serious
     - Ports clk_ref (ref_pfd), lock_up, lock_dn and lock_win.
     - lock_detect: lock in 0 of 2000 cycles (1179 before).
