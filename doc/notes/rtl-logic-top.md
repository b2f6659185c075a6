# Logic top

`rtl/pll_logic.sv` is the synthesisable top of the whole logic. It joins the register block and the word crossing, the band search, the lock detector, the standby sequencer, the trim and the cancellation datapath, and it adds the sequencer of the Operating modes guide. Its one input vector and one output vector are mapped in the Registers guide, and `rtl/pll_logic_shell.sv` splits them into ports of at most 32 bits for co-simulation.

| Module | Clock | Role in the top |
|---|---|---|
| regs | clk_ref | register port, word, pump table, mode bits, status |
| word_sync | clk_ref to clk_div | {trim override, trim value, pump code, N, f} of the loop's word, 38 bits |
| band_search | clk_ref | searched for N.f, for N × 50 MHz before the trim, and for a new word outside the band's range |
| lock_detect | clk_ref | enabled while the loop is closed and running |
| standby | clk_ref | start, standby and wake of pump, ring, divider and C1 |
| trim | clk_div | offset servo and gain LMS in integer mode |
| datapath | clk_div | modulator, cancellation, auxiliary modulator and rotation (`rtl/datapath.sv`) |

The reference clock of the whole logic is ref_pfd, so the standby sequencer's release edge and its state machine share one clock, and every falling edge lies 10 ns after a comparison. The datapath keeps its own 48-bit co-simulation top, `pll_datapath` (`rtl/pll_datapath.sv`), which ties the new inputs of `datapath` to 0 and takes the pump code as N − 1. The loop bench compiles it under `rtl/pll_logic_ivl.sv` as before.

## Sequencer

The sequencer runs on clk_ref. A cold start steps through bias, start, the search for N.f, the lock at N.f, and then, unless MODE[8] gives g, the search for N × 50 MHz, the lock in integer mode, the trim's settling, the trim, the restore of the band for N.f and the lock at N.f again. The loop is open, the datapath held in reset and the filter preset in the states before the first close, during each search and during the restore. The datapath's reset comes from a flip-flop, never from the state decode, because a decode can glitch while the state changes. `clear`, `wen`, `preset` and `band` are retimed on the falling edge of clk_ref, and the standby sequencer's own outputs already change there or on ref_pfd.

The sequencer keeps its own copy of the word (`loop_n`, `loop_frac`), and only that copy reaches the band search and the word crossing. It follows WORD until the first search takes it. A word accepted by the register block during a search starts the search again with it. While the loop runs at N.f, a new word within the band's range is taken at once and moves the loop, and any other word starts a search from the running state, which sets STATUS[6]. Words written during the trim wait until it ends, and then a changed word is searched for instead of restoring the band. In the locked state a word is taken only while the ring runs and no standby is asked for.

The band kept for N.f and its count are held in the top (`fraction_band`, `band_measure`). A word is in the band's range when that count lies within BAND_RANGE/256 of the word's count, the rule by which the band search sets its fail flag. After the trim the top puts that band back with the filter preset for RESTORE_CYCLES and the divider held, and closes the loop again. With a band override and a word with a fraction, the top also opens the loop for RESTORE_CYCLES before the lock in integer mode, so that the datapath restarts from reset (see the note Trim after a closed move to integer mode).

STATUS[0] is the lock detector's output in the lock at N.f and in the locked state, and 0 elsewhere, so it is never set while the trim holds the loop at N × 50 MHz. STATUS[3] is set on the first entry to the locked state and stays set.

| Parameter | Default | Meaning |
|---|---|---|
| BIAS_CYCLES | 400 | bias settling after reset, 8 µs (the bias block takes up to 6 µs after en) |
| LOCK_WAIT | 2048 | cycles allowed for lock in integer mode, before the trim is skipped, and at N.f, before the step goes on without lock |
| TRIM_SETTLE | 256 | cycles between the lock in integer mode and the start of the trim |
| SEARCH_WINDOW, SEARCH_PRESET | 32, 192 | the band search's count window and preset wait |
| BAND_RANGE | 20 | the band search's HOLD_RANGE and the range of a band for a new word, in 1/256 |
| RESTORE_CYCLES | 64 | filter preset before the loop closes on a band put back |
| TRIM_GAIN_CYCLES | 4096 | passed to the trim |

TRIM_SETTLE was tried at 64 in the trim group of the logic bench on the twin's design values (Icarus around the twin, model): g came out 235, 234, 176 and 143 against 236, 235, 176 and 144 with 256. It saves 192 cycles of about 5700 and was not taken, because that run did not use the pulsed fit.

## Divider

The band search drives the divider during a search. The top's rstb output is the standby sequencer's rstb while neither the band search nor the restore holds the divider, and its ratio output is the band search's ratio while the search owns the divider (see the note Band search). After a search or a restore the detector is released on a falling clk_ref edge and the divider on the next rising edge, so the loop closes with the divider's first edge one ring period or less after ref_pfd, and the datapath presents N for that first edge.

Before the first trim, g is MODE[23:16], so the first lock at N.f runs its cancellation at the value that you give there (177 after reset). From the first trim on, g is the trim's result, and it is kept through every later search.

## Resets and crossings

rst_n is released through two flip-flops on each clock, so every module leaves reset on an edge of its own clock. The clk_div side of the word crossing and the trim are reset from the synchronised rst_n alone, so they keep the word and g while the datapath is held during a search.

| Crossing | Method |
|---|---|
| word, pump code, trim override and trim value to clk_div | request and acknowledge handshake |
| integer mode and trim start to clk_div, trim done and fail to clk_ref | two flip-flops |
| g to STATUS | two flip-flops, taken when two readings agree, because g moves at most once in 32 clk_div cycles |
| cancellation enable to clk_div | two flip-flops inside the datapath |
| unit enables, lock detection flag | registered on the falling clk_ref edge from clk_div registers |
| first-ratio offset and wake remainder | changed on the falling clk_ref edge, used on clk_div |
| kept phase error and waiting ratio to the standby sequencer | read while clk_div is stopped |
| search ratio to the divider | changed on clk_ref only while the divider is held |

The rows without a synchroniser rely on the phase of lock or on a stopped clk_div: the falling edge of clk_ref lies 10 ns from the comparison, and in lock the clk_div edge lies within 4 ns of it. The flow's timing constraints must carry these paths as exceptions.

## Wake

The datapath keeps dphi[k+1], the phase that the divider edge after the stop would have had, in four registers beside its phase-error register, and the ratio for that edge waits in its pipeline. At wake the standby sequencer adds the whole part of the phase to that ratio, clamped to 7 to 19, and the rest goes into the remainder. The divider takes its first word at the edge that its release makes, so the datapath adds the whole part to the ratio until that one clk_div edge and then drops it, although the offset stays valid until after the first full divider cycle. The remainder is subtracted from the phase error as it enters the datapath's register, so it reaches the code of the fourth divider edge after the release. The codes of the three edges before it were formed before standby, so the standby sequencer releases the detector and the DAC window only on the falling ref_pfd edge before the fourth edge (SKIP_CYCLES = 3), 70 ns after the ring starts. The loop is open for those three cycles, and the ring holds the frequency of C1.

## Testbench

`tb/pll_logic_tb.sv` runs the top around the cycle loop model `tb/cycle_loop.sv`. The model places each divider edge from the ratios that it latches, runs the ring at its band's middle frequency while the filter is preset, starts it at the target ratio when the loop closes (within the band's reach), and corrects it each cycle from the charge of the comparison (pump (code + 1) × 10 µA times the edge's distance from ref_pfd, 7.25 µA units over the window, a static charge of 15 fC). It gives the detector outputs, the window and the sampler with a 100 ps threshold. The band table is the band search testbench's. The model follows N during the trim and N.f otherwise, which a closed loop would do by itself.

The testbench checks the rules of the Operating modes guide at every change of the loop controls, and that no reference edge meets a released detector while the divider is held. It checks the number of band searches, the ratio during each search (half of N, at least 7), the trim and integer mode, the bands used for the trim and after it, the status after each cold start and g against the fitted value. Each wake checks that the first ratio carries round(dphi), clamped to 7 to 19, once, that four divider edges (the starting edge and the three whose codes are old) come before the detector is released, and that the part of each comparison's phase error that the code does not cancel stays below 0.1 VCO period over the first 16 comparisons, with no ring start-up delay and a very slow loop.

| Cold start | N.f | Searches | Trim band, final band | g (fitted) | STATUS | Ready after |
|---|---|---|---|---|---|---|
| nominal | 12.5 | 2 | 5, 6 | 178 (176.6) | 0x00B2_0609 | 6337 |
| just below an integer | 13.999 | 2 | 6, 7 | 177 (176.6) | 0x00B1_0709 | 6270 |
| band override, band 4 | 10.02 | 0 | 4, 4 | 176 (176.6) | 0x00B0_0409 | 5709 |
| trim override, g = 192 | 15.99 | 1 | none, 8 | 192 | 0x00C0_0809 | 680 |
| both overrides, band 5, g = 160 | 11.25 | 0 | none, 5 | 160 | 0x00A0_0509 | 494 |
| window 3.75 ns | 10.001 | 2 | 3, 3 | 236 (235.4) | 0x00EC_0309 | 6319 |
| window 3 ns | 12.1 | 2 | 5, 5 | 255 (294.3), fail | 0x00FF_050D | 6514 |
| loop that cannot lock in integer mode | 12.1 | 2 | none, 5 | 177, fail | 0x00B1_050D | 3218 |

The cycles count from the write of MODE that starts the cold start, bias wait included. Over seven wakes at 12.5 (one of them while a remainder was still being restored) and four at 10.02, the part of the phase error left uncancelled over the first 16 comparisons was at most 55 ps (0.034 VCO period). At 12.5 the ratio stays within 11 to 14 and the code within −3 to +6, and at 10.001 with the 3.75 ns window within 7 to 13 and −14 to +14, both over 2000 cycles with lock held. An illegal word written while locked sets STATUS[4] and keeps the lock. All 172 checks pass in the Icarus run of `tests/test_control.py` with the present RTL and the cycle loop model, in about 8 s. The figures come from that model, not from a transistor run.

The reset bench (`benches/reset.py`, `tb/reset_tb.sv`) runs the same top and model through a cold start at 12.5, a standby and a wake, and counts the output bits that are ever unknown from the assertion of rst_n. Run by hand as `SIGNOFF_DIR=... python3 benches/reset.py` with the present RTL, it gives `unknown_outputs = 0` (0 of 96 bits over 22644 samples), the cold start finishes after 6059 reference cycles, and the run takes about 3.5 s of CPU.

Synthesis with `make synth` (`yosys` with `read_slang` and `synth -top pll_logic`) gives 9101 generic cells, 1372 of them flip-flops, with the present RTL.

## Failures met

- The lock detector did not hold lock in fractional mode at N = 10, see the note Lock detection in fractional mode.
- The first three comparisons after a wake used codes formed before standby, without the remainder, so the DAC cancelled the kept phase as if no remainder had been split off (about 97 fC each at N = 12 with a remainder of ±0.49, see the note Wake remainder missing from the first three codes). The codes cannot be corrected while clk_div is stopped, so those three edges are now left uncompared, as described under Wake.
- With the band held, STATUS showed ready and lock as soon as the trim ended, while the loop was still slewing from N × 50 MHz to N.f (see the note Lock reported while the loop slews to N.f). The lock detector is now cleared at that point and STATUS[3] waits for lock at N.f.
- The lock detector was cleared after every trim with the band held, also at an integer word, so a calibration that could not succeed at N.f = 12.0 reported a loss of lock for 66 cycles although the loop never moved (see the note Lock dropped after a trim at an integer word). The clear now happens only when the word has a fraction.
- With the register block behind a reset synchroniser, a write in the first two clk_ref cycles after the release of rst_n was lost, and the testbench's first cold starts ran at the reset word. The Registers guide now asks for two cycles before the first access, and the testbenches wait for them.
- With the band search of 32-cycle windows, the cold starts at N.f = 12.25 (612.5 MHz) ended in band 5 of the cycle loop model's table, whose top is 611.1 MHz, where the search of 512-cycle windows had kept band 6. The target lies 0.09 % above the point between the two bands, and band 5 stops 0.15 % below that point, so only a resolution near 0.2 % finds the band that holds it (see the note Band search, section Limit of the rounding rule). These two cases test the trim, so they now run at 12.1 (605 MHz), which both bands hold.
- The band search first began its preset wait again at every cold start, and a closed move to integer mode with the band held left the trim's offset servo without a toggle, see the notes Band search (Failures met) and Trim after a closed move to integer mode.
