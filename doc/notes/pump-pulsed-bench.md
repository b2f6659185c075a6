# Pulsed pump and DAC bench

The pumpdac bench (`benches/pumpdac.py` with the deck `benches/pumpdac.sp`) measures the charge that the detector, the pump and the DAC array deliver to out in one reference cycle, against the phase error and against the DAC code. The jitter budget, the logic bench and the peaking bench run the same deck with a short plan at their own corner and take their pump and DAC charges from it (see the note Short pulsed plan). No row of the specification reads the pumpdac bench itself, and CI does not run it. The row pump_phase_offset reads a short run of the same script (bench `pump_offset`, see the section Phase offset row).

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

Each level of out is an ngspice process of its own, and the three run side by side. A short transient first finds the fourth in-phase divider edge and ref_pfd edge and moves the whole divider sequence so that a zero-error step lands on ref_pfd. Then the level's transient runs from its own operating point, so that dump and the replica servo start settled. Each transient has one step every reference cycle.

| Cycles | Pump code | Phase error (ps) | DAC code |
|---|---|---|---|
| 0 to 2 | 9 | 0 | 0 (settling, not used) |
| 3 to 35 | 9 | 0, then ±10 to ±100 in steps of 10, ±150, ±200, ±300, ±500, ±700, ±1000 | 0 |
| 36 to 43 | 9 | 0 | ±4, ±8, ±12, ±16, ending on −16 |
| 44 | 9 | 0 | 0, read for what code −16 leaves in the next cycle |
| 45 | 15 | 0 | 0 (settling after the code change, not used) |
| 46 to 78 | 15 | as cycles 3 to 35 | 0 |
| 79, 80 | 9 | 0 | 16 and −16 units' worth, with clear high and wen low |

Each error is followed by the error of the same size and the other sign. The order does not matter: two cycles at the same error, one after the other, agree within what their measured errors account for (see the note Pulsed charge through zero error).

The phase error is the divider edge less the ref_pfd edge at the detector's inputs, both at vdd/2, so a late divider is positive. The DAC code n enables units 0 to 15 + n. The pump code, the enables and clear change 7.5 ns after each comparison, on the reference's falling edge, as the logic changes them. A cycle's charge is the integral of the current into out from 6 ns before its ref_pfd edge to 14 ns after it.

The plan, the steps file, the measurement of each cycle and the fits are in `fnpll/pulsed.py`, which the short plan shares. The deck's parameter `run` is the index of the transient in its loop, so a steps file can choose each pump code bit by transient. The pumpdac bench runs one transient a process, so its steps files hold plain bits.

The deck runs with KLU, trap, a 100 ps step limit and `reltol=1e-4`. At the default tolerance and a 200 ps limit the delay line's edges moved by up to 100 ps and the charge of a cycle by several femtocoulombs against a run at `reltol=1e-4` and 50 ps. The peaking bench's own pulsed deck ran at the default tolerance and was wrong for that reason (see the note Pulsed charge through zero error). At `reltol=1e-4` a cycle's charge is still good only to about 0.3 fC at tt and about 1 fC at ss_hot and ff_cold with out at 1.3 V, as reruns at 1e-5 showed.

## Figures

The fits are in `fnpll/pulsed.py` and `fnpll/pump.py`. Each figure is printed for each level of out, with the tag `v05`, `v09` or `v13`.

| Figure | Meaning |
|---|---|
| `up_ratio_cN_vX`, `down_ratio_cN_vX` | charge per picosecond of late (up) or early (down) error at pump code N, divided by (N + 1) × 10 µA |
| `up_slope_cN_vX_fc_ps`, `down_slope_cN_vX_fc_ps` | the same slopes in fC/ps, each a least-squares line through the steps of its sign and the zero-error step |
| `linearity_cN_vX_pct` | largest relative difference, on either side, between the chord slope from the zero-error charge to a step of 20 ps or more and that side's fitted slope |
| `zero_charge_cN_vX_fc` | pump charge at zero error and DAC code 0, from the steps planned at zero, moved along their slopes |
| `bend_cN_vX_fc`, `bend_fc` | largest distance of a step's charge from the two fitted lines through the zero-error charge, and the largest of them over the levels and codes |
| `dac_unit_vX_fc`, `dac_fit_error_vX_fc` | charge that one more enabled unit removes, and the largest departure of a code's charge from the straight line over −16 to +16 |
| `standing_vX_fc` | charge at DAC code 0 and zero error, pump code 9 |
| `dac_memory_vX_fc` | charge that a cycle takes for each code of the cycle before, from the step after code −16, taken as linear in that code and removed from the DAC steps before their line is fitted |
| `residual_vX_fc` | rms charge a cycle left after cancellation, worse of N.f = 10.02 (code 9) and 15.99 (code 15) |
| `linearity_pct`, `residual_fc` | the largest of the above over the levels and codes |
| `wrong_sign_steps` | steps whose charge, less the zero-error charge, has the wrong sign for their planned error or DAC code |
| `gated_charge_fc` | largest magnitude of a cycle's charge with clear high and wen low while the enables step |

The residual takes a 20 000-cycle phase error sequence of a MASH 1-1-1 at the word (in VCO periods, times the VCO period), drives the pump from the measured curve (continued on its end slopes past ±1 ns) and the DAC from its measured codes at the code that cancels the pump's straight line, with the memory of the code before, and takes out a least-squares line in phase error, because the trim of the cancellation gain removes the straight part and the loop removes the mean. What is left is the pump's bend and its up and down mismatch, the DAC's departure from its line and its memory. The quantization of the DAC code and its shaping are not in it.

## Results

The figures come from the schematic, by `signoff sim signoff/pll.toml pumpdac --corner CORNER` with the dense plan above, with the pump switch drivers described in the note on the pump drains at the switch edges. The ratios are charge per picosecond over (code + 1) × 10 µA, up first.

| Corner | out (V) | Ratios, code 9 | Ratios, code 15 | Worst chord (%), code 9 and 15 | Distance from the lines (fC), code 9 and 15 | Zero-error charge, code 9 (fC) | DAC unit (fC) | DAC line error (fC) | Memory (fC a code) | Residual (fC rms) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5 | 1.029, 1.070 | 1.008, 1.065 | 10.4, 8.2 | 0.43, 0.74 | −3.58 | 36.94 | 1.21 | +0.157 | 2.34 |
| tt | 0.9 | 1.077, 1.107 | 1.058, 1.100 | 6.3, 14.1 | 0.57, 1.07 | −1.27 | 37.57 | 0.70 | +0.075 | 1.46 |
| tt | 1.3 | 1.090, 1.097 | 1.075, 1.093 | 17.4, 13.8 | 0.77, 1.64 | −0.83 | 37.53 | 0.79 | +0.062 | 0.86 |
| ss_hot | 0.5 | 0.964, 1.001 | 0.943, 0.992 | 6.1, 6.3 | 0.37, 0.51 | −4.00 | 35.83 | 1.06 | +0.192 | 2.28 |
| ss_hot | 0.9 | 1.003, 1.028 | 0.982, 1.022 | 10.7, 37.6 | 0.64, 1.11 | −1.13 | 36.31 | 0.79 | +0.139 | 1.73 |
| ss_hot | 1.3 | 1.008, 1.010 | 1.009, 1.011 | 23.2, 37.3 | 0.90, 1.88 | −1.36 | 36.17 | 0.92 | +0.132 | 1.03 |
| ff_cold | 0.5 | 1.088, 1.127 | 1.069, 1.123 | 18.0, 16.6 | 0.41, 0.90 | −3.21 | 38.70 | 0.93 | +0.089 | 2.11 |
| ff_cold | 0.9 | 1.144, 1.174 | 1.126, 1.167 | 11.3, 10.2 | 0.37, 0.76 | −0.85 | 39.43 | 0.53 | −0.063 | 1.50 |
| ff_cold | 1.3 | 1.171, 1.175 | 1.153, 1.167 | 13.6, 13.7 | 0.99, 0.93 | +0.27 | 39.62 | 1.15 | −0.086 | 0.53 |

The ss_hot run was made before the bench printed `bend_cN_vX_fc`, so its distances come from that run's logged cycles through the same fit. The worst chords all come from the steps at ±20 ps, which carry only 2 to 4 fC, so the deck's own error of a few tenths of a femtocoulomb moves them by 10 to 40 %. The distance of the curve from the two lines is the better measure of its bend, and it stays under 1.9 fC everywhere. From 100 ps to 1 ns the chords hold within 6.2 % at tt, 8.3 % at ss_hot and 4.9 % at ff_cold. The wrong-sign count is 0 at tt and ff_cold and 1 at ss_hot, the −10 ps step of code 15 with out at 1.3 V, which landed at −3.4 ps and took 0.95 fC more than the zero-error charge. With clear high and wen low, no cycle takes more than 0.15 fC at tt, 0.24 fC at ss_hot and 0.10 fC at ff_cold. The note Pulsed charge through zero error gives the curve near zero step by step.

The charge per picosecond runs 1 to 11 % above (code + 1) × 10 µA at tt, within 5.7 % of it at ss_hot and 7 to 18 % above it at ff_cold. It follows the bias block's output current over the corners and the pump's own excess of 5 to 10 % at tt (Charge pump, Results).

The residual is largest with out at 0.5 V, where the up slope is 3.4 to 5.3 % below the down slope, so a budget must take it at the control voltage of the word being judged. Across the control window it is 0.5 to 2.3 fC rms, where finding R17 of the design review estimated 2.5 fC rms. The jitter budget takes it from its own short run at each word's pump code and vctrl. In a development run of `signoff sim signoff/pll.toml model_jitter --corner tt` on the schematic, that gave 0.64 fC rms at N.f = 10.02 (pump code 9, out at 0.974 V) and 1.16 fC rms at 15.99 (pump code 14, out at 0.819 V), over the logic's own timing sequence, with the short plan of that time (see the note Jitter budget on the pulsed pump and DAC). These are charges on the schematic, and any jitter worked out from them is an estimate from simulated sensitivities and device noise.

## Phase offset row

`benches/pumpdac.py --short` (bench `pump_offset`) runs one transient of the same deck at pump code 9 with out at 0.9 V: three settling cycles, then errors of 0, ±300 and ±1000 ps at DAC code 0. It fits each side's slope through the zero-error step as above, but lets a side come out flat or reversed, so that a broken pump still gives a figure. `phase_offset_ps` is the magnitude of the charge at zero error over the mean of the two slopes. This is how far from zero error the locked loop settles with nominal devices, and the row pump_phase_offset holds it to the specification's 200 ps of static phase error. The static phase error row under mismatch (spe bench) stands as before.

| Corner | Charge at zero error (fC) | Up, down slope (µA) | phase_offset_ps | CPU (s) |
|---|---|---|---|---|
| tt | −1.268 | 107.9, 110.6 | 11.6 | 77 |
| ss_hot | −1.126 | 100.6, 102.7 | 11.1 | 67 |
| ff_cold | −0.846 | 115.2, 117.3 | 7.3 | 80 |

With the planted fault replica_swap (`tests/faults/replica_swap.patch`, the replica amplifier's inputs swapped) applied with `patch -p1` to a copy of the tree, the up sources turn off: the up slope falls to 0.3 to 0.6 µA, and the row fails at every corner with 589 ps at tt, 798 ps at ss_hot and 450 ps at ff_cold (133 to 149 s of CPU a corner on a busy machine). All of these come from `signoff sim signoff/pll.toml pump_offset --corner CORNER` on the schematic. The fault used to aim at the static phase error row, whose 16 samples at three corners took a third of CI's CPU.

## Run time

One corner is three ngspice processes of 81 reference cycles and a 4.5-cycle probe each. They took 681 to 690 s of CPU each at tt (11.7 minutes of wall time), 623 to 640 s at ss_hot (11.0 minutes) and 691 to 701 s at ff_cold (13.8 minutes), on a machine shared with other runs. A second run at tt printed the same figures to the last digit, and the distances from the lines beside them, in 730 to 752 s a process (13.1 minutes). The tight tolerance costs most of it. The bench gives signoff 45 minutes.
