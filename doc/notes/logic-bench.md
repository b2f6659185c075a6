# Logic bench

The logic bench (`benches/logic.py`, bench `logic` of `signoff/pll.toml`) closes the band search, lock detection, trim and standby of `pll_logic` around a per-cycle twin of the behavioural loop model, and prints `failures` and `checks` for the rows logic_bench and logic_checks. It runs at tt. It starts with a short pulsed run of the pump and DAC on the schematic, through signoff's header and netlists, and the twin takes its pump and DAC charges from that fit (see the note Logic bench twin from the pulsed pump and DAC). The case groups whose checks do not depend on those charges run beside the pulsed run on the twin's design values (see the note Logic bench run order). The rest of the bench simulates the RTL around the model, which no process, supply or temperature changes. A trim takes 4096 cycles and a cold start with its trim about 6000, far more than the ngspice model gives in minutes (about 30 s of CPU per microsecond), so the cases run in Icarus around `model/loop_twin.sv`. In the same run the bench checks the twin against the ngspice model on a phase step.

## The twin

`loop_twin` is a SystemVerilog module that drives the logic's clocks and detector inputs with edges at real times and reads the logic's loop outputs. Between two events that change a current, every current into out is constant, so the filter state moves in closed form. The node voltages of C2, C1 and C3 are split into the modes of the RC network (the network is symmetric once scaled by the square root of each capacitance, so its modes are real), and each mode decays or integrates on its own. The oscillator's phase is the integral of its frequency along that trajectory, with the band curve linearised at the start of each span, and a divider edge is found where the phase reaches the ratio latched at the previous edge. Each reference cycle holds about six spans.

| Part | Model | Values and where they come from |
|---|---|---|
| Reference and delay line | ref_in, ref_pfd at half the window, window from ref_in for W | 20 ns; W = 5 ns or the case's window |
| Detector | tri-state, reset 250 ps after the later edge, clear holds it idle | treset of the pfd model |
| Pump | (code + 1) × 10 µA × up or down ratio while up or dn is high, the ratios linear in the code between codes 9 and 15 and held beyond | fitted at codes 9 and 15 from the bench's pulsed run at tt with out at 0.9 V (up 1.0803 and 1.0599, down 1.1061 and 1.0994 in the run of Results) |
| DAC | (16 × source scale − units) × unit current while the window is open and wen is high | the same fit, the unit charge over 5 ns (7.4965 µA, 37.48 fC) and the source scale that puts the charge at code 0 and zero error on the fitted one (0.99896) |
| Headroom | the pumpdac model's switch factor at the voltage of out | `model/behavioural.sp` |
| Filter | R1 6.5 kΩ, C1 77.5 pF, C2 7.7 pF, R3 4.8 kΩ, C3 0.83 pF, iso opens R1, preset ties out to vmid through 100 Ω | `spice/filter.sp` as fitted at tt by model_peaking, the gon of the behavioural filter |
| Oscillator | each band's curve through vctrl 0.5, 0.9 and 1.3 V, linear between and beyond the points, floor 10 MHz | `signoff sim signoff/pll.toml vco --corner tt` on the schematic (fmin 275.7 MHz, fmax 1468.6 MHz) |
| Ring restart | the first divider edge comes 0.3 ns after the release | estimate, and the wake checks allow for it by name |
| Divider | output rises at the oscillator edge that ends the latched ratio, high for three periods, ratios below 4 counted as faults | behavioural divider |
| Sampler | divider output sampled 100 ps after ref_pfd, or held at 0 or 1 | offset of the review's trim case |

The twin runs the band table unless you set `linear_law`, which gives the f0 + kvco (vctrl − v0) law of `model/vco.va` for the comparison with the model. The fitted values reach the twin as plusargs of vvp (`up_ratio_9`, `up_ratio_15`, `dn_ratio_9`, `dn_ratio_15`, `i_unit` and `source_scale`). Without them the twin runs on the design values of `model/behavioural.sp`, and with only some of them the testbench stops. The pump's and DAC's currents flow at their own times through the closed-form filter, so the twin carries the charge doublet with the fitted charges.

## Phase step against the model

The bench runs `model/loop_model.sp` once in ngspice (with `model/behavioural.sp`, `model/vco.va` through OpenVAF and the datapath through d_cosim), with its own reference placed 0.5 ns late at the first comparison (150 ns), N.f = 15.99, g = 177, cancellation on and no word step, for 1.4 µs. Its `Xpump` instance takes the twin's pump and DAC at pump code 14 (`up_scale`, `dn_scale`, `iunit` and `source_scale`). The twin runs the same datapath (`pll_datapath`) from the same reset and start-up in `tb/logic_step_tb.sv`, with the model's law and a divider delay taken from the model's own run (the divider edge against the oscillator edge before it). Two responses are compared over the 63 comparisons after the step: the phase error of every comparison, against the model's largest (about 1.9 ns, mostly the modulator's own pattern), and the oscillator's frequency error over every reference cycle, against the model's largest, as the loop bench compares the model with the transistors. `twin_step_error_pct` is the larger of the two, and it counts as one check that fails above 10 %.

| Figure | Value | Run |
|---|---|---|
| twin_step_phase_error_pct | 0.47 % of 1868 ps | development run of the logic bench under Results, model against twin |
| twin_step_frequency_error_pct | 1.20 % of 6788 ppm | same run |
| twin_step_error_pct | 1.20 % | same run |
| model divider delay | 34.4 ps | same run, behavioural divider |

## Testbench

`tb/logic_tb.sv` connects `pll_logic` to the twin through the din and dout map of the Registers guide, and `tb/logic_cases.sv` holds the cases. Every case starts from power-up with vctrl, out and C1 at 0 V, releases rst_n, and drives the logic only through its register port on ref_pfd, as software would. It reads STATUS for the sequencer's progress and looks inside the logic only for the lock detector's output (for every loss of lock, not just the ones a STATUS read would catch), the sequencer's state and trim flag (to time the steps of a cold start and to end the watch of the trim), the band search's state (to write a word in a chosen trial), the datapath's six-bit code, the kept phase error and the modulator's state (to aim a standby entry). Every observation is one check: each ratio taken by the divider in the runs that bound it, each window's enables in the rotation watch, each clk_div cycle's code, and each verdict of a case. Pass `+only=GROUP` to vvp to run one group (rotation, words, refused, trim, fails, coldstart, standby, bands, searchword, steps).

| Case | What it runs | What it checks |
|---|---|---|
| barrel shifter | 8000 cycles at 12.3456, band and trim given | every window enables one run of units that starts where the last one ended, every unit used within one of the others |
| alternating writes | lock at 15.999, then 200 writes of 16.0 and 15.999 at gaps of 1 to 37 cycles (R15) | every ratio taken by the divider within 7 to 19, no loss of lock, the last word held |
| refused values | lock at 12.5, then words 16.5, 9.9, just above 16.0 and with bit 31 set, and pump tables with each entry zero | value held, STATUS[4] or [5] set and cleared by a write of 1, lock kept, frequency within 100 ppm |
| trim | 3.75 ns window at 10.001 and 15.999, 5 ns at 12.3, 6.25 ns at 13.7, sampler 100 ps late, band given (R4, R5) | no loss of lock from the lock in integer mode to the end of the trim, ready and lock at N.f with the frequency within 100 ppm over the next 50 cycles, no fail flag, g not 128 or 255, then 1500 fractional cycles: g within 5 % of the g that the pulsed fit asks for at the word's pump code and the case's window, datapath code within −16 to +16, no residual charge above six units (a wrapped code leaves about 32), every ratio within 7 to 19, rotation, no loss of lock from ready on, frequency within 100 ppm |
| calibration that cannot succeed | N.f = 12.0 with a 3.07 ns window (g wanted 1.12), a 7.91 ns window (0.44), and the sampler stuck high, band given | fail flag, no loss of lock from the first lock to 500 cycles after ready, frequency within 100 ppm |
| cold start | 10.98 and 13.999, every step of the sequence (S2, R24) | two band searches, the first for N.f and the second for N × 50 MHz, each ending in the band nearest its target, the band for N.f back after the trim, vctrl within 0.5 to 1.3 V during the trim and at N.f, trim within 5 % of its target, frequency within 100 ppm, the first lock at N.f within 500 cycles (10 µs) of the end of the bias wait and before the trim; it prints the cycles from the end of the bias wait to the end of the search, the first lock, the end of the trim and ready |
| standby | 12.002 entered with the kept remainder near +0.5 and near −0.5, and 15.99 entered right after the divider edge with the largest \|Δφ\| of the next 256, which must be 1.5 or more (S3, R6) | loop controls held and no divider edge over 1 µs asleep; after the wake, lock again, the first three comparisons leave the charge of the ring's start-up and no more (within a quarter VCO period), no loss of lock, frequency within 100 ppm from 1.5 µs to 2.5 µs, every ratio within 7 to 19 across every wake (R29) |
| band boundaries | a cold start 1 % below and 1 % above each decision point between bands that lies in 500 to 800 MHz, trim given (S4) | the nearer band kept, no band fail, vctrl within 0.5 to 1.3 V, frequency within 100 ppm |
| words during a search | cold starts at 12.5 and 15.5 with g given, and 15.5 or 10.3 written in each of the four trials and while the counts are compared after the last (R22) | ready and lock, STATUS[6] set, the band kept right for the new word or band fail set, vctrl within 0.5 to 1.3 V, frequency within 100 ppm |
| word steps | lock at 10.02 with g given, then words from 10.02 to 15.99 and back in steps of 0.25 (R23) | every ratio within 7 to 19, lock and 100 ppm over 20-cycle spans within 3000 cycles of each write, a search for every word more than 8.6 % from the band's middle and none for a word within 7 %, vctrl within 0.5 to 1.3 V, frequency within 100 ppm, no band fail, every band on the way used in both directions; it prints the cycles from each write to lock and 100 ppm |

The cases that start in lock give the band (MODE[2]) and g (MODE[8]), so the loop closes in fractional mode at once, and they let the loop run 300 cycles after ready before they watch anything. The band boundary cases, the words during a search and the word steps give g only, so each runs the search for N.f. The trim cases give the band, so the loop locks at N.f, opens and closes again in integer mode for the trim (see the note Trim after a closed move to integer mode), and after the trim the fraction reaches the datapath as a word change. The sequencer then starts lock detection again and sets ready only once the loop has locked at N.f (see the note Lock reported while the loop slews to N.f), so these cases watch the lock in two spans, from the sequencer's acceptance of the lock in integer mode to the end of the trim and from ready to the end of the case. The calibrations that cannot succeed run at the integer word 12.0, where nothing moves and the loop stays closed from the first lock on, so their watch runs without a break from the first lock to 500 cycles after ready (see the note Lock dropped after a trim at an integer word).

The search counts resolve about 1 % (see the note Band search), so the words during a search count the band as right when it is the nearest to the word, or the other of the two bands around a word that lies within 1.05 % of the point between them.

The standby case at 15.99 aims its entry (see the note Standby entry at the largest phase error). At a divider edge it reads the modulator's state and steps a copy of it 256 edges ahead at the held word, picks the edge with the largest |Δφ| that the datapath will keep, and requests standby so that the ring stops right after that edge. The number of divider edges from the request to the stop (6 in lock) comes from the attempt before. An attempt counts only when that number held, the kept phase equals the predicted one bit for bit and its size is 1.5 or more.

## Results

These figures come from a development run of `signoff sim signoff/pll.toml logic --corner tt --out /tmp/h1/logic` with the present RTL, with the pulsed run on the schematic and the cases in Icarus around the twin (model).

| Case | Result |
|---|---|
| barrel shifter | 8000 windows, each unit used 3999 or 4000 times, every run where expected |
| alternating writes | ratio 13 to 19, no loss of lock |
| refused values | 48 checks pass, −1.4 ppm after the writes |
| trim 3.75 ns at 10.001 | g 245 against 248.8 from the pulsed fit (−1.5 %), code −14 to 15, largest residual 52.8 fC, ready 96 cycles after the trim (STATUS read every 32 cycles), 4.9 ppm over the 50 cycles after ready |
| trim 3.75 ns at 15.999 | g 245 against 246.2 (−0.5 %), code −13 to 13, largest residual 56.2 fC, ready after 128 cycles, 18.9 ppm |
| trim 5 ns at 12.3 | g 183 against 185.8 (−1.5 %), code −11 to 12, ready after 96 cycles, 19.3 ppm |
| trim 6.25 ns at 13.7 | g 146 against 148.3 (−1.6 %), code −8 to 9, ready after 128 cycles, 19.4 ppm |
| 3.07 ns, 7.91 ns, sampler stuck | fail flag with g at 255, at 128 and at its start value 177, no loss of lock, −3.7, −7.5 and 4.1 ppm |
| cold start 10.98 | bands 6 for 549 MHz and 5 for 500 MHz, vctrl 0.965 V during the trim and 0.941 V at N.f, g 185 against 186.6; from the end of the bias wait the search ended after 200 cycles, the loop locked at N.f after 312 (6.2 µs), the trim ended after 5831 and STATUS[3] came after 6008 |
| cold start 13.999 | bands 9 and 8, vctrl 0.795 V and 0.671 V, g 181 against 185.4; search 201, first lock 286 (5.7 µs), trim 5623, ready 5772 |
| standby | kept phases 0.4861, −0.4839 and −1.7199 (the largest of its 256 edges, found at the first attempt), the first three comparisons leave 22.9, 40.6 and 47.9 fC on average against 39.0, 39.0 and 47.7 fC for the start-up delay, lock again 63 cycles after each wake, −20.9, −11.1 and −8.6 ppm from 1.5 µs to 2.5 µs, ratio within 9 to 15, 9 to 15 and 13 to 19 across the wakes |
| band boundaries | the nearer band in all 10 cold starts, vctrl 0.708 to 1.081 V, ready 704 to 736 cycles after the word and mode were written |
| words during a search | 15.5 over 12.5 in every trial: band 9, which holds 775 MHz at vctrl 1.137 V, 0.23 % below the point between bands 9 and 10; 10.3 over 15.5: band 6 at vctrl 0.646 V, 515 MHz lying 0.48 % below the point between bands 5 and 6; no band fail, ready 288 cycles after the write each time |
| word steps | 8 steps searched the band and 40 moved within it, ratio 7 to 19, within 100 ppm and locked at most 120 cycles after a write within the band and 500 cycles after one that searched |

In all, 44,832 checks and no failure. The trim values are also printed as figures (`trim_3750ps_10001` and so on), with the gains that the pulsed fit asks for (`fitted_3750ps_10001` and so on), the twin's values (`twin_up_ratio_9` and so on), the cold starts' cycle counts (`coldstart_lock_10980` and so on) and the longest times from a write to lock and 100 ppm in the word steps (`step_move_cycles`, `step_search_cycles`). The bench fails if a gain that the testbench prints differs by more than 1 % from the one worked out in Python from the fit. The testbench's own fit of the twin's charges in each trim case (109.16, 162.07, 130.44 and 141.07 µA, and 28.10, 28.10, 37.47 and 46.84 fC a code) gives 248.6, 246.0, 185.7 and 148.3, within 0.1 % of the pulsed fit's gains, because the twin's pump is one straight line each way.

The bench took 283 s of wall time in that run. The pulsed run took 245 s of CPU in ngspice and came first, because the twin and the model need its values; six of the ten case groups run beside it (note Logic bench run order) and took 19 s of CPU in vvp. The other four then took 25 s of CPU in vvp and the model's phase step 35 s of CPU in ngspice, run side by side. The twin's phase step takes well under a second.

With the planted fault `pointer_held` (`tests/faults/pointer_held.patch`, the rotation pointer held in `rtl/dwa.sv`) applied to a copy of the tree, the same command printed `failures = 13306` against 0 without it, 7571 of them in the barrel shifter case and 1376 to 1493 in each trim case, in a run before the words during a search and the word steps were added; it was not run again.

## Limits

- The pump's charge per picosecond is one straight line each way. The pump's bend, the step of about 1 fC within 20 ps of zero error and the DAC's memory of the code before are not in the twin.
- The pump and DAC are fitted at tt with out at 0.9 V. Away from 0.9 V the twin moves them only by the behavioural model's switch factor.
- The oscillator has no start-up transient beyond its fixed delay, no supply pushing and no noise.
- The window and ref_pfd scale together, as the delay line's taps do.
- Only the typical table of the vco bench is used. A band search at the corners would need their tables.

## Failures met

- **Charge split across cycles.** The first twin closed each reference cycle when the window opened. With a 3.75 ns window at 10.001 a divider edge can come up to 4 ns before ref_pfd, before the window opens, so part of its pump pulse was booked to the cycle before, and the fitted pump current came out at 89.8 µA for 100. The cycle now closes on the falling edge of ref_pfd, midway between comparisons, and the fit gives 100.0 µA.
- **Reset from time zero.** The phase step testbench first held rst_n low from time zero, so the datapath's asynchronous resets saw no edge and every output stayed x. The testbench now raises rst_n at time zero and pulls it low 0.1 ns later.
- **Lock watch past the trim.** After the sequencer began to restart lock detection at N.f, every trim case counted the restart as a loss of lock, because its watch ran to the first STATUS read with ready and lock. The watch now ends when the sequencer's trim flag drops (see the note Lock dropped after a trim at an integer word, which also covers the fault that the calibrations that cannot succeed found in the RTL).
- **Blind standby entry.** The case at the largest |Δφ| entered standby a fixed number of cycles after each relock and missed |Δφ| ≥ 1.5 in all 40 attempts. It now predicts the phase and aims its entry (see the note Standby entry at the largest phase error).
- **Speed.** The first twin evaluated every mode in real arrays at every event and took about 1.4 ms of CPU a reference cycle in its phase step testbench. It now keeps the modes in scalars, ends a span only where a current changes and reads the logic's outputs only after the edges that can move them. The cases run about 125,000 reference cycles in 62 s of CPU, about 0.5 ms a cycle with the whole logic.
- **Stale lock taken for the lock in integer mode.** With the cold start reordered, the trim cases first waited for the lock detector's output in the sequencer's integer-mode lock, and caught the lock that the detector still held from N.f in the cycle before the sequencer cleared it. Each trim case then counted the clear as one loss of lock. The cases now start their watch when the sequencer takes the lock in integer mode and moves on to the trim's settling.
- **Nearest band too strict for a word near a band point.** The words during a search first required the band nearest to the new word. 15.5 (775 MHz) lies 0.23 % above the point between the twin's bands 9 and 10, well inside the search's resolution of about 1 %, and all five trials kept band 9, which holds 775 MHz at vctrl 1.137 V, so all five failed. The case now also takes the other band of the pair for a word within 1.05 % of the point between them, the resolution that the note Band search works out, and keeps the same words.
- **Search ratio outside 7 to 19.** The word steps saw ratio 6 presented in every search, see the note Band search (Failures met).
