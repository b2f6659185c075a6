# Peaking and bandwidth bench

The model_peaking bench (`benches/model_peaking.py`) judges the rows peaking and bandwidth. At each corner it simulates the blocks on transistors through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, fits the loop's parameters, and evaluates the sampled linear loop of `fnpll/linear.py` at every integer ratio from 10 to 16. Its runs go side by side, one ngspice process each.

1. The oscillator bench's own deck (`benches/vco.sp`) gives the tuning table, as the loop bench does. For each N the band is chosen by `fnpll.tuning.choose_band` at N × 50 MHz (control voltage nearest 0.9 V), and `gain_at` gives the gain in Hz/V and the control voltage there.
2. The pulsed pump and DAC deck (`benches/pumpdac.sp` through `fnpll.pulsed.run_transients`), three transients from `fnpll.loopfit.peaking_runs`, each its own process: with out at 0.9 V the short plan at pump codes 9 and 15 (see the note Short pulsed plan) and slope steps (0, ±300 and ±1000 ps) at codes 11 and 13; with out at 0.5 and 1.3 V slope steps at codes 9 and 15. The deck drives wen through a kit inverter, so the bench's cell list in `signoff/pll.toml` names `sky130_fd_sc_hd__inv_1` too (without it ngspice stopped on an unknown subcircuit).
3. The filter's own AC deck (`benches/filter_ac.sp`) sweeps the filter from 1 kHz to 1 GHz with out at 0.9 V and C1 connected, with the ring's control input on vctrl (the ring held stopped, its input device biased by vctrl as when it runs).
4. The divider's latency deck (`benches/divider_latency.sp`): the divider at 650 MHz, ratio 13 from tie cells, driven through kit inverters and loaded as in the loop, 45 clock periods (about 7 s of CPU).

## Fits

| Parameter | How it is fitted |
|---|---|
| KVCO at N | slope of the chosen band's curve at N × 50 MHz |
| Pump current | charge into out over each reference cycle (6 ns before to 14 ns after the ref_pfd edge) against the measured phase error at the PFD inputs, by the short plan's fit: the up and down slopes apart, each a line through the steps of its sign from 10 ps to 1 ns and the zero-error step, and Icp their mean, at codes 9 and 15 with out at 0.9 V. `fnpll.loopfit.PumpTable` carries it to code N − 1 with out at the ratio's control voltage: between codes on straight lines through the slope steps at 9, 11, 13 and 15 (0.9 V), scaled to the full fits at 9 and 15; and across out by the share of the slope steps at 0.5 and 1.3 V to those at 0.9 V, a parabola through the three levels, that share on a line between codes 9 and 15. The fit fails if a late divider removes charge. |
| Loop delay | the charge's centre behind the middle of the error at the ±1 ns steps of the 0.9 V transient, less the zero-error cycle's current placed on the later edge (`fnpll.loopfit.charge_delay`), plus the divider's latency from its deck. The sampled loop delivers each comparison's charge that much later. |
| R1, C1, C2, R3, C3 | least squares on the admittance at out and the transfer to vctrl, relative error, with the ring's input in C3. The bench fails if the fit is off by more than 3 % anywhere in the sweep. |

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

The figures below come from `signoff sim signoff/pll.toml model_peaking --corner CORNER` after the bench moved to the short pulsed plan and the filter's own AC deck, with the tt run before that change beside them. They are model figures on parameters fitted from the schematic.

| Figure | tt, before | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| peaking_db (at N) | 2.091 (10) | 2.070 (10) | 2.107 (16) | 2.215 (10) |
| bandwidth_mhz | 2.309 | 2.337 | 2.070 | 2.673 |
| peaking_continuous_db | 2.558 | 2.575 | 2.862 | 2.510 |
| bandwidth_continuous_mhz | 2.449 | 2.478 | 2.168 | 2.874 |
| crossover_mhz, phase_margin_deg | 1.354, 51.92 | 1.369, 51.81 | 1.210, 50.07 | 1.573, 52.94 |
| kvco_n13_mhz_v | 143.69 | 143.69 | 120.96 | 176.13 |
| icp_code9_ua (up, down) | 106.74 (78.47, 135.01) | 109.23 (107.92, 110.55) | 101.38 (100.21, 102.55) | 116.03 (114.79, 117.26) |
| icp_code15_ua (up, down) | 171.34 (151.76, 190.93) | 172.66 (169.57, 175.75) | 160.50 (157.94, 163.07) | 183.68 (180.83, 186.53) |
| R1 (kΩ), C1 (pF), C2 (pF) | 6.515, 77.51, 7.705 | 6.515, 77.51, 7.705 | 7.602, 86.64, 8.617 | 5.591, 68.82, 6.836 |
| R3 (kΩ), C3 (pF) | 4.824, 0.828 | 4.824, 0.828 | 5.589, 0.932 | 4.161, 0.730 |
| CPU, vco deck + pulsed run (s) | 131 + 140 | 139 + 294 | 84 + 272 | 177 + 286 |
| Wall time (min) | 2.4 | 5.0 | 4.6 | 4.8 |

The peaking row holds at every corner with at least 0.78 dB to spare, and the bandwidth row (tt) is at 2.34 MHz. The filter fit matches its sweep within 0.01 % at every corner, against the bench's limit of 3 %. The pump's mean current hardly moved at tt (109.2 µA against 106.7 µA at code 9), because the old deck's error at the default tolerance pivoted the two slopes about its in-phase cycles in opposite directions (see the note Pulsed charge through zero error). Its up and down slopes now agree within 3.7 %. The pulsed run is now the longer of the two processes, so the bench's wall time is about the pulsed run's.

The pump delivers 8 to 9 % more than (code + 1) × 10 µA at tt, 15 to 16 % more at ff_cold and 0.3 to 1.4 % more at ss_hot, with out at 0.9 V. Before the deck's tolerance was corrected, this note read a bend of the charge within 200 ps from the old deck's cycles (1.4 and 0.7 times the code's current over the first and second 200 ps at ss_hot). That bend was the old deck's error. The dense sweep of the pumpdac bench puts the charge within 1.9 fC of two straight lines from −1 to +1 ns at every corner.

## Every code, out and delay (R26)

The second review found the fit short of four things, each a few percent against the peaking margin: codes 10 to 14 taken from a line through 9 and 15, the pump at out = 0.9 V only, no loop delay, and C3 without the ring's input. `signoff sim signoff/pll.toml model_peaking --corner tt` (schematic, development run) gave:

| Item | Found |
|---|---|
| Line through codes 9 and 15 | holds within 0.062 % at codes 11 and 13 (slope steps 130.56 and 151.75 µA against 130.48 and 151.66 on the line) |
| Pump against out | code 15: 165.9 µA at 0.5 V, 172.9 at 0.9 V, 173.7 at 1.3 V (slope steps); code 9: 105.0, 109.3, 109.2. The ratios' control voltages lie at 0.67 to 0.99 V. |
| Loop delay | 755 ps: the charge 257 ps behind the middle of the error (239 and 231 ps on the late steps, 280 and 288 on the early) and the divider's output 498 ps behind its clock at 650 MHz |
| Ring's input on vctrl | C3 0.859 pF against 0.828 without it, 31 fF |
| Peaking, bandwidth | 2.090 dB at N = 10 and 2.333 MHz at N = 13, against 2.077 dB and 2.337 MHz with the line at 0.9 V and no delay (same run, with the ring's input) and 2.071 dB and 2.337 MHz in the CI run before (without it) |

In the CI run of the commit that added these fits (`.ci/run` on a clean clone, model fitted from the schematic):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| peaking_db (at N) | 2.090 (10) | 2.186 (16) | 2.232 (10) |
| the same with the line at 0.9 V and no delay, worst N | 2.077 (10) | 2.121 (16) | 2.222 (10) |
| bandwidth_mhz | 2.333 | 2.089 | 2.680 |
| pump_line_departure_pct | 0.062 | 0.181 | 0.195 |
| loop_delay_ps (divider_latency_ps) | 764.4 (498.0) | 985.4 (638.1) | 602.4 (389.6) |
| c3_pf, with the ring's input | 0.8591 | 0.9626 | 0.7615 |

Before the repair the CI run of the commit that listed the relock row as missed gave 2.071, 2.103 and 2.215 dB, and 2.337, 2.071 and 2.672 MHz.

The ngspice model that the loop bench compares with the transistors takes the same filter fit, the same charge delay (on its detector's flops) and its own divider latency from the transistor run.

The continuous loop, its crossover, margin, closed loop and bandwidth are built on python-control (`fnpll.linear.open_loop_system`, `closed_loop_system`, delay as a sixth-order Padé approximant); only the sampled charge-pump loop is kept by hand. The tests compare the two where both apply: at 50 MHz the sampled loop's gain at the continuous crossover lies within 2 % of the continuous loop's and its phase within a degree of the continuous loop's without delay, and the sampled loop tends to the continuous one as the reference rate rises.

## Limits

- The pump's dependence on out comes from slope steps (0, ±300 and ±1000 ps), not the full short plan, at 0.5 and 1.3 V; its bend near zero is measured at 0.9 V only.
- The loop takes no noise. The noise transfers of `fnpll/linear.py` serve the jitter budget.
- The pulsed runs (47 reference cycles at 0.9 V and 14 at each other level, at `reltol=1e-4`) take most of the time, and the oscillator bench's deck, which sweeps bands 2 to 12, the rest. The development run at tt took 8.4 minutes of CPU (tuning 91 s, pulsed 215, 94 and 94 s, divider 7 s) and 5.1 minutes of wall time.
