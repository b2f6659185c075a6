# Logic top

`rtl/pll_logic.sv` is the synthesisable top of the whole logic. It joins the register block and the word crossing, the band search, the lock detector, the standby sequencer, the trim and the cancellation datapath, and it adds the cold-start sequencer of the Operating modes guide. Its one input vector and one output vector are mapped in the Registers guide, and `rtl/pll_logic_shell.sv` splits them into ports of at most 32 bits for co-simulation.

| Module | Clock | Role in the top |
|---|---|---|
| regs | clk_ref | register port, word, pump table, mode bits, status |
| word_sync | clk_ref to clk_div | {trim override, trim value, pump code, N, f}, 38 bits |
| band_search | clk_ref | searched for N × 50 MHz, then for N.f |
| lock_detect | clk_ref | enabled while the loop is closed and running |
| standby | clk_ref | start, standby and wake of pump, ring, divider and C1 |
| trim | clk_div | offset servo and gain LMS in integer mode |
| datapath | clk_div | modulator, cancellation, auxiliary modulator and rotation (`rtl/datapath.sv`) |

The reference clock of the whole logic is ref_pfd, so the standby sequencer's release edge and its state machine share one clock, and every falling edge lies 10 ns after a comparison. The datapath keeps its own 48-bit co-simulation top, `pll_datapath` (`rtl/pll_datapath.sv`), which ties the new inputs of `datapath` to 0 and takes the pump code as N − 1. The loop bench compiles it under `rtl/pll_logic_ivl.sv` as before.

## Sequencer

The sequencer runs on clk_ref and steps through bias, start, the two searches, the integer-mode lock, the trim, the lock at N.f and the locked state. The loop is open, the datapath held in reset and the filter preset in the states before the first close and during each search. The datapath's reset comes from a flip-flop, never from the state decode, because a decode can glitch while the state changes. `clear`, `wen`, `preset` and `band` are retimed on the falling edge of clk_ref, and the standby sequencer's own outputs already change there or on ref_pfd. When the trim ends with the band held and the word has a fraction, the sequencer clears the lock detector once and waits for lock at N.f before it sets STATUS[3], so a lock kept while the loop slews from N × 50 MHz to N.f is not reported as lock at N.f. At an integer word nothing moves after the trim, so the lock held through the trim stands and STATUS[3] follows at once, also after a trim that failed.

| Parameter | Default | Meaning |
|---|---|---|
| BIAS_CYCLES | 400 | bias settling after reset, 8 µs (the bias block takes up to 6 µs after en) |
| LOCK_WAIT | 2048 | cycles allowed for lock in integer mode, before the trim is skipped, and at N.f, before the cold start ends without lock |
| TRIM_SETTLE | 256 | cycles between lock and the start of the trim |
| SEARCH_WINDOW_LOG2, SEARCH_PRESET | 9, 512 | passed to the band search |
| TRIM_GAIN_CYCLES | 4096 | passed to the trim |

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
| kept phase error to the standby sequencer | read while clk_div is stopped |

The rows without a synchroniser rely on the phase of lock: the falling edge of clk_ref lies 10 ns from the comparison, and in lock the clk_div edge lies within 4 ns of it. The flow's timing constraints must carry these paths as exceptions.

## Wake

The datapath keeps dphi[k+1], the phase that the divider edge after the stop would have had, in four registers beside its phase-error register. At wake the standby sequencer splits it into a whole part and a remainder. The divider takes its first word at the edge that its release makes, so the datapath adds the whole part to the ratio until that one clk_div edge and then drops it, although the offset stays valid until after the first full divider cycle. The remainder is subtracted from the phase error as it enters the datapath's register, so it reaches the code of the fourth divider edge after the release. The codes of the three edges before it were formed before standby, so the standby sequencer releases the detector and the DAC window only on the falling ref_pfd edge before the fourth edge (SKIP_CYCLES = 3), 70 ns after the ring starts. The loop is open for those three cycles, and the ring holds the frequency of C1.

## Testbench

`tb/pll_logic_tb.sv` runs the top around the cycle loop model `tb/cycle_loop.sv`. The model places each divider edge from the ratios that it latches, runs the ring at its band's middle frequency while the filter is preset, starts it at the target ratio when the loop closes (within the band's reach), and corrects it each cycle from the charge of the comparison (pump (code + 1) × 10 µA times the edge's distance from ref_pfd, 7.25 µA units over the window, a static charge of 15 fC). It gives the detector outputs, the window and the sampler with a 100 ps threshold. The band table is the band search testbench's. The model follows N during the trim and N.f otherwise, which a closed loop would do by itself.

The testbench checks the rules of the Operating modes guide at every change of the loop controls, the number of band searches, the ratio during each search, the trim and integer mode, the bands used for the trim and after it, the status after each cold start and g against the fitted value. Each wake checks that the first ratio carries round(dphi) once, that four divider edges (the starting edge and the three whose codes are old) come before the detector is released, and that the part of each comparison's phase error that the code does not cancel stays below 0.1 VCO period over the first 16 comparisons, with no ring start-up delay and a very slow loop.

| Cold start | N.f | Searches | Trim band, final band | g (fitted) | STATUS |
|---|---|---|---|---|---|
| nominal | 12.5 | 2 | 5, 6 | 176 (176.6) | 0x00B0_0609 |
| just below an integer | 13.999 | 2 | 6, 7 | 177 (176.6) | 0x00B1_0709 |
| band override, band 4 | 10.02 | 0 | 4, 4 | 176 (176.6) | 0x00B0_0409 |
| trim override, g = 192 | 15.99 | 1 | none, 8 | 192 | 0x00C0_0809 |
| both overrides, band 5, g = 160 | 11.25 | 0 | none, 5 | 160 | 0x00A0_0509 |
| window 3.75 ns | 10.001 | 2 | 3, 3 | 237 (235.4) | 0x00ED_0309 |
| window 3 ns | 12.25 | 2 | 5, 6 | 255 (294.3), fail | 0x00FF_060D |
| loop that cannot lock in integer mode | 12.25 | 2 | none, 6 | 177, fail | 0x00B1_060D |

Over seven wakes at 12.5 (one of them while a remainder was still being restored) and four at 10.02, the part of the phase error left uncancelled over the first 16 comparisons was at most 61 ps (0.038 VCO period). A copy in which the remainder is not taken out of the phase error left 729 to 815 ps (0.41 to 0.47 VCO period) after the wakes with a remainder of 0.46 to 0.5 in size, and a copy that releases the detector after one skipped edge instead of three fails the edge count at every wake. At 12.5 the ratio stays within 11 to 14 and the code within −3 to +6, and at 10.001 with the 3.75 ns window within 7 to 13 and −14 to +14, both over 2000 cycles with lock held. An illegal word written while locked sets STATUS[4] and keeps the lock. All 172 checks pass in the Icarus run of `tests/test_control.py` with the present RTL and the cycle loop model, in about 12 s. The figures come from that model, not from a transistor run.

The reset bench (`benches/reset.py`, `tb/reset_tb.sv`) runs the same top and model through a cold start at 12.5, a standby and a wake, and counts the output bits that are ever unknown from the assertion of rst_n. `signoff sim signoff/pll.toml reset` gives `unknown_outputs = 0` (0 of 96 bits over 41308 samples) with the present RTL, and the run takes about 9 s of CPU.

Synthesis with `make synth` (`yosys` with `read_slang` and `synth -top pll_logic`) gives 8633 generic cells, 1336 of them flip-flops.

## Failures met

- The lock detector did not hold lock in fractional mode at N = 10, see the note Lock detection in fractional mode.
- The first three comparisons after a wake used codes formed before standby, without the remainder, so the DAC cancelled the kept phase as if no remainder had been split off (about 97 fC each at N = 12 with a remainder of ±0.49, see the note Wake remainder missing from the first three codes). The codes cannot be corrected while clk_div is stopped, so those three edges are now left uncompared, as described under Wake.
- With the band held, STATUS showed ready and lock as soon as the trim ended, while the loop was still slewing from N × 50 MHz to N.f (see the note Lock reported while the loop slews to N.f). The lock detector is now cleared at that point and STATUS[3] waits for lock at N.f.
- The lock detector was cleared after every trim with the band held, also at an integer word, so a calibration that could not succeed at N.f = 12.0 reported a loss of lock for 66 cycles although the loop never moved (see the note Lock dropped after a trim at an integer word). The clear now happens only when the word has a fraction.
- With the register block behind a reset synchroniser, a write in the first two clk_ref cycles after the release of rst_n was lost, and the testbench's first cold starts ran at the reset word. The Registers guide now asks for two cycles before the first access, and the testbenches wait for them.
