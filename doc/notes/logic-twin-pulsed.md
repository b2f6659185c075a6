# Logic bench twin from the pulsed pump and DAC

The logic bench's twin of the loop (see the note Logic bench) takes its pump and DAC charges from a pulsed run of the schematic that the bench makes itself at tt. The run is the short pulsed plan with pump codes 9 and 15 and out held at 0.9 V (see the note Short pulsed plan), so the bench is a command bench with the pulsed run's cells and its rows at tt.

## Twin values

`benches/logic.py` fits the run with `fnpll/pulsed.py` and passes the values to the twin as plusargs of vvp, for the trim, fails, coldstart and standby cases and for the twin's phase step. The rotation, words, refused and bands groups run beside the pulsed run on the design values (note Logic bench run order). The twin prints which values it runs on, and stops without a summary when only some of them are given.

| Twin value | From the pulsed fit |
|---|---|
| `up_ratio_9`, `dn_ratio_9`, `up_ratio_15`, `dn_ratio_15` | charge per picosecond of late (up) and early (down) error at pump codes 9 and 15, over (code + 1) × 10 µA |
| pump ratio at another code | linear in the code between 9 and 15, held beyond |
| `i_unit` | DAC unit charge over 5 ns, so that the cases' windows of 3.75, 5 and 6.25 ns give 0.75, 1 and 1.25 times the fitted unit charge |
| `source_scale` | charge at DAC code 0 and zero error (code 9), less what the detector's 250 ps reset overlap gives with the fitted up and down currents, put on the 16-unit source |

The twin's currents flow at their own times, the pump's while the detector's outputs are high and the DAC's while the window is open, and the filter integrates them in closed form. The charge doublet is therefore in the twin by construction, with the fitted charges. What the twin leaves out is the pump's bend (its charge per picosecond is one straight line each way), the step of about 1 fC within 20 ps of zero error, and the DAC's memory of the code before (about 0.16 fC a code).

## Trim against the fitted gain

The trim cases check that the trimmed gain lands within 5 % of the gain that the pulsed run asks for, 256 × S × 20 ns / (8 (code + 1) Q), where S is the mean of the up and down charge per second at the word's pump code and Q is the unit charge scaled by the case's window. The testbench prints that gain as `fitted_WINDOWps_WORD`, and the bench fails if it differs by more than 1 % from the one worked out in Python from the fit.

## Phase step against the model

The model's phase step (`model/loop_model.sp`) runs with the same pump and DAC as the twin: the bench adds `up_scale`, `dn_scale`, `iunit` and `source_scale` of pump code 14 (the datapath's code at N.f = 15.99) to the deck's `Xpump` instance. The comparison is otherwise as in the note Logic bench.

## Results

The figures come from `signoff sim signoff/pll.toml logic --corner tt`, with the pulsed run on the schematic and the cases in Icarus around the twin (model).

| Pulsed figure, out at 0.9 V | Code 9 | Code 15 |
|---|---|---|
| up, down charge per picosecond (fC/ps) | 0.1080, 0.1106 | 0.1696, 0.1759 |
| ratio to (code + 1) × 10 µA, up and down | 1.080, 1.106 | 1.060, 1.099 |
| charge at zero error and DAC code 0 (fC) | −1.27 | −4.10 |
| DAC unit (fC) | 37.48 | |
| DAC memory (fC a code) | +0.164 | |
| twin `source_scale` | 0.99896 | |

| Trim case | Trimmed g (1/256) | From the pulsed fit | Difference |
|---|---|---|---|
| 3.75 ns window at 10.001 | 246 | 248.9 | −1.2 % |
| 3.75 ns window at 15.999 | 243 | 246.3 | −1.3 % |
| 5 ns window at 12.3 | 183 | 185.9 | −1.6 % |
| 6.25 ns window at 13.7 | 148 | 148.4 | −0.3 % |

With design values the same cases wanted 235.4, 235.4, 176.6 and 141.2. The pulsed pump gives 6 to 11 % more charge per picosecond than (code + 1) × 10 µA, and the unit 3.4 % more than 7.25 µA for 5 ns, so the gain moves up by about 5 %. At the 3.75 ns window the trim now ends 9 and 12 steps below its top of 255. The calibrations that cannot succeed still end with the fail flag, at g = 255 (3.07 ns window, 303 wanted), 128 (7.91 ns, 118 wanted) and 177 (sampler stuck). The cold starts trim to 184 and 182 against 186.7 and 185.5.

| Phase step, N.f = 15.99 | Value |
|---|---|
| twin_step_phase_error_pct | 0.66 % of the model's largest phase error (1871 ps) |
| twin_step_frequency_error_pct | 1.17 % of the model's largest frequency error (6793 ppm) |
| twin_step_error_pct | 1.17 %, against 10 % allowed |

In all, 30,370 checks and no failure, in two runs with the same figures. The pulsed run took 269 and 274 s of CPU, the cases 60 and 54 s and the model's phase step 38 and 43 s, about 330 s of wall time in all against 45 s before, on a machine that carried 6 to 20 runnable processes on its 8 cores at the time. The pulsed run comes first because the twin and the model need its values, so the bench's wall time is about the pulsed run's longer than before.

With the planted fault `pointer_held` (`tests/faults/pointer_held.patch`) applied with `patch -p1` to a copy of the tree, the same command printed `failures = 13306`, 7571 of them in the barrel shifter case and 1376 to 1493 in each trim case.
