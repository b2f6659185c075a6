# Peaking and bandwidth bench

The model_peaking bench (`benches/model_peaking.py`) judges the rows peaking and bandwidth. At each corner it simulates the blocks on transistors through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, fits the loop's parameters, and evaluates the sampled linear loop of `fnpll/linear.py` at every integer ratio from 10 to 16. It uses two ngspice processes.

1. The oscillator bench's own deck (`benches/vco.sp`) gives the tuning table, as the loop bench does. For each N the band is chosen by `fnpll.tuning.choose_band` at N × 50 MHz (control voltage nearest 0.9 V), and `gain_at` gives the gain in Hz/V there.
2. `benches/pump_pulsed.sp` holds the bias block, the delay line, the PFD, cp_bias and the DAC array with its units at code 0 (16 units enabled), with out and the pump's vctrl input held at 0.9 V. The reference and the divider edges come through 50 Ω and kit `buf_2` cells with 100 ps edges. The deck first sweeps the filter alone (AC, 1 kHz to 1 GHz, out at 0.9 V, C1 connected), then runs a 65 ns probe and moves the divider edges so that they meet ref_pfd, and then runs pump codes 9 and 15. Each code gets five cycles in phase, then two cycles at each of +200, −200, +400 and −400 ps.

## Fits

| Parameter | How it is fitted |
|---|---|
| KVCO at N | slope of the chosen band's curve at N × 50 MHz |
| Pump current | charge into out over each reference cycle (6 ns before to 14 ns after the ref_pfd edge) against the measured phase error at the PFD inputs, after the first 50 ns. The up and down slopes are fitted apart, each through the comparisons in phase, and Icp is their mean. A line through (code + 1) at codes 9 and 15 gives Icp at code N − 1. The fit fails if a late divider removes charge. |
| R1, C1, C2, R3, C3 | least squares on the admittance at out and the transfer to vctrl, relative error. The bench fails if the fit is off by more than 3 % anywhere in the sweep. |

The pump is fitted from pulses, not from its DC current, because pulsed it delivers a charge that differs from its DC current by several percent and depends on the pulse width.

## The sampled loop

The phase detector samples once per reference period, and each comparison leaves a charge of Icp × Tref × φ / 2π on out (φ the reference phase error in radians). Between comparisons the filter and the oscillator evolve freely. The loop is therefore a discrete-time system at 50 MHz, and `fnpll.linear.sampled_open_loop` gives it exactly (impulse-invariant) from the filter's state equations: L(z) = K C (zI − Ad)⁻¹ Ad B, with Ad = exp(A Tref), B the step of the state for a unit charge on C2, C the divided phase and K = Icp Tref / 2π. peaking_db is the largest |L/(1 + L)| from 1 kHz to 25 MHz, worst over N = 10 to 16, and bandwidth_mhz is where |L/(1 + L)| falls to 1/√2 at N = 13.

For comparison the bench prints peaking_continuous_db and bandwidth_continuous_mhz, the plan's continuous loop with a delay of half a reference period. That model reads higher than the sampled loop, by 0.5 to 0.8 dB with the present filter and ring, and by 1.7 to 2.5 dB with the ring of the first loop. The half period stands for a loop whose control voltage jumps with each charge packet. Here the charge lands on C2 and reaches vctrl through R1 C2 (about 50 ns) and R3 C3 (4 ns), and the continuous loop already carries those poles, so adding the delay counts the same lag twice. The sampled loop agrees with the continuous loop without delay to within 0.06 dB in every run so far, and it tends to it as the reference rate rises (test `test_sampled_tends_to_continuous`). It also reproduces Gardner's stability limit of the second-order loop at z = −1 (test `test_sampled_loop_at_half_rate_matches_gardner`).

## Printed figures

| Figure | Meaning |
|---|---|
| peaking_db, peaking_ratio | worst sampled peaking over N = 10 to 16 and the N where it occurs |
| bandwidth_mhz | sampled 3 dB bandwidth at N = 13 |
| peaking_continuous_db, bandwidth_continuous_mhz | the same from the continuous loop with half a period of delay |
| crossover_mhz, phase_margin_deg | continuous crossover and phase margin at N = 13, no delay |
| kvco_n13_mhz_v | oscillator gain at 650 MHz |
| icp_codeC_ua, icp_codeC_up_ua, icp_codeC_down_ua | fitted pump current at codes 9 and 15, and its up and down slopes |
| r1_kohm, c1_pf, c2_pf, r3_kohm, c3_pf | fitted filter elements |

## Results

In the CI run (`signoff run signoff/pll.toml` from `.ci/run` on a clean clone) the bench printed peaking_db = 2.00, 2.10 and 2.21 at tt, ss_hot and ff_cold, and bandwidth_mhz = 2.47 at tt (2.08 and 2.85 at the other corners), model figures on parameters fitted from the schematic. The planted fault filter_resistor was caught in the same run. The table below comes from the development runs.

The figures below come from `signoff sim` runs of model_peaking at tt, ss_hot and ff_cold on the tree with the present filter, the redesigned ring, the bandgap bias and the redesigned delay line. They are model figures on parameters fitted from the schematic.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| peaking_db (at N) | 2.03 (10) | 2.13 (16) | 2.12 (10) |
| bandwidth_mhz | 2.42 | 2.09 | 2.85 |
| peaking_continuous_db | 2.66 | 2.91 | 2.61 |
| bandwidth_continuous_mhz | 2.57 | 2.19 | 3.06 |
| crossover_mhz, phase_margin_deg | 1.42, 51.5 | 1.22, 49.9 | 1.67, 52.5 |
| kvco_n13_mhz_v | 144.0 | 121.7 | 175.9 |
| icp_code9_ua (up, down) | 113.8 (106.9, 120.7) | 101.2 (103.8, 98.6) | 127.6 (122.4, 132.9) |
| icp_code15_ua (up, down) | 179.1 (167.6, 190.6) | 162.6 (173.4, 151.8) | 194.9 (205.3, 184.5) |
| R1 (kΩ), C1 (pF), C2 (pF) | 6.52, 77.5, 7.70 | 7.60, 86.6, 8.62 | 5.59, 68.8, 6.84 |
| R3 (kΩ), C3 (pF) | 4.82, 0.828 | 5.59, 0.932 | 4.16, 0.730 |
| CPU, vco deck + pulsed deck (s) | 181 + 85 | 166 + 89 | 230 + 109 |

The peaking row holds at every corner with about 0.9 dB to spare, and the bandwidth row (tt) is at 2.42 MHz. Before the delay line was redesigned the same bench gave 2.00, 1.98 and 2.20 dB and 2.51 MHz at tt. With the ring of the first loop (0.41 f per volt at tt) and the first filter it gave 4.83 MHz at tt, outside the bandwidth row, and 1.10 dB of sampled peaking against 3.16 dB from the continuous model with half a period.

The pump delivers 12 to 28 % more than (code + 1) × 10 µA at tt and ff_cold, and 1 to 2 % more at ss_hot. Its charge is not linear in the phase error. At ss_hot and code 15 the charge moves by 49 fC from 0 to +214 ps but only 22 fC from +214 to +416 ps, so the first 200 ps of an up pulse carry about 1.4 times the code's current and the next 200 ps about 0.7 times. At code 9 the same ratios are 1.5 and 0.5. The down side bends less (1.0 and 0.9 times at code 15). This points at the charge held on the idle source drain (note *Closed loop: first pump pulse after release*). The fit draws each slope through all the comparisons of its sign, so for errors under 200 ps the loop gain at ss_hot is higher than the bench assumes. The DAC's standing charge at code 0 shows as the offset (+1 to −9 fC). With the planted filter fault (R1 in plain poly, near 1 kΩ at tt) the bench gave 12.5, 10.6 and 14.6 dB of peaking at tt, ss_hot and ff_cold (fault check by `signoff run` before the delay line change).

## Limits

- The pump is fitted at out = 0.9 V with the DAC at code 0. Its gain at other control voltages and DAC codes is not measured here.
- The loop takes no noise. The noise transfers of `fnpll/linear.py` serve the jitter budget.
- The bench spends most of its time in the oscillator bench's deck, which sweeps all 16 bands where N = 10 to 16 needs about half of them. A corner takes 4.3 to 5.7 minutes of CPU.
