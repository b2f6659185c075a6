# Pulsed pump and DAC bench

The pumpdac bench (`benches/pumpdac.py` with the deck `benches/pumpdac.sp`) measures the charge that the detector, the pump and the DAC array deliver to out in one reference cycle, against the phase error and against the DAC code. The jitter budget and the logic bench run the same deck with a short plan at their own corner and take their pump and DAC charges from it (see the note Short pulsed plan). No row of the specification reads the pumpdac bench itself.

## Testbench

Every block is the project's own schematic, wired as in the analog top.

| Block | Connection in the bench |
|---|---|
| bias | enabled by a tied kit buffer, ib_vco and ib_buf end in low-Vt PMOS diodes, vmid on 2.5 pF |
| refdelay | ref_in from a 50 MHz pulse source (100 ps edges) through 50 Ω and a kit `buf_2` |
| pfd | div from a piecewise-linear source (100 ps edges) through 50 Ω and a kit `buf_2`, clear from a `buf_2` |
| cp_bias | code0 to code3 from `buf_2` cells, vctrl on out |
| dac_array | wen from a kit inverter on the clear source, en0 to en31 from sources through 1 kΩ |
| out | held by a voltage source at 0.5, 0.9 or 1.3 V, whose current is the measurement |

The enables are static through the window, so they are driven through a resistor of about a kit buffer's output resistance. Thirty-two buffers would add a fifth to the devices of the deck. The analog top's wire loads on div, ref_pfd and win are added.

## Method

All steps run in one ngspice process. A short transient first finds the fourth in-phase divider edge and ref_pfd edge and moves the whole divider sequence so that a zero-error step lands on ref_pfd. Then one transient is run for each level of out, each from its own operating point, so that dump and the replica servo start settled. Each transient has one step every reference cycle.

| Cycles | Pump code | Phase error (ps) | DAC code |
|---|---|---|---|
| 0 to 2 | 9 | 0 | 0 (settling, not used) |
| 3 to 13 | 9 | 0, ±5, ±20, ±100, ±300, ±1000 | 0 |
| 14 to 21 | 9 | 0 | ±4, ±8, ±12, ±16, ending on −16 |
| 22 | 9 | 0 | 0, read for what code −16 leaves in the next cycle |
| 23 | 15 | 0 | 0 (settling after the code change, not used) |
| 24 to 32 | 15 | 0, ±5, ±20, ±300, ±1000 | 0 |
| 33, 34 | 9 | 0 | 16 and −16 units' worth, with clear high and wen low |

The phase error is the divider edge less the ref_pfd edge at the detector's inputs, both at vdd/2, so a late divider is positive. The DAC code n enables units 0 to 15 + n. The pump code, the enables and clear change 7.5 ns after each comparison, on the reference's falling edge, as the logic changes them. A cycle's charge is the integral of the current into out from 6 ns before its ref_pfd edge to 14 ns after it.

The plan, the steps file, the measurement of each cycle and the fits are in `fnpll/pulsed.py`, which the short plan shares. The deck's parameter `run` is the index of the transient in its loop, so a steps file can choose each pump code bit by transient. The pumpdac bench writes plain bits, so its three transients run the same steps.

The deck runs with KLU, trap, a 100 ps step limit and `reltol=1e-4`. At the default tolerance and a 200 ps limit the delay line's edges moved by up to 100 ps and the charge of a cycle by several femtocoulombs against a run at `reltol=1e-4` and 50 ps.

## Figures

The fits are in `fnpll/pulsed.py` and `fnpll/pump.py`. Each figure is printed for each level of out, with the tag `v05`, `v09` or `v13`.

| Figure | Meaning |
|---|---|
| `up_ratio_cN_vX`, `down_ratio_cN_vX` | charge per picosecond of late (up) or early (down) error at pump code N, divided by (N + 1) × 10 µA |
| `up_slope_cN_vX_fc_ps`, `down_slope_cN_vX_fc_ps` | the same slopes in fC/ps, each a least-squares line through the steps of its sign and those within 10 ps of zero |
| `linearity_cN_vX_pct` | largest relative difference, on either side, between the chord slope from the zero-error charge to a step of 20 ps or more and that side's fitted slope |
| `zero_charge_cN_vX_fc` | pump charge at zero error and DAC code 0, from the steps within 10 ps of zero moved along their slopes |
| `dac_unit_vX_fc`, `dac_fit_error_vX_fc` | charge that one more enabled unit removes, and the largest departure of a code's charge from the straight line over −16 to +16 |
| `standing_vX_fc` | charge at DAC code 0 and zero error, pump code 9 |
| `dac_memory_vX_fc` | charge that a cycle takes for each code of the cycle before, from the step after code −16, taken as linear in that code and removed from the DAC steps before their line is fitted |
| `residual_vX_fc` | rms charge a cycle left after cancellation, worse of N.f = 10.02 (code 9) and 15.99 (code 15) |
| `linearity_pct`, `residual_fc` | the largest of the above over the levels and codes |
| `wrong_sign_steps` | steps whose charge, less the zero-error charge, has the wrong sign for their planned error or DAC code |
| `gated_charge_fc` | largest magnitude of a cycle's charge with clear high and wen low while the enables step |

The residual takes a 20 000-cycle phase error sequence of a MASH 1-1-1 at the word (in VCO periods, times the VCO period), drives the pump from the measured curve (continued on its end slopes past ±1 ns) and the DAC from its measured codes at the code that cancels the pump's straight line, with the memory of the code before, and takes out a least-squares line in phase error, because the trim of the cancellation gain removes the straight part and the loop removes the mean. What is left is the pump's bend and its up and down mismatch, the DAC's departure from its line and its memory. The quantization of the DAC code and its shaping are not in it.

## Results

The figures come from the schematic, by `signoff sim signoff/pll.toml pumpdac --corner CORNER`, with the pump switch drivers described in the note on the pump drains at the switch edges. The ratios are charge per picosecond over (code + 1) × 10 µA, up first.

| Corner | out (V) | Ratios, code 9 | Ratios, code 15 | Worst chord (%), code 9 and 15 | Zero-error charge, code 9 (fC) | DAC unit (fC) | DAC line error (fC) | Memory (fC a code) | Residual (fC rms) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5 | 1.031, 1.070 | 1.011, 1.064 | 7.0, 6.9 | −3.62 | 36.94 | 1.19 | +0.160 | 2.37 |
| tt | 0.9 | 1.081, 1.106 | 1.061, 1.100 | 8.1, 9.6 | −1.31 | 37.56 | 0.74 | +0.077 | 1.50 |
| tt | 1.3 | 1.097, 1.095 | 1.075, 1.092 | 6.4, 7.6 | −0.88 | 37.52 | 0.80 | +0.061 | 0.55 |
| ss_hot | 0.5 | 0.965, 1.000 | 0.945, 0.992 | 5.7, 1.6 | −3.99 | 35.83 | 1.16 | +0.193 | 2.19 |
| ss_hot | 0.9 | 1.003, 1.026 | 0.986, 1.022 | 17.9, 15.9 | −1.19 | 36.31 | 0.88 | +0.136 | 1.43 |
| ss_hot | 1.3 | 1.006, 1.011 | 1.012, 1.007 | 10.2, 34.8 | −1.40 | 36.17 | 0.95 | +0.134 | 0.50 |
| ff_cold | 0.5 | 1.093, 1.128 | 1.073, 1.123 | 12.6, 13.1 | −3.10 | 38.70 | 0.87 | +0.090 | 2.08 |
| ff_cold | 0.9 | 1.147, 1.174 | 1.132, 1.166 | 6.0, 5.9 | −0.68 | 39.44 | 0.52 | −0.063 | 1.34 |
| ff_cold | 1.3 | 1.186, 1.173 | 1.157, 1.169 | 8.5, 9.2 | +0.38 | 39.61 | 0.73 | −0.068 | 0.99 |

The worst chords all come from the steps at ±20 ps. From 100 ps to 1 ns the chords hold within 5 % on every line of the table. The wrong-sign count is 0 at tt and ff_cold and 1 at ss_hot, the −5 ps step of code 15 with out at 1.3 V, which landed at −1.1 ps and took 0.34 fC more than the zero-error step. With clear high and wen low, no cycle takes more than 0.15 fC at tt, 0.24 fC at ss_hot and 0.10 fC at ff_cold.

The charge per picosecond runs 1 to 11 % above (code + 1) × 10 µA at tt, within 5.5 % of it at ss_hot and 7 to 19 % above it at ff_cold. It follows the bias block's output current over the corners and the pump's own excess of 5 to 10 % at tt (Charge pump, Results).

The residual is largest with out at 0.5 V, where the up slope is 3 to 5 % below the down slope, so a budget must take it at the control voltage of the word being judged. Across the control window it is 0.5 to 2.4 fC rms, where finding R17 of the design review estimated 2.5 fC rms. The jitter budget takes it from its own short run at each word's pump code and vctrl. In a development run of `signoff sim signoff/pll.toml model_jitter --corner tt` on the schematic, that gave 0.64 fC rms at N.f = 10.02 (pump code 9, out at 0.974 V) and 1.16 fC rms at 15.99 (pump code 14, out at 0.819 V), over the logic's own timing sequence (see the note Jitter budget on the pulsed pump and DAC). These are charges on the schematic, and any jitter worked out from them is an estimate from simulated sensitivities and device noise.

## Run time

One corner is one ngspice process of 105 reference cycles and a 4-cycle probe. It took 839 s of CPU at tt, 792 s at ss_hot and 654 s at ff_cold, on a machine shared with other runs. The tight tolerance costs most of it. The bench gives signoff 30 minutes.
